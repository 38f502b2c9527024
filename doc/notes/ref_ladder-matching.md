# ref_ladder: tap ratio matching

Each tap ratio a enters the calibrated cutoff one for one. With the kit's 2.06 %*um for
res_high_po, one unit of W=1.41 and L=190 has a sigma of 0.126%, and for a = M/(6U + M) with
independent units

    sigma(a)/a = sigma_unit * (1 - a) * sqrt(7/6)

which gives 0.116% (0.35% at 3 sigma) for a near 0.15. We widened every unit to W=2.85 and
scaled the lengths with it, so the resistance and the taps' Thevenin resistance (76 kohm) stay
as they were. A unit of W=2.85 and L=384 has a sigma of 0.062%, and sigma(a)/a is now 0.057%
(0.17% at 3 sigma), which the random line of the error budget carries.

Scaling every L by exactly 2.85/1.41 moved a25 by +0.013% and a100 by +0.037%, because the
model's end resistance does not scale with L. The middle (trim) units kept the proportional
lengths (405.06 and 450.74 um), and the outer units of each string were lengthened a little
instead (384.10 um in the 25 kHz string, 384.21 um in the 100 kHz string). The ratios then match
the W=1.41 ladder within 0.001% at tt, ss (res_high, 0 C) and ff (res_low, 70 C)
(benches/blocks/ref_ladder_tb.sp):

| corner | a25 | a100 |
|---|---|---|
| tt, 27 C | 0.149466 | 0.163483 |
| ss, 0 C | 0.149466 | 0.163483 |
| ff, 70 C | 0.149466 | 0.163483 |

The ladder's area grows four times, to about 15000 um2 for both strings.
