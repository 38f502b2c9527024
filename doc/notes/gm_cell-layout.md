# gm_cell layout: first DRC errors, and the local loop on the drawn cell

The first build of layout/gm_cell.tcl had three kinds of DRC error, in Magic's rules and in the
kit's KLayout deck, all among the range switches. With the fixes below it passed both decks, and
it matched its schematic at its first LVS run.

| error | cause | fix |
|---|---|---|
| nwell.2a, n-well spacing under 1.27 um | MP32 (W=0.42) between MP30 and MP31 (W=1) leaves a notch 1.05 um wide in the group's n-well | one n-well rectangle over the group |
| "This layer can't abut or partially overlap between subcells" (Magic) | MN32 (W=0.42) and MN31 (W=1) shared a ring, and rings of two heights overlap in part | the two widths in separate rings |
| met1.6, metal1 area under 0.083 um2 | the gate contact that a min-length device does not use has 0.29 by 0.23 um of metal1 | a 0.32 um square of metal1 on both gate contacts of the eight min-length devices |

The loads share rings between PMOS of W=1 and W=2, which gave no error.

## The local loop

The drawn cell adds wiring to dp, the loop's integrating node, which already carries about
1.1 pF of unit gates. In the first drawing dp ran between dn and xn in the unit channel and had
165 fF, 23.5 fF of it to dn. With dp and dn moved to the two edges of the channel, next to their
own X tracks, dp has 154 fF and dn 152 fF, 7.1 fF between them (signoff pex, parasitics "c").
About 89 fF of each are the units' own gate contacts.

Runs: `signoff sim signoff/gm_cell.toml local_loop --corner C --samples 0 -j 1`, once with
`--schematic` and once on the extracted gm_cell, with bias_gen and tune_dac as schematics in
both. Each entry is f_L at codes 0 / 63.

| corner | 25 kHz range, schematic | extracted | 100 kHz range, schematic | extracted | pm_deg, schematic / extracted |
|---|---|---|---|---|---|
| tt | 2.14 / 1.03 MHz | 1.91 / 0.95 MHz | 2.27 / 1.12 MHz | 2.01 / 1.02 MHz | 71.4 / 70.8 deg |
| ss | 2.02 / 0.97 MHz | 1.83 / 0.89 MHz | 2.14 / 1.05 MHz | 1.93 / 0.95 MHz | 68.4 / 68.5 deg |
| ff | 1.93 / 1.04 MHz | 1.73 / 0.96 MHz | 2.04 / 1.12 MHz | 1.81 / 1.03 MHz | 74.6 / 73.9 deg |

So the layout costs 8 to 12% of f_L and under one degree of margin. The 45 degree row holds with
23 degrees to spare, but the local loop now crosses 40*f0 even further below (0.89 MHz at ss in
the 25 kHz range at code 63, against 1 MHz). That figure stays unmet (note "gm_cell: local loop
f_L below 40 times f0"). Dropping the unused gate contact of each unit would take only 1.1 fF a
unit off dp (15 fF in all) and give the unit another outline than its dummies, so it was left.

The local_loop bench was then changed to hold the cell alone, biased by bench currents into diodes
of bias_gen's sizes, with vtune at the X level and at the supply (beyond codes 0 and 63), so that
its figure counts for the drawn cell. On the extracted cell `signoff run signoff/gm_cell.toml`
gives pm_deg 74.4 (tt), 69.3 (ss) and 71.5 deg (ff).
