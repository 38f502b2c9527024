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

## Retrim for the redesigned circuit

The redesigned common-mode loops, the 20% larger R1, the seven-trial search and the comparator
that joins C_R only to strobe moved the errors at the old taps to -3.4% (ss), -3.9% (tt) and
-4.5% (ff) in the 25 kHz range and +1.8%, +1.0% and -0.5% in the 100 kHz range (signoff sim
calib, one corner a run, schematic, cmfb_dda schematic). calib now prints the lift, the cutoff
over the one that a single cell's Gm predicts at the stored setting: 1.04 to 1.06 in the 25 kHz
range and 1.17 to 1.21 in the 100 kHz range over the three corners. Each tap was moved by the mean
error of the three corners, since the calibrated cutoff scales as 1/a:

| string | Lm before (um) | Lm now (um) | change of a |
|---|---|---|---|
| 25 kHz | 405.06 | 386.32 | -3.93% |
| 100 kHz | 450.74 | 455.03 | +0.79% |

The figures at the new taps are those of the sign-off run in the README.
