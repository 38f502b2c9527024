# 100 kHz range: common modes under a held tone

benches/blocks/range100_tone.sp holds code 17 (benches/hold_logic.spice), sets the 100 kHz range
and passes a 5 kHz tone of 200 mVpp differential, then reads both common modes against vcm from
100 to 300 us. On the first circuit both swung between the rails at tt.

First cut, before the fixes below:

| corner | node 1 CM - vcm | outputs CM - vcm | output, pp |
|---|---|---|---|
| tt (27 C, 1.8 V) | +7.47 to +7.51 mV | +7.99 to +9.41 mV | 199.8 mV |
| ff, load copy into the diode | +62.9 to +65.4 mV | +23.6 to +26.8 mV | 194.0 mV |
| ss (0 C, 1.7 V), load copy cascoded | -161 to +96 mV | -35 to +31 mV | 198.0 mV |
| ss (0 C, 1.7 V), load copy into the diode | -314 to +177 mV | -88 to +53 mV | 196.9 mV |

At tt the loops held and the common modes sat about 8 mV above vcm, the trim's residual offset.
At ss node 1 moved by hundreds of millivolts within 0.5 us, a ring near 1 MHz rather than the
tone, and at ff the common modes held still but sat 63 mV (node 1) and 25 mV (outputs) above vcm.

The ring at ss was node 1's loop without margin in the 100 kHz range, caused by Gq passing its
source nodes' charging current to node 1 (note "CMFB loops of the filter and replica: phase margin
far below 45 degrees", section on node 1). The offsets were the proportional trim's limit (note
"CMFB trim: common modes off vcm"). With narrow R1 segments, the grounded half unit on node 1 and
the slow trim, the same deck (schematic, on each corner's stability run) reads:

| corner | node 1 CM - vcm | outputs CM - vcm | output, pp |
|---|---|---|---|
| tt | +0.03 to +0.15 mV | +0.08 to +0.12 mV | 199.8 mV |
| ss | +0.19 to +0.22 mV | +0.20 to +0.30 mV | 199.7 mV |
| ff | -0.19 to +0.15 mV | -0.03 to -0.03 mV | 199.9 mV |

The deck now runs at any corner by pointing its first two includes at that corner's stability run.
