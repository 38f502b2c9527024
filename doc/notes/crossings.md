# Crossings: the 100 kHz cutoff misses at ss and 70 C

`make crossings` runs span, load, stability, startup and calib once at the corners that the
specification's ranges allow beside the three of the sign-off (benches/crossings.toml): ss at 1.7 V
and 70 C, ff at 1.9 V and 0 C, ff at 1.7 V and 70 C, and tt with poly resistance and MIM capacitance
at opposite extremes. Its last run, on 2026-12-25 (gm_cell and cmfb_dda extracted, every other
cell a schematic, the calibration transient without the filter core), gave:

| corner | calib 25 kHz | calib 100 kHz | Q 100 kHz | pm_local | pm_cmfb | startup | load | span, code 0 / code 63 |
|---|---|---|---|---|---|---|---|---|
| ss, 1.7 V, 70 C | +3.21% | +8.15% | 1.06 | 62.6 deg | 70.8 deg | 37.3 us | 0.20% | 0.30 to 0.33 / 1.77 to 2.28 |
| ff, 1.9 V, 0 C | -2.39% | -4.17% | 0.79 | 64.6 deg | 70.6 deg | 29.8 us | 0.23% | 0.49 to 0.52 / 2.35 to 2.88 |
| ff, 1.7 V, 70 C | -1.17% | +0.39% | 0.85 | 65.6 deg | 69.2 deg | 30.1 us | 0.25% | 0.49 to 0.52 / 2.25 to 2.83 |
| tt, res high, cap low | -1.96% | -0.01% | 0.84 | 61.4 deg | 71.4 deg | 33.7 us | 0.25% | 0.37 to 0.39 / 2.35 to 2.73 |
| tt, res low, cap high | +0.52% | +2.83% | 0.88 | 65.5 deg | 70.8 deg | 33.4 us | 0.19% | 0.39 to 0.41 / 1.75 to 2.20 |

The 100 kHz range misses at ss and 70 C, and comes within 0.9% of the limit at ff and 0 C. Its
calibrated cutoff follows temperature (hot high, cold low) by more than the 25 kHz range's, and at
ss and 70 C its Q rises to 1.06: the local loop's excess phase grows with temperature, and in that
range f_L sits at only 9 to 21 times f0 (note "gm_cell: local loop f_L below 40 times f0"), so its
phase moves the cutoff while the taps take up only the nominal part. Every other row met at tt, ss
and ff holds at every crossing, start-up included now that tune_hold keeps the trial codes away
from the filter. In startup's check the whole circuit's trial voltages agree with the calibration
without the filter core within 53 uV (ff, 0 C) and within 10 uV elsewhere.

The run before (cmfb_dda extracted, gm_cell a schematic, before the larger MN8 and MN4) gave
+5.97% at ss and 70 C and -4.21% at ff and 0 C in the 100 kHz range, and missed start-up
everywhere. The case stays listed (crossing_ss_hot) until the local loop is fast enough.
