# Calibration resolution: seven trials, a quarter step and a matched DAC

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
