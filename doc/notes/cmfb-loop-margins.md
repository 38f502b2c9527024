# CMFB loops of the filter and replica: phase margin far below 45 degrees

The stability bench (benches/stability.py; Tian's voltage and current injection at the line from
each CMFB amplifier to its loads, codes 0 and 63, both ranges) read at tt, on the schematic of the
first circuit:

| loop | 25 kHz range | 100 kHz range |
|---|---|---|
| cmfb1 (filter node 1) | 2.1 deg at 0.96 MHz | 33 deg at 2.2 MHz |
| cmfb2 (filter node 2, the outputs) | 52.9 deg at 0.28 MHz | 34.0 deg at 0.90 MHz |
| cmfbr (replica, parked) | 10.3 deg at 1.57 MHz | -29.6 deg at 3.6 MHz |

At ss the replica's loop read -28.2 degrees, and at ff the bench gave no figure because it was told
that node 1's plant has a right-half-plane pole, which it has only at some corners.

## Cause

Each loop was the cmfb_dda (a single stage, PI-compensated by Rz and Cc = 4.6 pF) driving the gates
of every PMOS load unit of the cells on its node. The node's common-mode capacitance is small
(about 0.1 pF a side for the replica, 0.15 pF for node 1, 0.4 pF for the outputs), while the
loads' transconductance was large and differed from loop to loop: node 1 carries three cells, and
the 100 kHz range turns on four load units a side instead of one. So the crossovers spread over
more than a decade and the fastest ones sat among the amplifier's own poles.

Node 1 also carries Gq, whose output common mode followed its own input common mode through its
tails' output resistance. With the CMFB broken this gave node 1 a right-half-plane pole, and with
a large common-mode error a second DC solution (Gq's tails collapsed, node 1 near a rail).

## Attempts on the first circuit (scratch copy of the bench's deck, tt, code 0)

| attempt | change | cmfb1 25k / 100k | cmfb2 25k / 100k | cmfbr 25k / 100k |
|---|---|---|---|---|
| 0 | as drawn | 0.5 / 47.3 deg | 52.8 / 34.2 | 10.2 / -29.5 |
| 1 | load units W=0.5 L=4 (gate area / 4) | 5.9 / 52.9 | 64.9 / 54.0 | 23.7 / -33.6 |
| 2 | 1, and Rz halved | 32.6 / 34.4 | 45.1 / 62.1 | 53.7 / 2.0 |
| 3 | 1, with the node 1 and replica amplifiers at 1/6 and 1/5 of the current | 22.7 / 45.1 | 65.0 / 55.0 | 40.9 / -5.8 |

## Fix

The loads no longer belong to the CMFB loop. In each gm_cell one extra loop unit a side (MN16,
MN18, cascoded like the output units) feeds a cascoded PMOS diode (MP22 to MP25), and every load
unit takes its gate from that diode (vbl). So each load carries the cell's own unit current at
every code, range and corner, the p and n copies share the diode so vbl carries no differential
signal, and the cell's output common mode no longer follows its input's. This removes Gq's
common-mode positive feedback at its cause, so node 1's plant is stable at every corner and its
common mode has one DC solution. gm_cell lost its vcmfb port.

cmfb_dda now trims each node directly. Its vcm-side current (diode MN8, 0.1 uA) is copied by
MN9 and MN10 into sinks on outp and outn, against fixed PMOS sources of the same nominal current
from the amplifier's own reference. Both are cascoded with their gates at vcm, to keep the
integrators' output resistance. The trim has one size on every node and in both ranges, so each
loop is a single pole set by the amplifier's transconductance (about 1.4 uS) and the node's own
common-mode capacitance, and its crossover does not depend on the range or the cells on the node.
The amplifier's internal nodes are diodes at 0.1 uA with short devices, far above the crossover.
The trim's own range (±0.1 uA a side) turned out too small at ff, so a slow trim was added in
parallel (note "CMFB trim: common modes off vcm").

An early cut had the NMOS cascodes at vcm as plain nfet_01v8 W=1 L=1. MN9 then sat at
Vds = 46 mV in triode, the trim sinks fell short of the fixed sources, and both common modes sat
48 mV above vcm with the pairs half steered (tt, held deck of the stability bench). The cascodes
are now lvt and wide, which leaves MN9 about 0.2 V.

## Node 1 in the 100 kHz range at ss

With the load copies in place, the first cut read 21.5 degrees on node 1 at ss in the 100 kHz range
and, once the load-copy cascodes were removed, -12.3 degrees (scratch copy of the bench's deck, ss,
code 0). The other loops kept 65 degrees or more. With the loop opened, node 1's plant showed a
lightly damped pole pair near 0.74 MHz, and the loop phase fell by 130 degrees across it.

The cause is Gq, whose input is node 1. When node 1's common mode moves, both sources of Gq's input
pair follow it, and the charge of the source nodes (R1's substrate capacitance, the tails' and
MN8's drains) has to come out of MN8. The loop passes that current on through MN6 to the output
units, so Gq's outputs, which are node 1 again, carry k times the source nodes' charging current in
phase with the common mode. The loads follow it only through the diode vbl, whose pole sits near
1.2 MHz at ss. The result is a negative capacitance on node 1 of about k*C_s. In the 100 kHz range
k is 1/2 instead of 1/8, which makes it four times larger. A single gm_cell at ss, outputs held,
showed a common-mode output admittance of 0.36 uS at 0.7 MHz (about 80 fF of negative capacitance)
against about 160 fF of node 1's own capacitance a side.

Checks that pointed there (same scratch deck, cmfb1, 100 kHz range, code 0, ss):

| change | margin |
|---|---|
| as drawn | -12.3 deg at 1.50 MHz |
| every bias line held by 1 uF | -15.3 deg |
| outputs held by 100 pF a side | 7.4 deg |
| vbl held by 1 uF in every cell | worse, the crossing moves to 0.1 MHz |
| R1 segments W=0.69 L=86.32 (same resistance at tt) | 31.3 deg at 1.26 MHz |
| and 0.3 pF grounded a side on node 1 | 89.1 deg at 0.36 MHz |
| and 0.75 pF grounded a side on node 1 | 91.3 deg at 0.15 MHz |

So R1's segments are now W=0.69 L=86.32, which cuts their substrate capacitance by four. R1 moves by
-0.8% at ss and +0.8% at ff against the wide segments, and its mismatch term grows from 0.05% to
0.1%. Node 1 also gets a grounded half unit a side (W=L=13.59, about 0.37 pF), and the eight
floating units shrink to W=L=18.92, so C1d stays 6 pF. Node 1's crossover then sits near 0.25 MHz,
well below the vbl pole and the pole pair.

## Results (signoff sim stability, schematic)

Figures of the present design, one corner a run (`stability --corner C --samples 0 -j 1`):

| corner | cmfb1 25k / 100k | cmfb2 25k / 100k | cmfbr 25k / 100k | worst |
|---|---|---|---|---|
| tt | 81.3 / 82.2 deg at 0.22 MHz | 81.8 / 81.9 at 0.27 MHz | 65.3 / 66.6 at 2.0 / 1.9 MHz | 65.3 |
| ss | 86.2 / 90.2 at 0.19 / 0.21 MHz | 85.3 / 86.6 at 0.26 MHz | 67.8 / 69.6 at 1.9 / 1.7 MHz | 67.8 |
| ff | 80.4 / 80.4 at 0.23 MHz | 80.1 / 80.1 at 0.27 MHz | 63.4 / 64.1 at 2.0 MHz | 63.4 |

Codes 0 and 63 differ by less than 0.2 degrees. The bench opens the slow trim with the fast one:
its copy of the vcm side takes the injected gate, and its copy of the dump side is held at the
operating point. That leaves out half of the slow path's gain, which is small at the crossover
(its zero sits near 50 kHz), and the charge steps below are run on the closed loops.

A 5 fC charge step a side settles to 5% of its peak within 6.3 to 8.1 us on node 1 and 5.3 to 5.7 us
on the outputs, both ranges, with no ring. At tt in the 100 kHz range node 1 jumps by 9.4 mV, is
back to 1.9 mV after 1 us, undershoots by 0.8 mV (the slow trim) and is within 0.05 mV after 19 us.
In the first cut, without the slow trim, the 5% settling took 0.45 to 1.9 us.
