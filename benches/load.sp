Dowtune output load: cutoff at a held code with 0.2, 0.25 and 0.3 pF per side, both ranges
.include ../spice/biquad.spice
.include ../spice/replica.spice
.include ../spice/dowtune.spice
.include hold_logic.spice
.include fixture.spice

* A mid code, near the calibrated ones at every corner
.param hold_code=32 hold_half=1

.control
set num_threads=1

alterparam range0=0
alterparam range1=0

alterparam cload=0.2p
reset
ac dec 40 1k 1meg
wrdata load_25k_20.txt mag(v(outp)-v(outn))
destroy all

alterparam cload=0.25p
reset
ac dec 40 1k 1meg
wrdata load_25k_25.txt mag(v(outp)-v(outn))
destroy all

alterparam cload=0.3p
reset
ac dec 40 1k 1meg
wrdata load_25k_30.txt mag(v(outp)-v(outn))
destroy all

alterparam range0=1
alterparam range1=1

alterparam cload=0.2p
reset
ac dec 40 1k 1meg
wrdata load_100k_20.txt mag(v(outp)-v(outn))
destroy all

alterparam cload=0.25p
reset
ac dec 40 1k 1meg
wrdata load_100k_25.txt mag(v(outp)-v(outn))
destroy all

alterparam cload=0.3p
reset
ac dec 40 1k 1meg
wrdata load_100k_30.txt mag(v(outp)-v(outn))
destroy all
.endc
.end
