# gm_cell: the local loop's common mode at 36 to 47 degrees

gm_cell has one local loop a side (dp through the loop units MN6 and the common gate MN8 back to
sp, and the same on the n side). R1 and the triode divider MN10/MN11 join the two sides, so the
cell's local loop has a differential and a common mode. The stability and local-loop benches used
to open the p side alone, with every gate on dp moved and the n side closed. That return ratio
mixes the two modes and gave 60 to 66 deg. Opened at both sides at once (the eight loop units of
each side, the output and copy units left on dp and dn), the common mode of the drawn cell alone
had 35.7 to 46.8 deg at the five corners, and the differential mode 70.4 to 95.1 deg
(`signoff sim signoff/gm_cell.toml local_loop`, extracted cell).

## Cause

In the common mode R1 and the triode divider carry no signal current, so all of the loop units'
signal current goes through MN8 to sp and into MP1. The common-mode loop gain is about 2.5 times
the differential one and crosses unity near 2.5 MHz instead of 1.2 MHz. There the pole at sp (MP1's
gm of 6.5 uS against about 230 fF of MP1's gate, the tail drains and MN8's drain) and the pole at X
(MN8's gm of 66 uS against about 0.8 pF, most of it MN8's own gate) add their phase. In the
differential mode R1 lowers sp's impedance and the divider X's, so the same poles cost little.

A passive network that is symmetric about the two sides loads the differential mode at least as
much as the common mode, so the common-mode loop gain cannot be lowered by a network alone without
slowing the differential loop as well. A capacitor from R1's centre tap to ground would, but it
would also give each cell a transconductance from its input common mode to its output common mode,
positive feedback in Gq, and was not tried.

## What each lever bought

Scratch copies of the local_loop deck on the extracted netlist with sizes edited in the netlist
(not redrawn), block bias as in the bench, the worst common mode over the five corners, both ranges
and both ends of vtune, and the differential crossover at tt (25 kHz range, vtune at the X level):

| change | worst common mode | differential f_L, tt |
|---|---|---|
| as drawn | 35.7 deg | 1.23 MHz |
| 200 fF more on sp and sn / 100 fF less | 26.0 / 45.0 deg | 1.21 / 1.24 MHz |
| 200 fF more on X / 300 fF less | 28.9 / 46.9 deg | 1.23 / 1.24 MHz |
| 300 fF more on dp and dn | 43.8 deg | 1.02 MHz |
| 2 pF from the divider's midpoint to ground | 10.2 deg | 1.23 MHz |
| MP1 halves L=2 / L=1.5 / L=1 (W=4) | 44.6 / 46.8 / 48.8 deg | 1.35 / 1.39 / 1.44 MHz |
| I4 of 1 uA (two sink units, tail unchanged, so I8 of 2.5 uA) | 42.3 deg | 1.46 MHz |
| I4 of 1 uA with MP1 halves L=2 / L=1.5 | 50.2 / 52.1 deg | 1.60 / 1.65 MHz |
| I4 of 1.5 uA with MP1 halves L=2 | 52.1 deg | 1.54 MHz |
| MN8 at W=20 L=2 (a quarter of its area) / W=80 L=2 | 43.8 / 36.9 deg | 1.24 / 1.23 MHz |
| MN8's drain junction halved | 36.2 deg | 1.23 MHz |
| I4 of 1 uA, MP1 L=2, and two gate-only unit devices on each of dp and dn | 55.7 deg | 1.37 MHz |

The shorter input pair lowers MP1's Vsg, which costs MP1's Vsd at ff and gives the tails room at
ss. A DC sweep of the cell at ±50 mV a side (block bias, vtune at X and a quarter up) put MP1's
margin above Vdsat at ff at 40 mV as drawn, -14 mV with L=1 halves, and 57 mV and 47 mV with I4
of 1 uA and L=2 and L=1.5 halves; the tails at ss kept 89 mV as drawn and 104 mV with the last.
A quarter of MN8's area would quadruple its flicker noise, one of the largest terms of the noise
row. The unit devices on dp bought 5 deg but took the differential loop back down, and in the whole
circuit they widened the 100 kHz range's lift over the five corners (1.125 to 1.260 against 1.141
to 1.269 as drawn; calib, nominal), so they were not taken.

## Fix

MP1 and MP2 are two W=4 L=1.5 halves a side (were L=4), and the I4 sinks MN4 and MN5 two units of
the bias diode's W=2.5 L=20 a side, so I4 is 1 uA. The tails are unchanged, so I8 falls to 2.5 uA.
bias_gen's copy of MN8 (MN3) and the block benches' copy go from W=6.67 to W=8 to keep MN8's
current density, so the X level still tracks. The layout keeps its outline: the sink pairs share a
ring each, and MP1's gate vias sit 0.3 um outwards, clear of the outer tail fingers' drain stubs.

On the redrawn, extracted cell alone the common mode has 52.4 to 53.8 deg at worst at the five
corners and the differential mode 70.8 to 100.8 deg (local_loop bench). Inside the whole circuit
the common mode of each of Gin, Gq, G12 and G21 has 50.4 to 50.7 deg at worst at the five corners,
always Gq in the 100 kHz range at code 63, and Gin 58.3 deg at best (`make cell-modes`, held codes
0 and 63, both ranges). The differential f_L at
vtune's X level rises from 1.23 to 1.63 MHz at tt in the 25 kHz range (1.43 to 1.87 MHz over the
five corners). The 100 kHz range's lift at tt fell from 1.200 to 1.164, and its spread over the
five corners narrowed a little, from 1.141 to 1.269 to 1.106 to 1.225 (calib, nominal). The ladder
taps were moved to follow: R25M from 386.32 to 378.50 um (a25 from 0.14356 to 0.14107), centred on
the five corners, and R100M from 455.03 to 433.34 um (a100 from 0.16478 to 0.15819, ref_ladder's
DC bench at tt). In the first CI run after that, one of the ten ss samples of the 100 kHz range
calibrated to +5.51% (the ten at ss averaged +3.6%, at ff +0.3%), so R100M went to 438.51 um,
where the next CI run still gave +5.51% because that sample's first trial sat within its
comparator's offset of the threshold, and then to 441.13 um (a100 0.16057). At 441.13 um the 100 kHz
range gives -3.12 to +2.07%, -0.80 to +2.79% and -4.27 to -0.17% over the ten samples at tt, ss
and ff, and the 25 kHz range -1.66 to +2.92%, -3.21 to +2.57% and -3.94 to +1.93%. Without
mismatch the 25 kHz range is within -1.58 to +2.10% at the five corners and the 100 kHz range
within -4.01 to +0.72% except +6.79% at ss_hot, which stays listed (CI run). The supply current
fell from 55.0 to 52.4 uA at tt with I8.
