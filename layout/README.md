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

## Changing a size

Every W and L is a variable at the top of the script, in um, as in xschem/gen/cmfb_dda.cell. The
rows and channels are placed from these sizes. After a change, run `make netlists layout` and
check the cell again:

    signoff extract signoff/cmfb_dda.toml cmfb_dda
    signoff run signoff/cmfb_dda.toml --only drc,lvs,pex

A device added to the cell list needs its own placement and wires in the script.
