# Calibrated cutoff with mismatch: the replica against the filter

In the CI run's mismatch samples the calibrated 25 kHz cutoff ends between -5.1% and +0.4% at tt,
while the nominal tt run ends at -0.14%. We took two of those samples apart to see whether the
search or the cells cause the spread.

## What was run

Copies of the calib bench's .ac deck of tt samples 4 and 5 (the same header, seed and cells as in
the CI run), with a zero-volt source in series with each gm_cell output, run with ngspice under the
same start-up file as signoff's (ngbehavior=hsa; without it the mismatch draws differ and the
cutoffs do not repeat). At the stored code, with the quarter step on, the deck reads the filter's
cutoff, each filter cell's output current against its input, and the replica's Gm with its outputs
parked (shorted by the park switch, so its output conductance plays no part) and the signal on
the reference taps.

| sample | stored setting | last trial voltage | replica Gm | cutoff | cutoff over replica Gm |
|---|---|---|---|---|---|
| 4 | code 32, half off | +1.97 mV | 1.274 uS | 25.09 kHz (+0.35%) | 19.69 kHz/uS |
| 5 | code 33, half off | +0.10 mV | 1.248 uS | 23.80 kHz (-5.09%) | 19.08 kHz/uS |

The ladder gives the same tap voltage in both (143.35 and 143.26 mV), and the capacitor units
differ by 0.02%, as the kit's MIM matching predicts.

## Reading

The search does its job. In sample 5 the half-step trial ends 0.1 mV from the comparator's
threshold, so the replica's Gm at code 33.5 is on target, and the stored code is the right
nearest one. The filter, though, makes 3.1% less cutoff for the same replica Gm than in sample 4.
That is the mismatch between the replica cell and the filter's integrator cells: with one cell's
Gm sigma at about 0.8% (note "gm_cell: local loop f_L below 40 times f0"), the difference between
the replica and the mean of G12 and G21 has a sigma near 1%, and sample 5 sits about 3 sigma out.
Add up to a quarter step (about 1%) of quantization and the error reaches -5%.

So the mismatch spread of the calibrated cutoff comes from one cell's Gm sigma, which is twice
the budget's 0.35%. The cell's k ratio (one output unit against eight loop units in the 25 kHz
range) carries most of it, and the units cannot grow without slowing the local loop. The rows
cutoff_25k and cutoff_100k stay listed until that trade is solved.
