Dowtune tuning span: codes 0 and 63 held at the DAC, .ac in both ranges
.include ../spice/biquad.spice
.include ../spice/replica.spice
.include ../spice/dowtune.spice
.include hold_logic.spice
.include fixture.spice

.control
set num_threads=1

alterparam hold_code=0
alterparam hold_half=0
reset
ac dec 40 100 2meg
wrdata span_25k_0.txt mag(v(outp)-v(outn))
destroy all

alterparam hold_code=63
reset
ac dec 40 100 2meg
wrdata span_25k_63.txt mag(v(outp)-v(outn))
destroy all

alterparam range0=1
alterparam range1=1
alterparam hold_code=0
reset
ac dec 40 100 2meg
wrdata span_100k_0.txt mag(v(outp)-v(outn))
destroy all

alterparam hold_code=63
reset
ac dec 40 100 2meg
wrdata span_100k_63.txt mag(v(outp)-v(outn))
.endc
.end
