# Crossings of the specification's box

`make crossings` runs span, load, stability, startup and calib once at the corners that the
specification's ranges allow beside tt, ss and ff (benches/crossings.toml): ss at 1.7 V and 70 C
and ff at 1.9 V and 0 C, which are sign-off corners too (ss_hot and ff_cold; CI runs no start-up
there), ss and ff at the other supply and both temperatures, tt at both supplies and both
temperatures, and tt with poly resistance and MIM capacitance at opposite extremes. span runs 0 and
70 C at each of them. Its last run, on 2026-12-26 (gm_cell and cmfb_dda extracted, every other cell
a schematic, the biquad's lead resistors of 15.5 and 7.5 kohm a side, the ladder taps at R25M
363.67 um and R100M 386.75 um; the make target's command with seven runs at once), took 40 minutes
and gave:

| corner | calib 25 kHz | calib 100 kHz | Q 100 kHz | pm_local | pm_cmfb | startup | load | span, code 0 / code 63 |
|---|---|---|---|---|---|---|---|---|
| ss, 1.7 V, 70 C | +1.93% | +3.36% | 0.76 | 53.6 deg | 70.8 deg | 53.5 us | 0.19% | 0.29 / 1.74 |
| ff, 1.9 V, 0 C | -1.90% | -2.28% | 0.71 | 54.7 deg | 70.6 deg | 44.1 us | 0.24% | 0.48 / 2.30 |
| ff, 1.7 V, 0 C | -0.64% | -3.42% | 0.71 | 54.4 deg | 70.5 deg | 44.7 us | 0.23% | 0.48 / 2.21 |
| ss, 1.9 V, 70 C | +1.63% | +2.90% | 0.76 | 54.5 deg | 70.9 deg | 53.4 us | 0.19% | 0.29 / 1.82 |
| ff, 1.7 V, 70 C | -1.24% | +1.50% | 0.74 | 54.2 deg | 69.2 deg | 43.8 us | 0.23% | 0.48 / 2.21 |
| ss, 1.9 V, 0 C | +0.20% | -2.04% | 0.72 | 54.8 deg | 73.9 deg | 55.5 us | 0.17% | 0.29 / 1.82 |
| tt, 1.7 V, 0 C | +0.31% | -2.44% | 0.72 | 53.9 deg | 72.0 deg | 49.4 us | 0.20% | 0.37 / 2.02 |
| tt, 1.7 V, 70 C | +1.16% | +1.74% | 0.75 | 54.0 deg | 69.8 deg | 48.1 us | 0.21% | 0.37 / 2.02 |
| tt, 1.9 V, 0 C | -1.57% | -1.89% | 0.72 | 54.8 deg | 72.1 deg | 49.0 us | 0.20% | 0.37 / 2.09 |
| tt, 1.9 V, 70 C | +0.94% | +1.39% | 0.74 | 54.3 deg | 69.9 deg | 47.8 us | 0.21% | 0.37 / 2.09 |
| tt, res high, cap low | -0.37% | -3.24% | 0.72 | 54.3 deg | 71.4 deg | 49.5 us | 0.23% | 0.37 / 2.42 |
| tt, res low, cap high | +0.12% | -0.08% | 0.73 | 54.3 deg | 70.8 deg | 47.7 us | 0.19% | 0.39 / 1.75 |

pm_local is the worse of the local loop's two modes, with both sides of the cell opened at once;
span gives the greater code-0 ratio and the lesser code-63 ratio of both ranges at 0 and 70 C.
Every row met at tt, ss and ff holds at every crossing, start-up included, and in startup's check
the whole circuit's trial voltages agree with the calibration without the filter core within
16.4 uV. The calibrated 100 kHz cutoff is highest at ss and 70 C and lowest at ff, 1.7 V and 0 C:
the lead resistors take out most of the part of the local loop's lag that follows R1 times C, but
2.5 to 4.2% of the cutoff follows the loop's gm over temperature (note "The 100 kHz cutoff after
calibration followed the local loop's lag").

## Earlier runs

The run before the lead resistors, which did not include ff at 1.7 V and 0 C, ss at 1.9 V or tt
off 1.8 V and 27 C, gave +6.79% (Q 0.91) at ss, 1.7 V and 70 C and -4.01% at ff, 1.9 V and 0 C in
the 100 kHz range, so that range missed at ss and 70 C. On the same design calib's .ac at the
stored setting reads -4.55% at ff, 1.7 V and 0 C and +6.17% at ss, 1.9 V and 70 C (note above).
