# calib: time step too small in the supply ramp at ff

With the first segmented DAC (two top bits as three groups, 1.5 uA pbias reference), calib at ff
(1.9 V, 70 C, schematic) stopped 40 ns into the supply ramp with "Timestep too small" at node
xdut.xfilter.xgin.xp, the X node of the input cell, where the supply was still below 10 mV.
The same bench ran at tt and ss. It is the failure that the first-circuit review (finding C4) saw
in the mismatch samples at ff, and its cause was not found here either.

Two things were tried:

1. Starting from the powered circuit with rst_n held low until the release, as the ports allow.
   At ff the transient then started, but at ss the operating-point solve failed gmin and source
   stepping for every try and ended in "Too many analog/event-driven solution alternations", so
   the calibration never ran. We took this change out again.
2. The present DAC (seven groups, 3 uA pbias reference) with the unchanged ramp. The first 3 us at
   ff ran with both the default and the gear integration method, and the whole calib bench then
   ran at tt, ss and ff.

The ramp stays. The failure depends on small changes to the circuit, so any block change can
bring it back at ff until its cause is found.
