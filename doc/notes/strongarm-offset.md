# strongarm: input offset sigma 1.39 mV against the 0.5 mV target

The comparator reads the sign of the replica's integrated voltage, and its offset enters the
calibrated cutoff directly: with V_REF = 0.25 V, 2.5 mV of offset moves the cutoff by 1% (second
plan review, case S3). The choppers swap the cell's input and output only, so they do not cancel it.

`make comparator-mismatch` bisects the input offset of the StrongARM alone at tt over 10 fixed
mismatch seeds (benches/blocks/strongarm_offset.sp). Nominal offset is 0.000 mV, and a 2 mV shift
of one input's threshold reads back as +2.000 mV, so the bisection measures what it should. Over
the 10 seeds the offset has a mean of -0.25 mV and a sigma of 1.39 mV, with a decision delay of
about 14 ns and an input capacitance of about 71 fF.

Cause: mismatch of a first-cut comparator sized for speed and input capacitance. The input pair
is already W=10 L=4.5 lvt; how the sigma splits between the input pair and the latch has not been
measured yet (one seed with mismatch on one pair only would tell). Offset falls as the square root of area,
so 0.5 mV by area alone asks for about 8 times the gate area, an input capacitance near 0.5 pF on
a replica capacitor of 1.5 pF, which the replica's integration would feel.

Fix, not made yet: auto-zero the comparator in the parked periods of each trial (store its
offset on the parked outputs' common node), or widen the latch devices and reread the share of
each pair. Until then the row comparator_offset stays unmet and listed as pending with 1.39 mV,
which is about 0.55% of cutoff at one sigma.
