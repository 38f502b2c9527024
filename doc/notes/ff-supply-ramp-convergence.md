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

## Stops with mismatch: parked cascode sources at VSS

With the logic's outputs on its supply, the nominal ff runs of calib, startup and dynamic passed
the ramp, but in the CI run 6 of the 10 ff mismatch samples of calib stopped 3.8 to 5.0 us into it
(supply 0.7 to 0.95 V) with "Timestep too small", each at another node (the sources of the switched
output cascodes of Gq, G21 and G12, vb8_sw, ibn_dac, a body node of a cascode, the branch of one
of the logic's output stages).

### Cause

In the 25 kHz range the output units 2 to 4 of every gm_cell are parked: their cascodes MN14_2..4
and MN15_2..4 have the gate at VSS. The node between a parked cascode and its unit (cp2 to cp4, cn2
to cn4) is then held by MN12/MN13, whose gates are dp and dn. Powered, those units are on and tie
the node to VSS. In the ramp the bias is still off, and in the circuit of that run (MN8/MN9 at W=10
L=1, the I4 sinks at W=1 L=8) dp and dn sat within a millivolt of VSS, so the node was held by
nothing but off devices and floated within a few millivolts of VSS.

At Vds = 0 the kit's nfet_01v8 model (BSIM4, xpart = 0) swaps source and drain, and its 40/60
charge partition is not symmetric there. The capacitance that a W=1 L=16 unit puts on its drain
jumps from about +16 fF to slightly negative as the drain crosses its source. With the cascode
beside it the node keeps almost nothing, held by about 50 pS. Two-device deck (MN12_2 and MN14_2,
nominal ff at 70 C, dp at 0.26 mV, vb8_sw at 0, outp at 39 mV, which is sample 2 at 4 us; .ac at
10 MHz):

| cp2 | MN12_2 alone | MN12_2 and MN14_2 |
|---|---|---|
| -10 mV | 2.3 fF | 3.5 fF |
| -1 mV | -0.84 fF | 0.35 fF |
| -0.3 mV | -1.18 fF | 0.003 fF |
| 0 | 15.9 fF | 17.1 fF |
| +1 mV | 15.0 fF | 16.1 fF |
| +10 mV | 8.8 fF | 9.9 fF |

A node like this that crosses VSS cannot be stepped across, and the node that ngspice names is only
the last one to miss its tolerance. At dp = 40 mV the step is the same (20.3 fF at 0, 0.13 fF at
-0.3 mV), so it is a property of the model at Vds = 0, not of one bias.

### What was tried

Copies of the calib deck as the bench writes it, with the ff sample headers that signoff writes
(seed = sample number) and its cells (cmfb_dda extracted, the other cells schematics), run with
ngspice outside signoff on one thread over the first 6 us of the ramp. The copies keep the
bench's tran line and stop with `stop when`, because a shorter tran changes the first steps. On
this machine the circuit of the CI run stopped in samples 1, 2, 4, 5, 6 and 10, and passed 3, 7, 8
and 9 (the CI run: 2, 3, 4, 5, 7 and 9), so the six that stop here were used. Shunts were placed
on cp2 to cp4 and cn2 to cn4 of every gm_cell.

| deck | result |
|---|---|
| circuit of the CI run, as the bench writes it | 6 stop at 3.56 to 5.53 us, several after minutes of tiny steps |
| the same, sample 2, logic replaced by sources at 0 V | stops at 4.45 us; the nodes that move most between the last points are G21's cn2 to cn4 and their devices' body nodes, by up to 4 mV about VSS |
| 1 Mohm to VSS | 6 stop, now at the clock's first edge (4.00 us, four samples) or where the buffered clock crosses the logic's 0.95 V threshold (5.00 and 5.08 us) |
| 10 Gohm to VSS | 5 stop |
| 10 kohm to VSS | all pass |
| 0.5 fF to VSS | all pass |
| NMOS W=0.42 L=0.15 to VSS, gate rng_b, a copy of the kit's model without its mismatch draw so that every other device keeps its draw | all pass |
| the same NMOS held off (gate at VSS) | all pass, its junction adding capacitance as the 0.5 fF does |
| the kit's NMOS (the fix, which shifts the later mismatch draws) | all pass |

The stop needs no logic. Capacitance or a firm hold on these nodes removes it, and a weak
conductance does not. In the circuit that followed (MN8/MN9 at W=40 L=4, the I4 sinks and their bias
diode at W=2.5 L=20) vbn_f is 0.28 to 0.42 V between 3 and 6 us of the ramp, against 0.59 to
0.61 V before, so dp and dn sit at 7 to 45 mV and the parked sources at 1.7 to 15 mV. None of
samples 1 to 30 stopped (1 to 10 over 12 us, 11 to 30 over 6 us), but the nodes were still held
by leakage alone.

### Fix

gm_cell ties each parked source to VSS: MN34_2..4 (cp2 to cp4) and MN35_2..4 (cn2 to cn4), W=0.42
L=0.15, gate rng_b. They conduct in the 25 kHz range and through the ramp while the range pin is
low, as it is in the calib, startup and supply benches. At a 0.7 V supply one conducts about
35 kohm. Powered in the 25 kHz range they change nothing, because the parked units already tie
those nodes to VSS. In the 100 kHz range they are off and leak about 1.4 pA each at 0.4 V, ff and
70 C, against a unit's 0.375 uA.

With the fix, samples 1 to 30 of that circuit passed the ramp in the same copies. Then
`signoff sim signoff/dowtune.toml calib --corner ff --samples 10 -j 2` gave a figure for every
sample, and cal_done rose at 352.0 us in each. That run had gm_cell as a schematic, with its input
pair still one W=4 L=2 device a side, and cmfb_dda extracted. The stored setting is the code and
the half step, and the errors are those of the cutoff at that setting.

| ff | 25 kHz setting | 25 kHz error | 100 kHz setting | 100 kHz error |
|---|---|---|---|---|
| nominal | 35, 0 | -1.77% | 31, 1 | -1.25% |
| sample 1 | 36, 1 | -1.36% | 33, 0 | -0.51% |
| sample 2 | 34, 0 | -4.00% | 30, 1 | -3.92% |
| sample 3 | 37, 0 | +0.74% | 33, 0 | -1.38% |
| sample 4 | 33, 0 | -0.43% | 29, 1 | -2.17% |
| sample 5 | 35, 1 | -1.65% | 32, 0 | -1.55% |
| sample 6 | 36, 0 | -1.12% | 32, 0 | -3.44% |
| sample 7 | 33, 1 | -3.29% | 29, 1 | -4.51% |
| sample 8 | 34, 0 | -1.62% | 30, 1 | -1.24% |
| sample 9 | 35, 0 | -3.96% | 31, 1 | -2.69% |
| sample 10 | 32, 1 | -0.36% | 29, 0 | +0.23% |

Each calibration transient took 4.6 to 6.1 minutes, under the bench's 8-minute cut-off, and none
needed the shorter step. The nominal ff figures moved by less than 0.01% with the fix (24556.7 to
24557.2 Hz and 98744 to 98747 Hz). The added devices shift the mismatch draws of every device
after the first gm_cell, so sample N of this run is another draw than sample N of the CI run.

With the change, calib at tt and ss (nominal, `signoff sim ... --samples 0`, schematic) passed the
ramp with errors of 0.87% and 1.22% in the worse range, and startup at ff ran its whole 200 us
(common modes settled at 186 us, as before). A ramp with the range pin high was not run.
