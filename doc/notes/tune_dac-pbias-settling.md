# tune_dac: slow settling with the larger current units

When the DAC's PMOS units grew from W=1 L=8 to W=2 L=16 for matching, the full-scale step
(code 0 to 63) into the ten triode gates of five gm cells took 6.9 us at tt, 1.8 V and 27 C to
come within 0.8 mV (a tenth of a step), against 3.8 us with the old units and the same load
(benches/blocks/tune_dac_tb.sp, schematic). The cause was pbias. Its gate load grew four times,
while the 0.5 uA reference diode kept the same gm, so the kick that the switching drains couple
into pbias (0.55 mV at its peak, about 1 us after the step) decayed four times slower. At
gm/Id = 15, 0.1 mV on pbias already moves the cell currents by a tenth of a step at code 63.

We raised the reference current, with more NMOS units (MNP) into more diode units (MPR), so the
diode carries a larger share of the gate load that it drives. The three sizes tried, 0 to 63
step, same bench:

| reference | diode units | tt, 1.8 V, 27 C | ss, 1.7 V, 0 C | DAC supply, tt |
|---|---|---|---|---|
| 1 uA | 32 | 4.6 us | not run | not read |
| 1.5 uA | 48 | 3.6 us | 5.1 us | 4.9 uA |
| 2 uA | 64 | not run | 4.4 us | not read |
| 3 uA | 96 | 2.7 us | 3.6 us | 6.4 uA |

The cell keeps 3 uA (24 MNP units, 96 MPR units). The DAC's supply current rose from 3.9 uA to
6.4 uA, and the diode adds about 3000 um2 of gate.
