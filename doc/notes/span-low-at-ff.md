# span: code 0 does not reach 0.65 of nominal at ff

The span bench (codes 0 and 63 held, .ac in both ranges at 0 and 70 C) gives at code 0 a cutoff of
0.52 to 0.54 of nominal at tt and 0.41 to 0.43 at ss, but 0.69 to 0.74 at ff, the worst at 0 C
(schematic). This is the first plan review's case R9, which the plan answered by setting F near
2.2 at the typical code: at ff the cells' gm is higher and the MIM capacitance lower, so the
whole tuning range shifts up by more than the margin between code 0 and the typical code.

Fix, not made yet: widen the range downwards at code 0, by a larger divider ratio at the
DAC's bottom code or a smaller I4 share, and recheck span_high (2.41 at ss, 70 C) with it. The row
span_low stays unmet and listed as pending with 0.735.
