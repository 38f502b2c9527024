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
more than the filter's loops could follow. The power-down also kicked vbp_f, the gate line of the
filter's PMOS tails. bias_gen's MP10 opened the drain of MP9, which mirrors vbp_f for the
replica's CMFB bias, so MP9 left saturation and the change of its gate charge landed on vbp_f.
Keeping MP9 saturated took vbp_f's kick from +6.0 mV to -0.8 mV in the same deck (gm_cell
extracted), while longer parking devices on the replica's bias lines had changed nothing.

## Fix

- tune_hold sits between tune_dac's vtune and the filter's four cells. Before cal_done it holds
  their triode gates at VSS (MN10 and MN11 off, F = 1), so the trial codes reach the replica
  alone. At cal_done a long PMOS (lvt, W=0.42 L=20, 0.7 to 1.5 Mohm at vtune levels of 1.2 to
  1.3 V over the corners) joins them to vtune against 1.8 pF of MIM and the ten gates, a time
  constant of 2 to 5 us. The replica keeps tune_dac's output directly.
- The replica's CMFB amplifier and comparator take vcm through 517 kohm of res_high_po and 1.8 pF
  of MIM, about 1 us at tt. The gates draw no DC current, so the replica's vcm equals the pin's.
- bias_gen's MP12 takes MP9's 0.5 uA to VSS while pd_rep is high, so MP9 stays in saturation.
  The filtering supply current grows by that 0.5 uA: signoff sim supply at tt gives 54.69 uA
  (worse range) against 54.19 uA without MP12.

Step by step, at tt on the startup bench (signoff sim):

| circuit | settle_us | largest error after 110 us |
|---|---|---|
| before, deck to 200 us (gm_cell schematic) | 186 us | above 10 mV until 196 us (range switch and vtune step) |
| tune_hold, deck to 400 us (gm_cell schematic) | 342.6 us | 30 mV at 196 us (range switch), 16 mV at 352 us (cal_done) |
| and the replica's vcm low-pass (gm_cell extracted) | 33.6 us | 6.77 mV at 352.30 us (cal_done) |
| and MP12 (gm_cell extracted) | 33.6 us | 4.02 mV at 352.78 us (cal_done) |

With tune_hold alone, the trial starts also gave 4 mV every 20 us.

## Results

The startup bench (benches/startup.py) now runs to 390 us, by when the filter's vtune is within
0.1 mV of the stored code's, and prints the largest error after cal_done and after the row's
limit (110 us) with their times. It runs at calib's 100 ns maximum step and again at 20 ns only
if the co-simulation reports a time reversal. Runs of `signoff sim signoff/dowtune.toml startup
--corner CORNER --samples 0 -j 1`, gm_cell and cmfb_dda extracted from their layouts, every other
cell a schematic:

| corner | settle_us | largest error after 110 us | error at 389 us | run time |
|---|---|---|---|---|
| tt | 33.6 us | 4.02 mV at 352.78 us | 0.08 mV | 5.2 min |
| ss | 37.9 us | 4.79 mV at 352.91 us | 0.22 mV | 5.2 min |
| ff | 30.0 us | 4.49 mV at 352.75 us | 0.03 mV | 5.1 min |

In every corner the largest error after the row's limit is the kick at cal_done. Before these
changes the bench stopped at 200 us and gave 186 us at each corner. The same deck at a 20 ns step
(before MP12) gave the same settling times within 0.1 us and took about twice as long. Every run
time here is wall time on a shared machine with several other simulations running.

After a range change the filter's vtune follows the new code through the same path. dynamic
prints the time until it stays within 1 mV of its final value, about a seventh of a code at tt.
At tt (signoff sim dynamic, gm_cell and cmfb_dda extracted) that is 11.6 us from the 25 kHz to
the 100 kHz range and 11.7 us back, against 12.4 and 8.9 us for node 1's common mode.
