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

## A sample 8% out at ss

After the netlist changes that cut the calibration's cost (tune_dac's units as kit multipliers, the
filter drawn last), the mismatch draws are new. In them ss sample 9 calibrates to +8.21% in the
25 kHz range and +8.91% in the 100 kHz range, while the other 29 samples stay within -3.9% and
+3.7% (calib at tt, ss and ff with 10 samples, `signoff sim`, extracted cells). The same draw is
the worst at tt (+3.49%) and ff (+3.08%) too, so its terms grow by more than two from tt to ss.

The whole circuit's calibration of that sample gives the same trial voltages within 25 uV as the
calibration without the filter core, so the search sees the replica as it is. Copies of the
sample's decks with the kit's mismatch switched off in one part at a time (a cell's own
MC_MM_SWITCH=0, or mult=1e12 on a group of transistors, which keeps each draw in its place) gave:

| mismatch left out | stored setting, 25 kHz | calibrated 25 kHz cutoff |
|---|---|---|
| none | code 36, half off | +8.21% |
| the replica's gm_cell | code 35, half on | not run; one half step lower, about 2% |
| the filter's four gm_cells, every transistor | code 36, half off | +5.49% |
| the filter's gm_cells, the input pairs only | code 36, half off | +7.00% |
| the filter's gm_cells, the mirror units only | code 36, half off | +7.65% |
| the filter's gm_cells, MN10 and MN11 only | code 36, half off | +7.61% |
| one filter cell at a time | code 36, half off | +6.93% (Gq) to +8.19% (Gin) |

No single device or cell makes the error. Several terms of the replica against the filter add in
one direction, on top of the nominal ss error of +1.4%, and at ss the input pairs weigh as much as
the mirror units. The row cutoff_25k, met in the earlier draws, is missed in this one. Meeting
both rows at ss needs one cell's Gm sigma well under its present value there, which is the same
trade as in note "gm_cell: local loop f_L below 40 times f0".

To see how often this happens, calib ran at ss with 30 mismatch samples (`signoff sim
signoff/dowtune.toml calib --corner ss --samples 30`, outside CI; samples 1 to 10 are CI's). The
25 kHz range ended at +0.33% mean with a sigma of 2.28% (-3.57% to +8.21%, one sample out), the
100 kHz range at +2.31% mean with a sigma of 2.22% (-1.23% to +8.91%, four samples out: 9, 11, 19
and 29). Both rows need the sigma at ss brought to about 1.5%, and the 100 kHz range also needs
its mean, which the local loop's excess phase lifts, brought back to the 25 kHz range's.

The supply, not the temperature, makes sample 9 grow at ss. calib at ss with 10 samples, once at
1.8 V and 0 C and once at 1.7 V and 27 C (`signoff sim ... --corner ss --samples 10 --at vdd=1.8`,
then `--at temp=27`), puts the sample at +3.49% / +4.84% and +6.90% / +8.04% (25 kHz / 100 kHz)
against +8.21% / +8.91% at 1.7 V and 0 C. So at the low supply some device of the cells is close
to the edge of saturation, and the draw pushes it over.

## The cause at ss: the tail fingers, and the fix

The device is the PMOS tail finger (MP20, MP21), which sat within 1 to 20 mV of saturation at
ss, 1.7 V and 0 C, so its output conductance, steep in vds, joined 1/R1 in each cell's Gm and
differed between the replica and the filter (note "gm_cell: tail fingers at the edge of saturation
at 1.7 V"). With fingers of W=4 instead of W=1, calib at ss with 30 mismatch samples (`signoff sim
signoff/dowtune.toml calib --corner ss --samples 30`, gm_cell redrawn and extracted, outside CI)
gives:

| range | mean | sigma | range of the 30 samples | outside +-5% |
|---|---|---|---|---|
| 25 kHz | +0.41% | 1.21% | -3.17% to +1.92% | none |
| 100 kHz | +2.53% | 1.11% | +0.75% to +5.02% | sample 25 (+5.02%) |

The sigma at ss is half what it was, and sample 9 ends at +0.07% and +1.17%. The 100 kHz range
still sits 2.5% high on average, which is the local loop's excess phase (note "gm_cell: local loop
f_L below 40 times f0"), so one sample of 30 lands 0.02% outside; samples 1 to 10, the ones the
row counts, end within +0.75% and +4.00%.
