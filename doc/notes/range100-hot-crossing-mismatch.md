# The 100 kHz range above +5% with mismatch at the hot crossings

Ten mismatch draws at tt, 1.9 V and 70 C (`make crossing-draws`, benches/crossing_draws.toml,
calib with the logic acting, gm_cell and cmfb_dda extracted) ended the 100 kHz range at +5.00% in
sample 10 and at +0.24 to +3.28% in the other nine. CI draws mismatch at tt, ss and ff only, so no
bench had seen it. The same design also reached +5.18% at ss_hot (sample 10) and -5.17% at ff,
1.7 V, 0 C (sample 8) in ten draws each.

Two faults of the benches turned up on the way. The cutoff was interpolated linearly in dB
between the .ac points, 20 a decade, and read up to 0.3% low: sample 10 gave 104.67 kHz against
105.01 kHz from a sweep of 400 points a decade. measure.cutoff_hz now takes the cubic through the
two points on each side of the crossing. The fixture fed iref through 100 Mohm from the bias
supply, so the pin carried 1.012 uA instead of the 1 uA of the pin table. It now has a 10 Gohm
source.

## Cause

Three terms add in the 100 kHz range after calibration:

- The part of the cells' excess phase that follows the loop's gm over temperature. The lead
  resistors follow the part that goes with R1 times C, but nothing in the kit follows gm. Without
  mismatch, and with the quantization taken out (each corner's cutoff moved from its stored
  setting to the comparator's threshold by the trial voltages), the fifteen corners of the box
  spread from -2.04% (ff, 1.9 V, 0 C) to +2.78% (ss, 1.7 V, 70 C).
- The quantization. The stored setting was the largest half step below the threshold, with a
  quarter-step unit on, so it could sit up to half of a half step (1.85 to 2.65% of the cutoff)
  from the threshold.
- Mismatch between the replica and the filter's cells. The extremes of ten draws sit about 1.8
  points from their corner.

Sample 10 at tt, 1.9 V, 70 C had all three on the high side: its quarter-step trial was 0.5 mV
from the comparator's threshold, so the quantization alone put it about one point up.

## Attempts

| attempt | change | run | result |
|---|---|---|---|
| 1 | NMOS triode leads (nfet_01v8, gate at VDD) in place of the poly ones | .ac at the fifteen corners' stored settings | temperature term at tt from 3.6 to about 1 point, but Ron moves 1.5 times between 1.7 and 1.9 V: spread 8.63 points against 4.82 |
| 2 | poly leads 1.28 times longer (230 ns), taps retrimmed to the middle (R100M 372.71 um, R25M 358.97 um) | calib, ten draws at ss_hot, ff at 1.7 V and 0 C, tt at 1.9 V and 70 C, and ss | process part gone (spread 3.99 points), but -3.29 to +5.36%, tt at 1.9 V and 70 C still over |
| 3 | attempt 2's leads, R100M 373.36 um, and an eighth trial for the quarter step with an eighth-step unit on while filtering | calib, ten draws at each of the twelve crossings, and CI | -4.21 to +3.53% (100 kHz), -2.81 to +3.10% (25 kHz) at the crossings (table below) |

A gate level for the NMOS leads that does not move with the supply would have to sit below
1.7 V, where the device is close to its zero-temperature-coefficient point (W=1 L=2 at 1.3 V
gate: -0.71%/K), so attempt 1 has no form that keeps its temperature term. In attempt 2 the
longer lead cancels the process part of the lag, but tt at 1.9 V and 70 C lies on the pure
temperature term and gained only 0.08 point against the middle of the range.

## Fix

The logic's search has eight trials a range: the six DAC bits, the half step and the quarter
step. tune_dac has an eighth-step cell (eight units in series, as the half cell is two and the
quarter cell four), off during the trials and on while filtering, so the cutoff sits in the
middle of the stored quarter step. A quarter step is 0.86 to 1.23% of the 100 kHz cutoff and
0.72 to 1.14% of the 25 kHz one at the corners run, so the quantization is now within about
±0.6%. cal_done rises at 424 us instead of 384 us. The lead resistors are 19.8 and 9.6 kohm a
side (W=0.69, L=41.61 and 19.40 um, 230 ns at tt), and the taps R25M and R100M are 358.97 and
373.36 um.

calib with ten draws at each of the twelve crossings beside tt, ss and ff (seeds 1 to 10, signoff
sim and make crossing-draws, schematic with both drawn cells extracted), 120 draws in all:

| corner | 25 kHz | 100 kHz |
|---|---|---|
| tt, 1.9 V, 70 C (make crossing-draws) | -0.50 to +2.95% | +0.08 to +2.90% |
| tt, 1.7 V, 70 C | -0.72 to +2.95% | +0.09 to +2.68% |
| tt, 1.9 V, 0 C | -2.38 to +1.20% | -4.21 to -1.13% |
| tt, 1.7 V, 0 C | -1.93 to +1.52% | -3.34 to -0.98% |
| tt, res high, cap low | -2.67 to +0.87% | -3.57 to -0.40% |
| tt, res low, cap high | -0.86 to +2.67% | -0.94 to +1.59% |
| ss, 1.7 V, 70 C (ss_hot) | -0.23 to +3.10% | +0.87 to +2.72% |
| ss, 1.9 V, 70 C | -0.08 to +2.80% | +0.20 to +3.53% |
| ss, 1.9 V, 0 C | -2.18 to +0.89% | -3.93 to -1.63% |
| ff, 1.9 V, 0 C (ff_cold) | -2.79 to +1.32% | -3.23 to -0.55% |
| ff, 1.7 V, 0 C | -2.81 to +0.90% | -3.23 to +0.05% |
| ff, 1.7 V, 70 C | -2.04 to +1.13% | -0.61 to +2.23% |

CI's ten draws at each of tt, ss and ff end within -3.81 to +2.89% (100 kHz) and -2.72 to +2.33%
(25 kHz), and the supply current at tt is 51.9 uA. Output noise at ss_hot is 232 uV (dynamic,
235 uV before), and THD -68.1 dB.

The temperature term stays: the range still calibrates highest at the hot crossings and lowest
at the cold ones. The fix takes the quantization down to where the three terms fit within ±5%,
not the term itself (open item local_loop_40f0).
