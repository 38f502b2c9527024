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
No grounded capacitance was needed. The trim's range is ±0.1 uA a side, which covers the copy
errors of the cells' loads.

An early cut had the NMOS cascodes at vcm as plain nfet_01v8 W=1 L=1. MN9 then sat at
Vds = 46 mV in triode, the trim sinks fell short of the fixed sources, and both common modes sat
48 mV above vcm with the pairs half steered (tt, held deck of the stability bench). The cascodes
are now lvt and wide, which leaves MN9 about 0.2 V.

## Results (signoff sim stability, schematic)

| corner | cmfb1 25k / 100k | cmfb2 25k / 100k | cmfbr 25k / 100k | worst |
|---|---|---|---|---|
| tt, copy still cascoded | 80.2 / 83.5 deg at 1.05 / 1.21 MHz | 86.9 / 87.0 at 0.31 MHz | 66.0 / 66.8 at 2.4 / 2.3 MHz | 66.0 |
| ss | 65.0 / 21.5 at 1.17 / 1.37 MHz | 87.7 / 88.8 at 0.31 MHz | 67.1 / 67.1 at 2.4 / 2.2 MHz | 21.5 |
| ff | 89.5 / 95.4 at 0.84 MHz | 87.5 / 87.6 at 0.29 MHz | 69.5 / 70.9 at 2.3 MHz | 69.5 |

Codes 0 and 63 differ by less than 0.5 degrees. The charge steps settle within 0.45 to 0.72 us on
node 1 and 1.48 to 1.63 us on the outputs (tt and ff, both ranges). At ss node 1's loop in the 100 kHz range has only 21.5 degrees, which is the ring that the held
tone shows (note "100 kHz range: common modes under a held tone at ss"). Its cause, a pole near
1.4 MHz that only the 100 kHz range brings onto node 1 at 0 C and 1.7 V, has not been traced, and
the row pm_cmfb stays unmet at ss.

The bench also puts 5 fC on each side of node 1 and of the outputs in the held deck and prints
the time to settle within 5% of the peak (settle_cm1_25k_us and the like).
