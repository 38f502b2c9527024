# Parallel units merged into one wide device moved tune_dac's code 0 by 136 mV

To shorten the whole-circuit runs, each group of parallel units in tune_dac and strongarm was
once written as one device of the summed width (W=3 L=8 for three W=1 L=8 sink units, and so
on), since LVS merges parallel units anyway. calib at tt then stored codes 4 and 2 where it had
stored 33 and 30, with steps of 8% of the cutoff.

A DC deck of one gm_cell on bias_gen and tune_dac (tt, schematic) showed the cause: the DAC's
copy of vxref sat at 0.589 V against vxref's 0.453 V, so code 0 was 0.8 V above X and MN10 was
already on. In the kit's models a W=1 device is not a third of a W=3 device, because the
narrow-width terms of its threshold and width depend on the finger width, so the merged groups
no longer kept the mirror ratios that the units were sized for. With the units restored, the
copy sits at 0.456 V and code 0 gives F = 1.0. Writing the groups as one device of nf fingers
comes closer (vtune within 3 mV, Gm within 2.1% at code 32) but is still not the same circuit.

Fix: the units stay separate devices, as they are drawn. The merge was reverted.

Later the groups were written as one device each once more, this time with the kit's multiplier
(mult=N in the cell list, which the kit's xschem symbol writes as mult=N m=N). That is N copies of
the unit's own W and L, so the models see the same device, and the kit divides its mismatch by
sqrt(N) as for N separate units. tune_dac alone at tt (one .op a code) gave the same vtune at codes
0 to 63 to six digits, and the calibration transient at tt stored the same codes with every trial
voltage within 10 uV. The transient took 153 s instead of 224 s (one run on an idle machine), as
tune_dac went from 334 devices to 121.
