# CMFB trim: common modes off vcm

With the held 100 kHz tone (benches/blocks/range100_tone.sp, code 17) the first cut of the new
cmfb_dda left node 1 at +63 mV and the outputs at +25 mV from vcm at ff, and both about 8 mV
above vcm at tt. The loops were stable, so this was a static error.

## Cause

The first cut's trim was proportional only. Each side's trim sink carries a copy of the vcm-side
current, so a common-mode error voltage v gives a trim current of about gm*v with gm near 0.75 uS a
side (measured at ±50 mV, outputs driven). Every nA that the loads and sinks of the cells on a node
leave over therefore costs about 1.3 mV of common mode. With the outputs held at vcm, one gm_cell
at code 0 leaves over this much current a side (scratch deck, R1 as now):

| corner | 25 kHz range | 100 kHz range |
|---|---|---|
| tt | +1.1 nA | +4.2 nA |
| ss | -1.2 nA | -4.7 nA |
| ff | +11.2 nA | +13.4 nA |

Node 1 carries three cells, so at ff about 40 nA has to come from the trim. The trim sinks also sit
at Vds = 0.19 V against 0.56 V on their diode MN8 (W=1 L=2), and at this length the copy is about
14% short, which is the 8 mV at tt. A cell at 3 sigma adds its load-copy error of about 40 nA. A
larger proportional trim would need a larger gm and so a faster crossover, which the loops must not
have.

## Fix

cmfb_dda gets a slow trim in parallel with the fast one. MN13 copies the vcm-side current and MP12,
MP13 mirror it into vint, while MN14 sinks a copy of the dump-side current from it. Both copies are
cascoded at vcm, so they carry the same Vds error, and vint (about 5 pF of gate) comes to rest only
when the two halves of the sense pairs carry equal currents, that is when the node sits on vcm up to
the pairs' own offset. vint drives MN15 and MN16, one long sink a side into the fast trim's cascodes,
against fixed sources of 0.2 uA (MP14, MP15). The slow path's zero sits near 50 kHz, well below the
loops' crossovers (0.2 to 2 MHz), so it costs a few degrees of margin. Its range a side is -0.3 uA
to beyond +0.3 uA at tt and ff, and to about +0.25 uA at ss, where vint reaches the rail.

A node with 0.3 pF a side, driven by the new cmfb_dda alone, with an error current forced into both
sides (scratch deck, outputs' common mode minus vcm):

| error a side | tt | ss | ff |
|---|---|---|---|
| -150 nA | -0.02 mV | +0.09 mV | -0.12 mV |
| 0 | +0.08 mV | +0.22 mV | -0.04 mV |
| +150 nA | +0.19 mV | +0.43 mV | +0.05 mV |
| +300 nA | +0.37 mV | +29.6 mV (vint at the rail) | +0.15 mV |

The whole-circuit figures are in the note "100 kHz range: common modes under a held tone".
The slow path lengthens the settling of a common-mode charge step to 5 to 8 us (note "CMFB loops
of the filter and replica: phase margin far below 45 degrees").
