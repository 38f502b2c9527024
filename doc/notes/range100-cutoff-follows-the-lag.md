# The 100 kHz cutoff after calibration followed the local loop's lag

A whole-circuit run at ff, 1.7 V and 0 C (gm_cell and cmfb_dda extracted, inputs through 1 kohm)
stored code 25 with the half step in the 100 kHz range and read -5.38%, and its mismatch draws
ended within 0.7 points of the limit. make crossings did not run that crossing, and the same range
calibrated to +6.79% at ss, 1.7 V and 70 C, so it spanned about 11 points over the box against a
window of 10. The project's calib, at the same stored setting and through 10 kohm, reads -4.55%
there (first table below, "none").

## Cause

The replica measures Gm over two clock periods, at DC in effect, while the filter's cutoff also
rises with each cell's excess phase, by about 1.4*f0/f_L through both w0 and Q. The ladder tap
takes out the nominal part only. f_L falls as F grows, and the calibrated F goes with R1 times C,
so it is lowest at ff (poly and MIM low) and highest at ss. It also falls as the loop's gm falls
with temperature at a fixed current. Without a lead the 100 kHz lift ran from 1.107 (ff, 1.7 V,
0 C) to 1.229 (ss, 1.7 V, 70 C), and Q from 0.76 to 0.92.

## Fix

Each node's floating units now sit behind a res_high_po lead resistor a side, so the node's
admittance has a zero at 1/(2*Rz*Cf). An integrator with a lag of 1/(1 + s*tau) and such a zero is
an ideal integrator to first order when the two time constants are equal, and with equal time
constants on both nodes w0 and Q are both restored. Rz times Cf is poly times MIM, so it follows
the calibrated F over process. The filter's stop band still falls 40 dB a decade up to 1 MHz,
because the cells' own Gm rolls off above f_L.

calib's .ac at each corner's stored settings, the lead's time constant swept, eight corners (tt,
ss, ff, ss_hot, ff_cold, ff at 1.7 V at both temperatures, ss at 1.9 V and 70 C), no mismatch,
schematic with both drawn cells extracted, at the old taps:

| lead | 100 kHz lift, lowest to highest | spread | Q, 100 kHz |
|---|---|---|---|
| none | 1.107 (ff, 1.7 V, 0 C) to 1.229 (ss, 1.7 V, 70 C) | 10.99% | 0.76 to 0.92 |
| 100 ns | 1.043 to 1.110 | 6.47% | 0.73 to 0.80 |
| 150 ns | 1.013 to 1.058 | 4.45% | 0.72 to 0.75 |
| 200 ns | 0.978 (ss, 1.7 V, 0 C) to 1.011 (ss, 1.7 V, 70 C) | 3.43% | 0.69 to 0.71 |
| 250 ns | 0.939 to 0.977 | 4.08% | 0.67 to 0.70 |

The lead takes out most of the lift, so the ladder taps move by up to 14%, which raises the
calibrated F and the lag with it. Three settings were run through calib with the taps moved:

| attempt | lead, taps | 100 kHz, no mismatch | mismatch draws, 100 kHz |
|---|---|---|---|
| 1 | 200 ns, R100M 368.86 um | +0.18 to +4.97% over the eight corners | not run |
| 2 | 230 ns, R100M 373.11 um | -2.54 to +3.00% over the eight corners | CI: -4.75% (ss, sample 8) to +5.52% (ff, sample 10), failed |
| 3 | 180 ns, R100M 386.75 um | -3.42 to +3.36% over fifteen corners | -3.90 to +3.85% over fifty draws |

At 230 ns the lead had taken out the process part of the lag, which had partly cancelled the
temperature part between ss at 0 C and ff at 70 C, the two corners where CI draws mismatch besides
tt. The whole temperature term then lay between them (-1.54% and +1.25% without mismatch), and
with a sigma near 1.5% the draws spread over 10.3 points. The design takes 180 ns (15.5 and
7.5 kohm a side, W=0.69 L=32.51 um and 15.16 um), short of the lag at tt, so what is left of the
process part opposes the temperature part between ss and ff, at the cost of a wider spread at
ss_hot and ff_cold, which CI runs without mismatch.

Attempt 3, calib with the logic acting (signoff sim, schematic with both drawn cells extracted),
no mismatch:

| corner | 25 kHz | 100 kHz | Q, 100 kHz | lift, 100 kHz |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | -0.04% | -1.63% | 0.725 | 1.029 |
| ss, 1.7 V, 0 C | +0.26% | -1.99% | 0.718 | 1.018 |
| ff, 1.9 V, 70 C | -0.78% | -0.20% | 0.737 | 1.040 |
| ss, 1.7 V, 70 C | +1.93% | +3.36% | 0.760 | 1.061 |
| ff, 1.9 V, 0 C | -1.90% | -2.28% | 0.714 | 1.014 |
| ff, 1.7 V, 0 C | -0.64% | -3.42% | 0.713 | 1.011 |
| ff, 1.7 V, 70 C | -1.24% | +1.50% | 0.740 | 1.041 |
| ss, 1.9 V, 0 C | +0.20% | -2.04% | 0.718 | 1.019 |
| ss, 1.9 V, 70 C | +1.63% | +2.90% | 0.758 | 1.060 |
| tt, 1.7 V, 0 C | +0.31% | -2.44% | 0.716 | 1.016 |
| tt, 1.7 V, 70 C | +1.16% | +1.74% | 0.746 | 1.052 |
| tt, 1.9 V, 0 C | -1.57% | -1.89% | 0.716 | 1.018 |
| tt, 1.9 V, 70 C | +0.94% | +1.39% | 0.745 | 1.052 |
| tt, res high, cap low | -0.37% | -3.24% | 0.716 | 1.016 |
| tt, res low, cap high | +0.12% | -0.08% | 0.735 | 1.043 |

With ten draws at each of the five sign-off corners (seeds 1 to 10) the 100 kHz range ends within
-2.22 to +1.01% (tt), -3.31 to +0.30% (ss), -2.12 to +3.85% (ff), +0.39 to +3.47% (ss_hot) and
-3.90 to -1.00% (ff_cold), and the 25 kHz range within -4.24 to +3.33% over all fifty.

An earlier trial of 20 and 10 kohm on the design before the larger MN8 was judged at tt, ss and ff
only, where the cutoff without a lead spread by 3.5%, and was taken out. Over the box that spread
is about 11 points.

## What is left

The floor is the loop's gm, which falls by about a fifth from 0 to 70 C at a fixed current. With
w0 times the lag near 0.12 rad that moves the lift by about 4% at the old taps, ss at 0 C against
ss at 70 C, and by 2.5 to 4.2% in the design as it stands (1.014 against 1.040 at ff, 1.018 against
1.061 at ss). No resistor of the kit follows it. res_high_po's body coefficient is +0.05%/K, the
same as R1's, and a diffusion or n-well lead (+0.14 to +0.15%/K) would rise against R1 by about
0.1%/K, under a third of the 0.33%/K that gm asks for, and would not follow R1 over process. With
the quantization of a quarter step (up to about 1.2%) and a mismatch sigma near 1.5% in the
100 kHz range, the draws come within 1.1 points of the limit at ff_cold (and the 25 kHz range's
within 0.8 points there, sample 8). A loop at
40 f0 (local_loop_40f0) would take the term out.

The leads have since been lengthened to 230 ns, which takes the process part out, and the search
has gained an eighth trial for the quarter step, which leaves room for the temperature term
(note "The 100 kHz range above +5% with mismatch at the hot crossings").
