# Crossings of the specification's box

`make crossings` runs span, load, stability, startup and calib once at the corners that the
specification's ranges allow beside tt, ss and ff (benches/crossings.toml): ss at 1.7 V and 70 C
and ff at 1.9 V and 0 C, which are sign-off corners too (ss_hot and ff_cold; CI runs no start-up
there), ss and ff at the other supply and both temperatures, tt at both supplies and both
temperatures, and tt with poly resistance and MIM capacitance at opposite extremes. span runs 0 and
70 C at each of them. Its last run, on 2026-12-27 (gm_cell and cmfb_dda extracted, every other cell
a schematic, the eight-trial search with the eighth-step unit, the biquad's lead resistors of 19.8
and 9.6 kohm a side, the ladder taps at R25M 358.97 um and R100M 373.36 um; the make target's
command with four runs at once, beside `make cell-modes`), took 41 minutes and gave:

| corner | calib 25 kHz | calib 100 kHz | Q 100 kHz | pm_local | pm_cmfb | startup | load | span, code 0 / code 63 |
|---|---|---|---|---|---|---|---|---|
| ss, 1.7 V, 70 C | +1.37% | +1.65% | 0.72 | 53.6 deg | 70.8 deg | 53.7 us | 0.18% | 0.29 / 1.71 |
| ff, 1.9 V, 0 C | -0.55% | -1.69% | 0.70 | 54.7 deg | 70.6 deg | 44.4 us | 0.23% | 0.48 / 2.26 |
| ff, 1.7 V, 0 C | -0.48% | -1.48% | 0.70 | 54.4 deg | 70.4 deg | 44.9 us | 0.23% | 0.48 / 2.17 |
| ss, 1.9 V, 70 C | +1.69% | +2.21% | 0.72 | 54.5 deg | 70.8 deg | 53.6 us | 0.18% | 0.29 / 1.78 |
| ff, 1.7 V, 70 C | -0.23% | +1.46% | 0.72 | 54.2 deg | 69.1 deg | 44.0 us | 0.23% | 0.48 / 2.17 |
| ss, 1.9 V, 0 C | -0.45% | -1.98% | 0.69 | 54.8 deg | 73.9 deg | 55.7 us | 0.18% | 0.29 / 1.78 |
| tt, 1.7 V, 0 C | +0.14% | -1.22% | 0.70 | 53.9 deg | 71.9 deg | 49.6 us | 0.20% | 0.37 / 1.98 |
| tt, 1.7 V, 70 C | +0.64% | +2.15% | 0.72 | 54.0 deg | 69.7 deg | 48.3 us | 0.20% | 0.37 / 1.98 |
| tt, 1.9 V, 0 C | -0.48% | -2.04% | 0.70 | 54.8 deg | 72.1 deg | 49.3 us | 0.20% | 0.37 / 2.05 |
| tt, 1.9 V, 70 C | +1.50% | +1.72% | 0.72 | 54.3 deg | 69.8 deg | 48.0 us | 0.20% | 0.37 / 2.05 |
| tt, res high, cap low | -0.38% | -1.61% | 0.70 | 54.3 deg | 71.4 deg | 49.7 us | 0.23% | 0.37 / 2.37 |
| tt, res low, cap high | +1.36% | +0.94% | 0.71 | 54.3 deg | 70.8 deg | 48.0 us | 0.18% | 0.39 / 1.71 |

pm_local is the worse of the local loop's two modes, with both sides of the cell opened at once;
span gives the greater code-0 ratio and the lesser code-63 ratio of both ranges at 0 and 70 C.
Every row met at tt, ss and ff holds at every crossing, start-up included, and in startup's check
the whole circuit's trial voltages agree with the calibration without the filter core within
25.0 uV. The calibrated 100 kHz cutoff is highest at the hot crossings and lowest at the cold ones:
the lead resistors take out the part of the local loop's lag that follows R1 times C, but 2.9 to
4.2% of the cutoff follows the loop's gm over temperature (note "The 100 kHz cutoff after
calibration followed the local loop's lag"). Ten mismatch draws at each of these corners end
within -4.21 to +3.53% (100 kHz) and -2.81 to +3.10% (25 kHz) (note "The 100 kHz range above +5%
with mismatch at the hot crossings").

## Earlier runs

The run before, with the seven-trial search and 180 ns leads (15.5 and 7.5 kohm a side), gave
-1.90 to +1.93% (25 kHz) and -3.42 to +3.36% (100 kHz) at these corners, every other row met.

The run before the lead resistors, which did not include ff at 1.7 V and 0 C, ss at 1.9 V or tt
off 1.8 V and 27 C, gave +6.79% (Q 0.91) at ss, 1.7 V and 70 C and -4.01% at ff, 1.9 V and 0 C in
the 100 kHz range, so that range missed at ss and 70 C. On the same design calib's .ac at the
stored setting reads -4.55% at ff, 1.7 V and 0 C and +6.17% at ss, 1.9 V and 70 C (note above).
