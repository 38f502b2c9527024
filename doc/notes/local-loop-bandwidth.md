# gm_cell: local loop f_L below 40 times f0

The local loop (MP1's drain dp, the sink units MN6 at X, the common gate MN8 back to the source)
must cross at 40*f0 or more, 1 MHz in the 25 kHz range and 4 MHz in the 100 kHz range, at every
corner and both end codes. The stability bench (signoff sim stability, schematic, one corner a run) reads:

| range, code | f_L tt | ss | ff | margin, worst corner |
|---|---|---|---|---|
| 25 kHz, 0 | 1.98 MHz | 1.91 MHz | 1.76 MHz | 81.6 deg |
| 25 kHz, 63 | 0.87 MHz | 0.87 MHz | 0.85 MHz | 118.9 deg |
| 100 kHz, 0 | 2.10 MHz | 2.03 MHz | 1.86 MHz | 79.3 deg |
| 100 kHz, 63 | 0.93 MHz | 0.93 MHz | 0.91 MHz | 118.4 deg |

So the 25 kHz range misses by about 15% at code 63, and the 100 kHz range by two to four times.

## Cause

The loop integrates on dp, and dp carries the gates of every mirror unit: eight MN6 units, four
MN12 output units and now the load copy unit MN16, each W=1 L=16 with 88 fF of gate at 0.37 uA
(gm/Id 8.2). The units' own transit frequency is gm/(2*pi*Cgg) = 5.4 MHz, so any mirror built from
them, with the copy at dp or behind a buffer, has its pole below about 3.5 MHz. MN10 diverts a
share (F-1)/F of the loop current away from MN8, so the loop gain and f_L fall by F from code 0
to code 63.

Buffering the mirror line does not help at this current. A PMOS follower from dp to the gates
would have to drive 1.1 pF with a pole near 25 MHz, which takes about 6 uA a side, 60 uA for the
five cells.

## What was changed

R1 was raised by 20% for the span (note "span: code 0 does not reach 0.65 of nominal at ff"),
which lowers the resistor's share of the source current and lifts f_L a little. The load copy
unit adds 8% to dp and takes about as much back. Neither moves f_L by more than a few percent.

## Mismatch of one cell's Gm, sigma

| term | estimate |
|---|---|
| k, 25 kHz range (one output unit against eight loop units, 0.69% a unit) | 0.73% |
| k, 100 kHz range (four against eight) | 0.42% |
| R1, six W=0.69 L=86.32 segments | 0.1% |
| MN10 and MN11 through F (0.66 mV against about 0.2 V of triode overdrive, times (F-1)/F) | 0.2% |
| I8 through gm8 and F (tails, RT and MN4) | 0.24% |
| total, 25 kHz / 100 kHz range | 0.80% / 0.53% |

The units are 3.36 mV*um over 4 um, so the budget of 0.35% is not met by the mirror units alone,
as it was not in the first circuit. Faster units (L=8 at the same current) would double the
sigma, so the local loop and the mismatch budget cannot both be met with units of this current
density. The way out is more current in the loop (I8 and the units' overdrive together), which
the supply row can carry for part of it, or a copy taken from a smaller number of larger,
faster units.

## Attempts with degenerated mirror units

Each attempt replaces every unit on dp (MN6, MN7, MN12, MN13, MN16, MN18) by a shorter device over
its own res_high_po of W=0.35 to VSS, so the copy ratio rests mostly on the resistors (2.06 %*um)
and the units carry much less gate capacitance. Runs are scratch copies of the stability bench's
local deck on the present design (schematic). The sigma column is one unit's current, then one
cell's Gm in the 25 kHz and 100 kHz ranges, with the other terms of the table above (R1 now 0.1%)
and 3.36 mV*um for the units' threshold.

| run | unit, resistor, drop | f_L 25k 0 / 63, 100k 0 / 63 (tt) | margin, worst | sigma unit / cell |
|---|---|---|---|---|
| present design | W=1 L=16, none | 1.98 / 0.87, 2.10 / 0.93 MHz | 83.9 deg | 0.69% / 0.80%, 0.53% |
| reference, not degenerated | W=0.5 L=8, none | 7.86 / 5.11, 8.38 / 7.09 MHz | 60.1 deg | 1.38% / 1.5%, 0.9% |
| attempt 1 | W=1 L=4, L=400, 0.15 V | 7.32 / 3.32, 9.39 / 7.14 MHz | 63.7 deg | 0.80% / 0.91%, 0.59% |
| attempt 2 | W=1 L=8, L=700, 0.26 V | 1.91 / 0.90, 2.34 / 1.24 MHz | 87.1 deg | 0.36% / 0.50%, 0.39% |
| attempt 3 | W=1 L=4, L=550, 0.20 V | 6.23 / 2.60, 8.07 / 4.37 MHz | 73.7 deg | 0.64% / 0.75%, 0.51% |

Attempt 3 at the other corners reads 5.61 / 2.24, 7.36 / 3.56 MHz at ss and 5.54 / 2.84,
7.09 / 4.44 MHz at ff, so it misses 40*f0 only at ss in the 100 kHz range at code 63 (3.56 against
4 MHz). Its resistors lift dp by 0.2 V, though, and at ff, with the inputs at vcm, MP1 is left with
Vsd = 0.14 V against its Vdsat of 0.135 V. The first -100 mV of input would take it out of
saturation, so attempt 3 cannot go in as it is. Attempt 1 drops 55 mV less but has a larger sigma
than the present design, and attempt 2 keeps the sigma low only by giving back the bandwidth.

The trade is the one the mirror's physics sets. For a given unit current, f_L grows with the
square of the allowed sigma and with the voltage the unit spends on its gm (the overdrive or the
resistor drop), and that voltage is what MP1 lacks at ff. The other terms of the table already add
to 0.33%, so 0.35% for the cell would also need a smaller MN10 and I8 term.

## Lead resistors in the biquad

The excess phase of each integrator grows as f/f_L, and so does the lead of a resistor R in series
with a floating capacitor C (2*pi*f*R*C). The biquad carries such resistors, res_high_po on each
side of C1d and C2d, a zero of about 180 ns. They cancel most of the part of the lag that follows
R1 times C, so the 100 kHz range has a Q of 0.71 to 0.76 over the corners of the box, but not the
part that follows the loop's gm over temperature, 2.5 to 4.2% of the 100 kHz cutoff from 0 to
70 C (note "The 100 kHz cutoff after calibration followed the local loop's lag").

## Present state

The design keeps the undegenerated W=1 L=16 units, which hold every other row. The row stays unmet
at its best figures of 0.85 MHz (ff, 25 kHz range, code 63, against 1 MHz) and 0.91 MHz (ff,
100 kHz range, code 63, against 4 MHz), with one cell's Gm sigma at about 0.80% (25 kHz) and 0.53%
(100 kHz) against 0.35%. A way forward is attempt 3 with the headroom found elsewhere, for example a
lower X level (vxref) so the unit sources and dp sit lower, checked over the full input range at
ff and ss.
