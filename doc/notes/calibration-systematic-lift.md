# Calibrated cutoff high by 10 to 22% at the first ladder taps

With both ladder taps at a = 0.1406 (the ideal ratio of the replica's equation), calib at tt
stored codes 19 (25 kHz) and 18 (100 kHz), and the cutoffs at those codes were 9.6% and 22.2% high.
The replica integrator itself agrees with Gm*a*V_REF*2T/C_R within 1.1% (replica run below), so the
lift is in the filter: the local loop's excess phase and the parasitics of nodes 1 and 2 raise the
cutoff of the biquad above gm/C, most in the 100 kHz range where f_L/f0 is smallest.

The taps carry the compensation for each range. Every string is 3 + 1 + 3 units of L = 190 um and
the middle resistor sets a = Lm/(1140 + Lm). The three trims at tt, each a calib run:

| Attempt | Lm 25 kHz (um) | Lm 100 kHz (um) | code25 | err25 (%) | code100 | err100 (%) |
|---|---|---|---|---|---|---|
| 1 | 186.5 | 186.5 | 19 | +9.6 | 18 | +22.2 |
| 2 | 200.4 | 217.8 | 17 | +0.60 | 15 | +4.03 |
| 3 | 200.4 | 223.0 | 17 | +0.60 | 14 | -1.42 |

The lift depends on f_L, which falls with the code and moves with the corner, so a fixed tap is
right at one corner only. The spread of this term over the corners is part of the open load and
excess-phase case of the second plan review.

Attempt 3 is the one in xschem/ref_ladder.cell (signoff sim calib --corner tt, schematic): the
100 kHz code 14 lies between -4.02% (code 14 without the half-step) and +1.29% (code 15), and the
half-step puts it at -1.42%. The 25 kHz code 17 lies between -1.66% and +2.75%.

The ladder units were later widened to W=2.85 with the lengths scaled to keep both ratios
(ref_ladder: tap ratio matching), so the Lm above are now 405.06 and 450.74 um.
