# The calibration transients took CI over its core-second limit

Every calibration transient with the logic acting (33 in calib, one a corner in dynamic and
startup, one in supply) took 380 to 445 s on one core of the fully loaded 8-core machine, and the
CI run took 16,491 core-seconds against the 12,000 allowed.

A copy of the tt calibration deck run alone with `rusage all` showed where the time goes. It took
13,035 timepoints and 51,678 Newton iterations on 6,711 equations, and 73% of its 224 s went to
loading the devices. The kit's transistor models are defined inside each device's subcircuit, so
every instance carries its own copy of the model bins (the deck expands to 208,820 lines and
ngspice held 940 MB), and the cost follows the number of transistors. The same deck from before
gm_cell was drawn took 13,066 timepoints, so the time step had not changed; the growth came from
the devices that were added and from the machine's load.

We made three changes.

1. tune_dac's parallel units are one kit device each with the kit's multiplier (note "Parallel
   units merged into one wide device moved tune_dac's code 0 by 136 mV"): 334 devices became 121,
   and the run took 153 s.
2. The calibration transient runs without the filter core. The core is idle during the search,
   since tune_hold holds its triode gates at VSS until cal_done, and it shares only biases, vcm and
   the supply with the replica. Without it the deck has 2,944 equations and took 69 s where the
   whole circuit took 185 s on the machine as it was then. The trial voltages agreed within 4 uV
   at tt and within 30 uV in tt mismatch sample 1. The filter is now the top level's last instance,
   so every cell before it draws the same mismatch with or without it (with the filter first, the
   replica's draws would shift). The .ac runs at the stored codes still use the whole circuit, and
   startup runs the whole circuit's calibration at every corner and fails where any trial voltage
   differs from the calibration without the filter core by more than 100 uV.
3. The stored settings are read 1 us and 4 us after the clock stops, so the run ends at 360 us
   instead of 366 us. (The warm-up later grew from 12 to 20 periods, note "gm_cell: tail fingers
   at the edge of saturation at 1.7 V", so the run now ends at 392 us.)

calib at tt with its 10 mismatch samples then took 2,604 core-seconds in all on 8 parallel jobs
with changes 1 and 3 only, and the 33 runs of calib at tt, ss and ff took 4,080 with all three (6
parallel jobs). The CI run on a fresh clone took 8,274 core-seconds and 1155 s of wall time, where
it had taken 16,491 and 2302 s.

Moving the filter to the end of the top level drew new mismatch samples for every bench. In them
ss sample 9 misses both calibrated-cutoff rows (note "Calibrated cutoff with mismatch: the replica
against the filter"); the whole circuit's calibration of that sample gives the same trial voltages
within 25 uV, so the miss is the design's and not the shorter deck's.

Levers that were tried and not taken:

| lever | run | result |
|---|---|---|
| 200 ns maximum step instead of 100 ns | calibration deck at tt, ss, ff and ff sample 6 | 12% fewer timepoints, but Icarus reported time reversals at ss |
| `.option bypass=1` | calibration deck at tt | 24% faster, trial voltages moved by up to 0.6 mV |
| `.option method=gear` | calibration deck at tt | 16,721 timepoints against 13,035 |
| clock edges of 10 ns instead of 2 ns | calibration deck at tt | 2% fewer timepoints |
| comparator bench at a 100 ns step instead of 20 ns | tt sample 1 | 33% faster, but one offset moved by a resolution step and the connecting charge from 2.4 uV to 14 uV |
| fewer parallel jobs | 6 and 8 copies of the tt deck at once | no clear saving; the machine's own speed varied more (one copy alone took 153 s and later 185 s) |
