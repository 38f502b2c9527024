# Supply current read inside the calibration

The first CI run with the eight-trial search read 65.6 uA at tt against the specification's 60 uA.
The supply deck (benches/supply.sp) had its clock stop, range step and averaging windows typed in
as times that followed the seven-trial calibration, whose cal_done rose at 384 us. With eight
trials cal_done rises at 424 us, so both windows fell inside the 100 kHz range's last trials,
with the replica and comparator still running.

## Fix

The clock now stops at 428 us, and the windows are 442 to 457 us (25 kHz range) and 477 to 492 us
(100 kHz range). cal_done's time is measured only up to the clock stop, and the current figures are
printed with it, so a calibration that ends later voids the run instead of moving the windows into
it. signoff sim supply at tt then read 51.9 uA (44.5 uA in the 25 kHz range), and the next CI run
gave the same.
