# Crossings: the 100 kHz cutoff misses at ss and 70 C

`make crossings` runs span, load, stability, startup and calib once at the corners that the
specification's ranges allow beside the three of the sign-off (benches/crossings.toml): ss at 1.7 V
and 70 C, ff at 1.9 V and 0 C, ff at 1.7 V and 70 C, and tt with poly resistance and MIM capacitance
at opposite extremes. Its run on 2026-12-25 (cmfb_dda extracted, every other cell a schematic,
Sparse solver, before the change to KLU) gave:

| corner | calib 25 kHz | calib 100 kHz | pm_local | pm_cmfb | startup | load | span, code 0 / code 63 |
|---|---|---|---|---|---|---|---|
| ss, 1.7 V, 70 C | +2.59% | +5.97% | 79.3 deg | 64.4 deg | 186 us | 0.19% | 0.30 to 0.33 / 1.75 to 2.28 |
| ff, 1.9 V, 0 C | -1.54% | -4.21% | 83.0 deg | 63.9 deg | 186 us | 0.25% | 0.48 to 0.51 / 2.26 to 3.02 |
| ff, 1.7 V, 70 C | -1.71% | -1.33% | 83.9 deg | 62.5 deg | 186 us | 0.25% | 0.48 to 0.51 / 2.17 to 2.96 |
| tt, res high, cap low | -2.54% | -2.04% | 79.9 deg | 64.6 deg | 186 us | 0.23% | 0.37 to 0.39 / 2.40 to 2.87 |
| tt, res low, cap high | -0.32% | +0.78% | 82.8 deg | 64.6 deg | 186 us | 0.19% | 0.39 to 0.41 / 1.72 to 2.24 |

The 100 kHz range misses at ss and 70 C, and comes within 0.8% of the limit at ff and 0 C. Its
calibrated cutoff follows temperature (hot high, cold low) by more than the 25 kHz range's,
which fits the lift of the local loop's excess phase (1.17 to 1.21 at the three corners of the
sign-off): f_L sits at only 9 to 21 times f0 in that range, so its phase moves the cutoff, and the
taps take up only the nominal part. Start-up misses everywhere for the reason in signoff/pending
(each trial's vtune step). The case stays listed (crossing_ss_hot) until the local loop is fast
enough; the other rows hold at every crossing.
