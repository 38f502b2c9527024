Dowtune tuning span: codes 0 and 63 held at the DAC, .ac in both ranges
.include ../spice/biquad.spice
.include ../spice/replica.spice
.include ../spice/dowtune.spice
.include hold_logic.spice
.include fixture.spice

.control
set num_threads=1

* Each point starts from the last one's solution: a fresh solve at code 0 (tt, 0 C) fell back to
* a transient operating point with the filter's cells off.
alterparam hold_code=63
alterparam hold_half=0
alterparam hold_quarter=0
alterparam hold_eighth=0
reset
op
let vs = v(supply)
set supply_level = "$&vs"
ac dec 40 100 2meg
wrdata span_25k_63.txt mag(v(outp)-v(outn))
destroy all

* Code 0 with the eighth step on, as it is while filtering
alter @v.xdut.xlogic.vd5[dc] = 0
alter @v.xdut.xlogic.vd4[dc] = 0
alter @v.xdut.xlogic.vd3[dc] = 0
alter @v.xdut.xlogic.vd2[dc] = 0
alter @v.xdut.xlogic.vd1[dc] = 0
alter @v.xdut.xlogic.vd0[dc] = 0
alter @v.xdut.xlogic.veighth[dc] = $supply_level
ac dec 40 100 2meg
wrdata span_25k_0.txt mag(v(outp)-v(outn))
destroy all

alter @vrange[dc] = $supply_level
ac dec 40 100 2meg
wrdata span_100k_0.txt mag(v(outp)-v(outn))
destroy all

alter @v.xdut.xlogic.veighth[dc] = 0
alter @v.xdut.xlogic.vd5[dc] = $supply_level
alter @v.xdut.xlogic.vd4[dc] = $supply_level
alter @v.xdut.xlogic.vd3[dc] = $supply_level
alter @v.xdut.xlogic.vd2[dc] = $supply_level
alter @v.xdut.xlogic.vd1[dc] = $supply_level
alter @v.xdut.xlogic.vd0[dc] = $supply_level
ac dec 40 100 2meg
wrdata span_100k_63.txt mag(v(outp)-v(outn))
.endc
.end
