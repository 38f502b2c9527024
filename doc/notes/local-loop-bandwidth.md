# gm_cell: local loop f_L below 40 times f0

The local loop (MP1's drain dp, the sink units MN6 at X, the common gate MN8 back to the source)
must cross at 40*f0 or more, 1 MHz in the 25 kHz range and 4 MHz in the 100 kHz range, at every
corner and both end codes. At tt the stability bench (signoff sim stability, schematic) reads:

| range, code | f_L | margin |
|---|---|---|
| 25 kHz, 0 | 2.01 MHz | 82.0 deg |
| 25 kHz, 63 | 0.92 MHz | 123.5 deg |
| 100 kHz, 0 | 2.14 MHz | 79.4 deg |
| 100 kHz, 63 | 0.99 MHz | 123.0 deg |

So the 25 kHz range misses by a few percent at code 63, and the 100 kHz range by four times.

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
| R1, six W=1.41 L=177.6 segments | 0.05% |
| MN10 and MN11 through F (0.66 mV against about 0.2 V of triode overdrive, times (F-1)/F) | 0.2% |
| I8 through gm8 and F (tails, RT and MN4) | 0.24% |
| total, 25 kHz / 100 kHz range | 0.80% / 0.53% |

The units are 3.36 mV*um over 4 um, so the budget of 0.35% is not met by the mirror units alone,
as it was not in the first circuit. Faster units (L=8 at the same current) would double the
sigma, so the local loop and the mismatch budget cannot both be met with units of this current
density. The way out is more current in the loop (I8 and the units' overdrive together), which
the supply row can carry for part of it, or a copy taken from a smaller number of larger,
faster units.

The row stays unmet at 0.92 MHz (25 kHz range, code 63) and 0.99 MHz (100 kHz range, code 63),
against 1 and 4 MHz.
