# tune_dac: slow settling with the larger current units

When the DAC's PMOS units grew from W=1 L=8 to W=2 L=16 for matching, the full-scale step
(code 0 to 63) into the ten triode gates of five gm cells took 6.9 us at tt, 1.8 V and 27 C to
come within 0.8 mV (a tenth of a step), against 3.8 us with the old units and the same load
(benches/blocks/tune_dac_tb.sp, schematic). The cause was pbias. Its gate load grew four times,
while the 0.5 uA reference diode kept the same gm, so the kick that the switching drains couple
into pbias (0.55 mV at its peak, about 1 us after the step) decayed four times slower. At
gm/Id = 15, 0.1 mV on pbias already moves the cell currents by a tenth of a step at code 63.

We raised the reference to 1.5 uA: 12 NMOS units (MNP) into 48 diode units (MPR), so the diode
carries a larger share of the gate load it drives. The same step now settles in 3.6 us at tt.
A 1 uA reference (32 diode units) gave 4.6 us. The DAC's supply current rose from 3.9 uA to 4.9 uA.
