# ngspice stops early in the supply ramp at ff

At ff the startup bench, and every ff mismatch sample of the calib bench, stopped 120 to 150 ns
into the 10 us supply ramp, with the supply near 25 mV: "Timestep too small", at a different node
each time (an output cascode of Gq, vtune, a source of Gin's input pair). The nominal ff calib run
passed the same ramp.

With the first segmented DAC, calib at ff also stopped 40 ns into the ramp, at the X node of the
input cell; starting calib from the powered circuit with rst_n held low then passed at ff but
failed its operating point at ss ("Too many analog/event-driven solution alternations"), so that
was taken out again.

Earlier tries on one ff mismatch sample, over the first 3 us: the gear method (did not stop, but
crawled at about 1 ns of circuit time a second), rshunt 1e9, gmin 1e-10, itl4 = 200, the
references and inputs ramped with the supply, a 10 ns step of the supply to 0.2 V before the ramp,
and maximum time steps of 20 ns and 5 ns all still stopped; a maximum time step of 2 ns passed.

## Cause

The stop needs the co-simulated logic. Copies of the startup deck at ff (nominal, schematic, run
with ngspice outside signoff over the first 0.4 to 2 us) gave:

| deck | result |
|---|---|
| as the bench writes it, logic in Icarus through d_cosim | stops at 128.005 ns, node xgq.cp1 |
| the same with `set xtrtol=7` (XSPICE otherwise forces trtol to 1) | stops at 128.005 ns, same node |
| logic replaced by sources, every output at 0 | passes |
| sources holding park and d5 (the reset state) at 1.9 V from time 0 | passes |
| sources stepping park and d5 from 0 to 1.9 V at 1 ns | passes |
| co-simulated logic whose output bridges give 0 to 1 V, scaled by the supply in the deck | passes |

The output bridges of the co-simulated logic drove fixed levels (0, 1.9 V and, for an unknown
state, a level between) into the sky130_fd_sc_hd__buf_2 inputs while VDD was still a few tens of
millivolts. The real logic is built from cells on VDD and can never drive above it, so the bench
put the circuit in a state that cannot occur on silicon, and at ff the solver failed there. The
held sources with the same levels did not trip it, so the exact path inside the event interface
was not traced further.

## Fix

The logic's outputs follow its supply: the bridges give 0 to 1 V and each output is that level
times v(VDD, VSS), as a CMOS output stage would give. The logic subcircuit has a VDD port for it.
Every bench keeps the supply ramp. With this change the startup bench at ff runs its whole 200 us
(signoff sim startup --corner ff, schematic, with the redesigned common-mode loops and the
segmented DAC). The same circuit without the change was not run again, so what the change does
on it alone is shown by the table above only for the first circuit.

## Still open with mismatch

In the sign-off run of the redesigned circuit, with the logic's outputs on its supply, the
nominal ff runs of calib, startup and dynamic pass the ramp, but 6 of the 10 ff mismatch samples
of calib stop between 3.8 and 5.0 us into it (supply 0.7 to 0.95 V), and one more crawled there
and was stopped after 17 minutes. The stops report "Timestep too small" at a different node each time: the sources of the switched output cascodes of Gq, G21 and G12 (cp2,
cp3, cn2), ibn_dac, and the branch of one of the logic's output stages. The failure is no longer
the one above, and its cause has not been traced; the rows cutoff_25k and cutoff_100k list it.
