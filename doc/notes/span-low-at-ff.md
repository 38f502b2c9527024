# span: code 0 does not reach 0.65 of nominal at ff

The span bench (codes 0 and 63 held, .ac in both ranges at 0 and 70 C) gave at code 0 a cutoff of
0.52 to 0.54 of nominal at tt and 0.41 to 0.43 at ss, but 0.69 to 0.74 at ff, the worst at 0 C
(schematic). At code 0 MN10 is nearly off and F is near 1, so the bottom of the range is k/R1
over C and moves with R1*C. At ff the cells' gm is higher and the MIM capacitance lower, so the
whole tuning range shifts up by more than the margin between code 0 and the typical code.

Fix: R1 is 20% larger (six W=1.41 L=177.6 segments, 247 kohm), so F at the typical calibrated
code is near 2.6. The span bench then gives (signoff sim span, schematic):

| corner | low_ratio (at most 0.65) | high_ratio (at least 1.5) |
|---|---|---|
| ff | 0.609 (0 C), 0.573 (70 C) | 3.24 (0 C), 2.75 (70 C) |
| ss | 0.365 (0 C), 0.339 (70 C) | 2.46 (0 C), 2.08 (70 C) |
