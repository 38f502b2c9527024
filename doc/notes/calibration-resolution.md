# Calibration resolution: seven trials, a quarter step and a matched DAC

This note records the move from six trials to seven. The search has since gained an eighth trial
for the quarter step, with an eighth-step unit on while filtering (note "The 100 kHz range above
+5% with mismatch at the hot crossings").

## Search

The search now has seven trials a range. The first six set the DAC bits, MSB first, with the
half-step unit off. The seventh turns the half-step unit on and keeps it if the comparator stays
low. The logic stores a 7-bit setting for each range (code in bits 6 to 1, half in bit 0), so the
stored setting is the largest one, in half steps from 0 to 127, whose Gm is still below the
target. While filtering, the quarter-step unit is on, which moves the cutoff to the middle of the
half step that holds the target. The error is then at most a quarter of a DAC step, plus the DNL
of that step.

For example, at tt the 100 kHz search ended at code 26 with the half bit set (setting 53). The
filter at settings 52 and 54, quarter step on, is 2.1% low and 3.3% high, and at 53 it is 0.7%
high.

| logic output | during the trials | after cal_done |
|---|---|---|
| code[5:0] | trial code | stored code of the range pin |
| half | on in the seventh trial only | stored half bit of the range pin |
| quarter | off | on |

After cal_done the range pin still selects the stored setting through the mux, with the clock
stopped. The calib bench reads both settings at the DAC's inputs after the clock has stopped.

| event (rst_n released at 10 us, clk 250 kHz) | six trials | seven trials |
|---|---|---|
| cal_done rises (rising edge 110 after release) | 408 us | 448 us |
| clock stop in the calib bench | 412 us | 452 us |

## DAC

| item | before | now |
|---|---|---|
| current unit | W=1 L=8, 3.1% sigma | W=2 L=16, 1.55% sigma |
| top bits | binary | d5 to d3 decoded into seven groups of 8 units |
| half and quarter cells | W=1 L=16, no quarter | 2 and 4 units in series |
| code 0 (MND) | W=4, 23 mV below MN10's threshold | W=40, 119 mV below |
| pbias reference | 0.5 uA, 16 diode units | 3 uA, 96 diode units |
| supply current | 3.9 uA | 6.4 uA |

The unit's sigma comes from the kit's 5.86 mV*um for pfet_01v8 and the simulated gm/Id of 15.0
at 31.25 nA, as 15.0 * 5.86 mV / sqrt(32 um2). The W=2 L=16 unit keeps the saturation voltage of
the old one (92 mV against 94 mV), while W=1 L=16 or L=20 would have cost 30 to 40 mV of headroom.
The groups are decoded inside tune_dac (NOR3, NOR2, AOI21, inverter, OAI21, NAND2, NAND3), so the
cell keeps its binary inputs.

A step where k units turn off and m turn on has a sigma of sqrt(k + m) unit sigmas. The worst
steps are now the seven carries into a group (7 units off, 8 on), against 63 units at the old
31 to 32 carry.

| step | old sigma | new sigma |
|---|---|---|
| 31 to 32 | 0.25 LSB | 0.060 LSB |
| 15 to 16 | 0.17 LSB | 0.060 LSB |
| 7 to 8 (and every multiple of 8) | 0.12 LSB | 0.060 LSB |
| an even code to the next odd code (one unit on) | 0.031 LSB | 0.016 LSB |

A step that is too large by d LSB adds up to d steps to the calibrated error, because the
stored setting may sit anywhere in it.

Lowering code 0 by about 100 mV keeps every cell in saturation at code 63 at ss, 1.7 V and 0 C,
and the first 15 or so codes now sit below MN10's threshold. The step size in volts did not
change, so the step in % of the cutoff at the calibrated code is the same as before, and the
calibrated codes moved up by about 12.

## Figures

The calib bench (no mismatch, schematic, logic in Icarus) gave these stored settings. The
neighbours are the settings one half step down and up, each with the quarter step on, and the
step is the cutoff from the lower to the upper neighbour over the cutoff at the stored setting.

| corner | range | code, half | error | neighbours | step |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 25 kHz | 29, 0 | -0.01% | -2.15%, +2.26% | 4.41% |
| tt, 1.8 V, 27 C | 100 kHz | 26, 1 | +0.71% | -2.12%, +3.28% | 5.37% |
| ss, 1.7 V, 0 C | 25 kHz | 27, 0 | -15.2% | -17.3%, -13.1% | 4.93% |
| ss, 1.7 V, 0 C | 100 kHz | 27, 1 | -2.31% | -5.18%, +0.56% | 5.88% |
| ff, 1.9 V, 70 C | 25 kHz | 29, 0 | +0.16% | -1.62%, +2.08% | 3.70% |
| ff, 1.9 V, 70 C | 100 kHz | 25, 1 | -0.74% | -2.93%, +1.27% | 4.23% |

At tt and ff the stored setting is the nearest of the three every time, and the error stays
inside a quarter step (1.10% and 1.34% at tt, 0.92% and 1.06% at ff). At ss the replica's trial
voltages do not follow the code (code 27 gave -53.7 mV after code 26 gave -45.6 mV in the 25 kHz
search), and the filter sits 13 to 17% below the replica's target around the stored code. This is
the common-mode loops' failure at ss (first-circuit review, finding C1), which the search cannot
mend. Only the step sizes are read from that run.

The quarter cell gives 0.27 of an LSB rather than 0.25 (benches/blocks/tune_dac_tb.sp, every
corner), so the centring is 0.02 LSB high, about 0.1% of the cutoff.

## Error budget lines

| line | sigma | 3 sigma or bound |
|---|---|---|
| quantization, a quarter of the largest step (5.9%, ss, 100 kHz) | | 1.5% |
| DNL at a group carry, 0.060 LSB at a 5.4% step (tt, 100 kHz) | 0.32% | 0.97% |
| DNL at a group carry at the largest step (5.9%) | 0.35% | 1.06% |
| ladder tap ratio, W=2.85 units | 0.057% | 0.17% |

The DNL and ladder terms are random and go into the random line together with the four cells,
sqrt(2.1^2 + 1.06^2 + 0.17^2) = 2.36% at 3 sigma. With 1.0% of systematic terms the budget is
1.5 + 1.0 + 2.36 = 4.86%, inside the specification's 5%. A smaller DAC step would cost span
(below), so the step was kept at 8 mV.

## Span and the DAC bench

| corner (span bench, 0 and 70 C) | code 0, highest | code 63, lowest |
|---|---|---|
| tt | 0.473 | 2.50 |
| ss | 0.390 | 2.14 |
| ff | 0.630 | 2.79 |

Code 63 at ss and 70 C fell from 2.41 to 2.14 with the lower code 0, which leaves room for the
transconductor's R1 to rise by 20% (about 1.78) but not for a smaller step. Code 0 at ff and 0 C
fell from 0.735 to 0.630, because 23 mV below threshold MN10 still conducted in weak inversion.

The DAC's own bench (benches/blocks/tune_dac_tb.sp, vxref at 0.45 V, loaded by MN10 and MN11 of
five gm cells) gave:

| corner | code 0 overdrive | LSB | DNL, largest | half step | quarter step | 0 to 63 settling | supply |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | -119 mV | 8.07 mV | 0.012 LSB | 0.51 to 0.52 LSB | 0.27 LSB | 2.7 us | 6.4 uA |
| ss, 1.7 V, 0 C | -121 mV | 7.59 mV | 0.050 LSB | 0.49 to 0.52 LSB | 0.25 to 0.27 LSB | 3.6 us | 6.3 uA |
| ff, 1.9 V, 70 C | -124 mV | 8.61 mV | 0.011 LSB | 0.52 to 0.53 LSB | 0.27 to 0.28 LSB | 2.8 us | 6.4 uA |
| ff, 1.9 V, 0 C | -115 mV | 8.29 mV | 0.007 LSB | 0.51 to 0.52 LSB | 0.27 LSB | 2.5 us | 6.4 uA |

Settling is read into 0.8 mV, a tenth of a step. In the whole circuit at ss, 1.7 V and 0 C, vxref
is 0.49 V, and at the top setting (code 63 with both small cells on) vtune is 1.585 V. The source-drain
voltage of the first group's cells is then 25 mV above their saturation voltage, where the old
DAC fell about 70 mV short. The DAC bench at that vxref shows the first sign of the edge, as the
span from code 0 to 63 is 1.5% smaller than at vxref = 0.3 V. MND at W=100 lowered code 0 by
another 30 mV in the same bench and cut that loss only to 1.0%, so we kept W=40 and its span.
