# Layout scripts

Each drawn cell has one Magic script here. It places the kit's own device generators
(`magic::gencell sky130::sky130_fd_pr__...`, one finger, guard ring on) at coordinates written in
the script and paints every wire as a rectangle or a via stack. `make layout` runs the scripts in
batch and writes build/layout/CELL.mag, the generated device cells beside it, and CELL.gds.
`make layout-png` draws doc/CELL_layout.png from the GDS with KLayout (layout/png.py).

## cmfb_dda

The devices sit in rows of equal size whose guard rings coincide, so neighbours share a ring and
see the same surroundings. A source or body tie on the ring's own net (VSS, VDD, tailp or tailn)
is a metal1 strap from the diffusion strip to the ring. Every other terminal gets a via1 and a
metal2 stub to a metal3 track in a channel next to its row. Nets that reach more than one
channel go through metal2 risers at the right edge, where most port labels sit.

| row, from the bottom | devices | wired to |
|---|---|---|
| integrator capacitors | MC1_1 to MC1_3, MC1_4 to MC1_6 | channel A, between the two rows |
| ibn mirror | MN1 MN6_1 MN2 MN3 MN4 MN6_2 MN5 | channel 1 |
| diodes, cascodes, slow sinks | MN13 MN9 MN8 MN7 MN10 MN14, MN11 MN12 MN17 MN18, MN15 MN16 | channel 2 |
| sense pairs | DP1 MP4 MP5 MP5 MP4 DP2 in the tailp well, DN1 MP6 MP7 MP7 MP6 DN2 in the tailn well | drains down to channel 2, gates up to channel 3 |
| PMOS reference | MP8 MP2 MP1_1 MP1_2 MP3 MP9 | channel 4 |
| slow sources, copy mirror, source cascodes | MP14_1 MP15_1 MP12 MP13 MP15_2 MP14_2, MP10 MP11 | down to channel 4 |

Each sense device is drawn as two halves of half the width in an A B B A order with a dummy at
each end, and LVS merges the halves. The dummies have gate, source and drain on the well's net.
The diodes MN7 and MN8 are wired in the same channel as the sense drains, so vcmfb and sum_out
need no riser and stay short (about 20 fF of wiring each).

Two rows that are wired into one channel must not have stubs at the same place. The sense
drains use the top two tracks of channel 2 and the rows below the top one use the lower ones.
The top row is shifted by 2 um against the reference row for the same reason.

## gm_cell

The cell is drawn about a vertical centre line at x = 0, with the p side (MP1, MN8, outp) on the
left and the n side on the right. Rows of equal devices share their rings as in cmfb_dda, and
every wire runs in one of eight channels of metal3 tracks between the rows. MN8, MN9 and the
resistors are turned by 90 degrees, so that their long side lies along the rows.

| row, from the bottom | devices | wired to |
|---|---|---|
| loads | MP16_k MP18_k (k = 1 to 4) and MP22 MP23 on the left, MP30 MP32 MP31 MP33 in the middle, their mirror images MP25 MP24 MP19_k MP17_k on the right | gates down to channel 7, cascode drains up to channel 6 |
| output cascodes, range NMOS | MN14_1 to MN14_4, MN34_2 to MN34_4, MN31 MN33, MN30 MN32, MN35_2 to MN35_4, MN15_4 to MN15_1 | sources (MN34, MN35: drains) up to the unit channel, drains down to channel 6, gates up to channel 5 (MN34, MN35: down to channel 6) |
| units, lower | D nL pL nO4 pL nL pO3 nO1 pC nL pL nO2 pL nL D | drains and gates up to the unit channel |
| units, upper | D pL nL pO2 nL pL nC pO1 nO3 pL nL pO4 nL pL D | drains and gates down to the unit channel |
| middle | MN4_1 MN4_2, MN8 (turned), MN10 MN11, MN9, MN5_2 MN5_1 | drains, vbn and vb8 up to channel 3, X and vtune down to channel 4 |
| input pair | DP1 MP1_1, MP2_1 MP2_2, MP1_2 DP2 in three wells (sp, sn, sp) | gates and well taps up to channel 2, drains down to channel 3 |
| tail | DT1 MP20_1 to MP20_7, MP21_7 to MP21_1 DT2 | drains down to channel 2, sources and gates up to channel 1 |
| resistors | RT1, the R1 stack, RT2, all lying horizontally | ends down to channel 1 |

In the unit rows, L is a loop unit (MN6 on the p side, MN7 on the n side), Ok the output unit
MN12_k or MN13_k, C the load copy unit MN16 or MN18, and D a dummy. p and n units alternate, and
the upper row turned by 180 degrees about the array's centre is the lower row with p and n
exchanged. Both sides therefore have one centroid. Each side's eight loop units are centred on
the array, four in each row, and MN12_1, the output unit that the 25 kHz range uses alone, sits
in the middle. The four output units of a side centre 4.4 um off the middle. Every unit sees a
unit on each side. The upper row has its drains on the right and its gate vias 3 um left of
centre, the lower row the reverse, so no two stubs in the unit channel share a column.

MP1 and MP2 are each drawn as two halves of W=4 L=1.5 (MP1[1] and MP1[2], MP2[1] and MP2[2] in the
schematic) in the order MP1 MP2 MP2 MP1 with a dummy at each end. Their wells are tied to their sources, so the sp well is split in two around the sn well.
The R1 stack holds, from the top, a dummy, R1_1 R1_6 R1_2 R1_5 R1_3 R1_4 and a dummy. The p half
(R1_1 to R1_3) and the n half alternate, and the n half is the mirror image of the p half one
place lower. The dummies have both ends on the ring (VSS). RT1 and RT2 lie on the stack's bottom
line, one on each side, with their rings on the stack's ring. The tail fingers, the sink pairs
MN4 and MN5, and MN8 and MN9 are mirror images about the centre line, and so are the loads. Each
sink pair shares a ring, with both drains next to the shared ring bar.

| channel, from the bottom | tracks |
|---|---|
| 7 | VDD vbl vbcp vbcp_sw rng rng_b |
| 6 | outp outn rng rng_b |
| 5 | VSS vb8 vb8_sw rng rng_b |
| unit | dp xp cp1 cp2 cp3 cp4 vbl cn4 cn3 cn2 cn1 xn dn |
| 4 | VSS xp xn vtune |
| 3 | dp dn vbn vb8 |
| 2 | sp sn inp inn |
| 1 | VSS VDD tp tn vbp |

dp and dn sit at the two edges of the unit channel, each next to its own X track only. sp and sn
leave the R1 stack on one metal2 lane each, which also takes the second tail finger's drain and
ends on MN8's or MN9's drain. The output cascodes sit under columns of the lower unit row that
hold no stub, so their sources rise straight to the unit channel. The other risers between
channels (dp, dn, xp, xn, vb8, vbl, rng, rng_b) are also placed in such columns, and VDD and VSS
rise at the left edge. These columns are written for the present unit pitch of 17.43 um.

The cell is about 287 by 94 um, 27,101 um2 (signoff's gm_cell.area_um2), and its width is set by the
resistor row and the two rows of fifteen L=16 units. The wiring of the extracted cell (signoff
pex, parasitics "c") is 159 fF on dp and 157 fF on dn. About 89 fF of each are the thirteen
units' own gate contacts, which give 6.8 fF in an extraction of one generated unit. dp and dn,
xp and xn, tp and tn, and outp and outn differ by 3.0 fF or less. sp has 6 fF more than sn,
because it carries both wells of MP1.

## Changing a size

Every W and L is a variable at the top of each script, in um, as in the schematic xschem/CELL.sch. The
rows and channels are placed from these sizes. In gm_cell, the cascodes, the range switches and
the risers sit in free columns whose places are written for the present units, so a change of
the unit pitch needs them moved. After a change, run `make netlists layout` and check the cell
again:

    signoff extract signoff/CELL.toml CELL
    signoff run signoff/CELL.toml --only drc,lvs,pex

A device added to the schematic needs its own placement and wires in the script. The layout's
device names (MP1_1, MN12_1 and so on) are the script's own; LVS compares the circuits, and the
schematic names a group of equal units as one array (MP1[2:1], MN12[4:2]).
