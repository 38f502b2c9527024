# Output noise of 365 uV once .noise runs at the working point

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

At that working point the output noise is 365 uV rms over 100 Hz to 100 kHz in the 25 kHz range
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

| attempt | change (copy of the noise deck, tt, 25 kHz range, same held setting) | noise | cutoff at the held setting |
|---|---|---|---|
| 0 | as drawn | 365 uV | 24.5 kHz |
| 1 | MN8 and MN9 at W=40 L=4 (16 times the area, same W/L) | 231 uV | 20.1 kHz |

Attempt 1 left bias_gen's copy of MN8 (which sets vb8) at its old size, so the X level and F moved
and the cutoff fell; a real change scales that copy too and lets the calibration find the code.

## Fix, not made yet

In weak inversion gm8 depends on the current alone, so MN8 and MN9 can take about 16 times the
gate area at the same W/L for a quarter of the flicker amplitude, if the extra capacitance on sp
and X leaves the local loop and the cell's excess phase in place. The trim sinks and the I4 sinks
need area in the same way. The row noise stays unmet and listed as pending with 365 uV.
