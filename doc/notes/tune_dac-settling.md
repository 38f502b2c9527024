# tune_dac: slow settling after a full-scale step

In the first cut the step resistor returned into the drain of the threshold diode, and the diode
also took the dump current, so its current was constant only at DC. On the 0 to 63 step the
whole DAC current first went into the vtune load, the diode starved, and the vxref copy node fell
from 0.46 V to 0.27 V because its PMOS pair could supply only 0.27 uA. The disturbance also coupled
into pbias, which had about 4 pF of unit gates on a 125 nA diode (tau near 2 us). vtune took 8.7 us
to come within 0.8 mV.

We moved the resistor foot and the dump onto their own node (vfoot), held by a PMOS lvt follower
(MPF, eight copies) with a 125 nA keep-alive source, so a charge deficit only lowers the follower
current. The follower gate comes from the threshold diode through a matched PMOS shift (MPG), so
the diode and the vxref copy now run at constant currents that no code change touches. The PMOS
reference current went from 125 nA to 0.5 uA to speed up pbias. The worst step now settles in
3.0 us at tt and 2.3 us at ff, for 3.86 uA of supply current. At ss the same step takes 5.0 us,
because the cells near code 63 leave saturation at 1.7 V.
