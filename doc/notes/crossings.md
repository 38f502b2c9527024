# Crossings: the 100 kHz cutoff misses at ss and 70 C

`make crossings` runs span, load, stability, startup and calib once at the corners that the
specification's ranges allow beside tt, ss and ff (benches/crossings.toml): ss at 1.7 V and 70 C
and ff at 1.9 V and 0 C, which are now sign-off corners too (ss_hot and ff_cold; CI runs no
start-up there), ff at 1.7 V and 70 C, and tt with poly resistance and MIM capacitance at opposite
extremes. Its last run, on 2026-12-26 (gm_cell with the input pair's L=1.5 halves and I4 of 1 uA,
and cmfb_dda extracted, every other cell a schematic, the ladder taps at R25M 378.50 um and R100M
441.13 um), gave:

| corner | calib 25 kHz | calib 100 kHz | Q 100 kHz | pm_local | pm_cmfb | startup | load | span, code 0 / code 63 |
|---|---|---|---|---|---|---|---|---|
| ss, 1.7 V, 70 C | +2.10% | +6.79% | 0.91 | 53.6 deg | 70.8 deg | 53.5 us | 0.20% | 0.30 / 1.90 |
| ff, 1.9 V, 0 C | -1.06% | -4.01% | 0.76 | 54.7 deg | 70.6 deg | 44.1 us | 0.23% | 0.51 / 2.45 |
| ff, 1.7 V, 70 C | -2.01% | -2.76% | 0.79 | 54.2 deg | 69.2 deg | 43.8 us | 0.25% | 0.50 / 2.36 |
| tt, res high, cap low | -1.28% | -0.07% | 0.80 | 54.3 deg | 71.4 deg | 49.5 us | 0.23% | 0.38 / 2.63 |
| tt, res low, cap high | +0.28% | +0.53% | 0.81 | 54.3 deg | 70.8 deg | 47.7 us | 0.18% | 0.40 / 1.87 |

pm_local is the worse of the local loop's two modes, with both sides of the cell opened at once.
The 100 kHz range misses at ss and 70 C, and also at ss, 1.9 V and 70 C (+5.84%, calib outside
make crossings). Its calibrated cutoff follows temperature (hot high, cold low) by more than the
25 kHz range's, and at ss and 70 C its Q rises to 0.91: the local loop's excess phase grows with
temperature, and in that range the loop's differential mode crosses far below 40 times f0 (note
"gm_cell: local loop f_L below 40 times f0"), so its phase moves the cutoff while the taps take up
only the nominal part. Every other row met at tt, ss and ff holds at every crossing, start-up
included. In startup's check the whole circuit's trial voltages agree with the calibration without
the filter core within 8.5 uV. The miss stays listed under the function row (dowtune:spec:function)
until the local loop is fast enough.

## Earlier runs

The run of 2026-12-25, before the input pair and I4 changed (pm_local then read with the p side
opened alone), gave:

| corner | calib 25 kHz | calib 100 kHz | Q 100 kHz | pm_local | pm_cmfb | startup | load | span, code 0 / code 63 |
|---|---|---|---|---|---|---|---|---|
| ss, 1.7 V, 70 C | +3.22% | +6.12% | 1.03 | 60.9 deg | 70.9 deg | 52.2 us | 0.19% | 0.30 to 0.31 / 1.73 to 2.04 |
| ff, 1.9 V, 0 C | -2.28% | -4.15% | 0.79 | 63.6 deg | 70.6 deg | 42.9 us | 0.23% | 0.49 to 0.52 / 2.35 to 2.88 |
| ff, 1.7 V, 70 C | -2.77% | +0.72% | 0.85 | 64.6 deg | 69.2 deg | 42.5 us | 0.25% | 0.49 to 0.52 / 2.25 to 2.83 |
| tt, res high, cap low | -1.98% | -0.13% | 0.84 | 60.2 deg | 71.5 deg | 48.3 us | 0.25% | 0.37 to 0.39 / 2.35 to 2.73 |
| tt, res low, cap high | +0.56% | +2.83% | 0.88 | 64.5 deg | 70.8 deg | 46.5 us | 0.19% | 0.39 to 0.41 / 1.75 to 2.20 |

The 100 kHz range missed at ss and 70 C and came within 0.9% of the limit at ff and 0 C, and
startup's check agreed within 9.1 uV.

The run before it, with W=1 tail fingers and 12 periods of warm-up, gave +8.15% (Q 1.06) at ss
and 70 C and -4.17% at ff and 0 C in the 100 kHz range; startup settled in 29.8 to 37.3 us and its
check of the first trial agreed within 53 uV. Its repeat with the W=4 fingers and the old warm-up
failed that check at three crossings (up to 671 uV on the first trial, note "gm_cell: tail fingers
at the edge of saturation at 1.7 V"), which the longer warm-up removed; start-up then took 42 to
52 us, against the row's 100 us, because the wider fingers load the bias lines.

An earlier run (cmfb_dda extracted, gm_cell a schematic, before the larger MN8 and MN4) gave
+5.97% at ss and 70 C and -4.21% at ff and 0 C in the 100 kHz range, and missed start-up
everywhere.
