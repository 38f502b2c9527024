# Start-up: the calibration kicked the filter's common modes

The startup row reads the worse common-mode error of node 1 and the outputs against the vcm pin,
from the supply ramp's end until it stays within 10 mV. The filter's own loops bring both common
modes in about 30 us after the ramp, well before the calibration's first trial at 60 us. What
kept the row at 186 us at tt, ss and ff were disturbances from the calibration itself, and the
bench, which stopped at 200 us, could not see those that come with cal_done at 352 us.

## Causes

The first path below is the one of the earlier note. We found the others with a copy of the
startup deck run with ngspice outside signoff (tt, gm_cell as a schematic, cmfb_dda extracted),
the logic replaced by sources that step rep_rng, pd_rep and then cal_done with the code, one at a
time, 20 us apart:

| event | vcm pin | node 1 common mode | outputs' common mode | other |
|---|---|---|---|---|
| each trial's vtune step, one vtune for all five cells | | up to 24 mV (note "Start-up: node 1's common mode settles after 170 us against 100 us") | | |
| rep_rng 0 to 1 (the replica's range switch) | -25.8 to +22.1 mV | -4.1 mV | -2.3 mV | vbcp_f +229 mV, back within 0.1 mV in 0.5 us |
| pd_rep 0 to 1 (replica powered down) | -16.7 mV | -5.1 to +4.3 mV | -4.7 to +1.7 mV | vbp_f +7.3 mV |
| cal_done, code step and the filter's vtune from 0 to 1.27 V through tune_hold | below 0.1 mV | below 0.2 mV | below 0.1 mV | |

The vcm pin is fed through 100 kohm, and the replica's CMFB amplifier (its cascodes and sense pair
have their gates on vcm) and the comparator's auto-zero switches were on the same net. Every
replica event therefore moved the reference that the filter's common modes are read against, by
more than the filter's loops could follow. The range switch and pd_rep also move the bias lines
that the replica shares with the filter through bias_gen's pass gates, and that alone moves the
common modes by 4 to 5 mV.

## Fix

- tune_hold sits between tune_dac's vtune and the filter's four cells. Before cal_done it holds
  their triode gates at VSS (MN10 and MN11 off, F = 1), so the trial codes reach the replica
  alone. At cal_done a long PMOS (lvt, W=0.42 L=20, 0.7 to 1.5 Mohm at vtune levels of 1.2 to
  1.3 V over the corners) joins them to vtune against 1.8 pF of MIM and the ten gates, a time
  constant of 2 to 5 us. The replica keeps tune_dac's output directly.
- The replica's CMFB amplifier and comparator take vcm through 517 kohm of res_high_po and 1.8 pF
  of MIM, about 1 us at tt. The gates draw no DC current, so the replica's vcm equals the pin's.

With tune_hold alone, the deck run to 400 us gave 342.6 us at tt (signoff sim, gm_cell as a
schematic). The trial starts gave 4 mV, the replica's range switch 30 mV at 196 us and cal_done
16 mV at 352 us. The held-event deck with the replica's vcm low-pass gave 2.9 mV at the range
switch and 5.5 mV at pd_rep, the shared bias lines' share.

## Results

The startup bench (benches/startup.py) now runs to 390 us, by when the filter's vtune is within
0.1 mV of the stored code's, and prints the largest error after cal_done and after the row's
limit (110 us) with their times. It runs at calib's 100 ns maximum step and again at 20 ns only
if the co-simulation reports a time reversal. Runs of `signoff sim signoff/dowtune.toml startup
--corner CORNER --samples 0 -j 1`, gm_cell and cmfb_dda extracted from their layouts, every other
cell a schematic:

| corner | before | settle_us | largest error after 110 us | error at 389 us | run time |
|---|---|---|---|---|---|
| tt | 186 us | 33.1 us | 5.26 mV at 352.27 us | 0.08 mV | 5.6 min |
| ss | 186 us | 37.4 us | 4.63 mV at 352.36 us | 0.22 mV | 6.1 min |
| ff | 186 us | 29.6 us | 6.12 mV at 352.32 us | 0.03 mV | 7.0 min |

The "before" figures are the sign-off run's, with the deck stopping at 200 us and gm_cell as a
schematic. The same deck at a 20 ns step gave 33.1, 37.4 and 29.6 us and took 10.9, 11.9 and
9.4 minutes. Every run time here is wall time on a shared machine, with about seven other
simulations running. In every corner the largest error after the row's limit is the kick at
cal_done, the bias lines' share. Its path inside bias_gen was not traced. MP9 leaving saturation
when MP10 opens the replica's CMFB bias is the likely one (longer parking devices changed
nothing), so a power-down that steers MP9's current to a dump instead would be the next step if
a corner comes near 10 mV.
