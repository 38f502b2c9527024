# Output noise once .noise runs at the working point

The first circuit's noise figures (16.3, 14.6 and 48.3 uV) came from .noise analyses whose own
operating point had node 1's cells off (first-circuit review, finding C6). The dynamic bench now
checks every noise run: the current of each output transistor of Gin after .noise against .op,
and the .noise gain from the input against the .ac gain at 1, 5 and 10 kHz, each within 1%.

## The operating point of .noise

With the redesigned common-mode loops, node 1 has one DC solution, but the .noise analysis still
reached a wrong point: its own operating-point solve failed direct Newton, dynamic and true gmin
stepping and source stepping, and ngspice fell back to a transient operating point in which
tune_dac's bias was nearly off (MN10's Vgs 0.11 V against 0.80 V at .op). The branch currents of
the outputs agreed within 0.2%, because the cells' DC currents do not depend on the code, but the
gain differed by 35% at 10 kHz. Nodesets copied from .op did not change this. With gmin raised
from 1e-12 to 1e-10 S in the noise deck, true gmin stepping completes on the working point, the
gain agrees within 1e-5 and the output currents within 0.1% (tt, 25 kHz range, schematic, a copy
of the dynamic bench's noise deck run with ngspice outside signoff).

## The noise itself

Before the changes below, the output noise at that working point was 365 uV rms over 100 Hz to 100 kHz in the 25 kHz range
at tt (code 33, half step off, quarter on, as the calibration stored it), against the specification's 150 uV. Nearly all of it
is flicker noise:

| device | each | share |
|---|---|---|
| MN8 and MN9 of every cell (common gate, W=10 L=1, 3 uA) | 105 to 111 uV (109 uV of it 1/f) | 8 devices, about 300 uV together |
| trim sinks MN9 and MN10 of each cmfb_dda (W=1 L=2, 0.1 uA) | 49 to 51 uV | about 100 uV together |
| I4 sinks MN4 and MN5 of each cell (W=1 L=8) | 43 to 46 uV (41 uV of it 1/f) | about 90 uV together |

MN8's channel noise reaches the output through the triode divider: the loop holds MP1's
current, so a noise current in MN8 moves X by i/gm8 and the divider passes about (F - 1) times
it to the output mirror. The trim sinks inject uncorrelated noise into the two sides of each node.

## Attempts

Each attempt is a copy of the dynamic bench's tt noise deck from the CI run, 25 kHz range, code 33
with the half step off and the quarter step on, run with ngspice outside signoff. Attempts 2 and 3
scale bias_gen's copy of MN8 (MN3) with it, so vb8 and the X level stay put and the cutoff at the
held setting does not move (25.1 kHz on the deck's 40-point grid in both).

| attempt | change | noise |
|---|---|---|
| 0 | as in the CI run | 365 uV |
| 1 | MN8 and MN9 at W=40 L=4 (16 times the area, same W/L), bias_gen's copy left as it was | 231 uV (cutoff fell to 20.1 kHz) |
| 2 | MN8 and MN9 at W=40 L=4 with MN3 at W=6.67 L=4; the I4 sinks MN4 and MN5 and every unit on vbn (bias_gen's MN1, MN2, MN5) at W=2.5 L=20 | 197 uV |
| 3 | attempt 2 with MN8 and MN9 at W=80 L=8 and MN3 at W=13.3 L=8 | 184 uV |

L=20 is the longest length that the kit's models bin (an nfet_01v8 at L=32 finds no model).
Attempt 2 is in the design. With it, the local loop at tt reads 71.4 deg at worst and crosses
at 2.14 / 1.03 MHz (25 kHz range, codes 0 / 63) and 2.27 / 1.12 MHz (100 kHz range), against
81.1 deg and 1.98 / 0.87, 2.10 / 0.93 MHz before (stability bench at tt, schematic), and calib at
tt stores codes 34 and 31 at +0.50% and -0.87%.

## What is left at 197 uV

At attempt 2 the noise splits into 124 uV of channel thermal noise and 150 uV of flicker noise.
The largest terms, each the sum over the four filter cells or the two amplifiers:

| devices | total | of it flicker |
|---|---|---|
| output units MN12 and MN13 | 93 uV | 70 uV |
| common gates MN8 and MN9 | 92 uV | 79 uV |
| trim sinks of the two cmfb_dda (MN9, MN10, W=1 L=2 at 0.1 uA) | 84 uV | 78 uV |
| I4 sinks MN4 and MN5 | 72 uV | 45 uV |
| load units MP16 and MP17 | 50 uV | 34 uV |

More gate area in MN8 buys little more (attempt 3) and puts a larger capacitance on X, inside
the local loop. Without any flicker noise in MN8, MN4 and the loads, the thermal noise and the
flicker noise of the output units and the trim sinks alone still give about 160 uV. The output
units are the mirror units on dp, which cannot grow without slowing the local loop further (note
"gm_cell: local loop f_L below 40 times f0"), and the trim sinks are copies of the vcm-side diode
of cmfb_dda, whose gate capacitance sets the pole above the common-mode crossover. The thermal
part scales with 1/sqrt(C) at a fixed noise factor, so halving it takes four times the capacitors
and four times the cells' current, where the supply row leaves 6 uA of 60 uA.

So 150 uV is out of reach for this circuit by device area: three recorded attempts, best 184 uV
(attempt 3, not taken for its load on X) and 197 uV in the design. The row stays unmet and listed
with the figure of the last sign-off run.
