# Dowtune

Dowtune is a calibrated second-order Gm-C low-pass filter for the ECG and bioimpedance front end of
a wearable patch chip, on SKY130 at 1.7 to 1.9 V and 0 to 70 C. Its -3 dB cutoff is 25 kHz or 100
kHz by the range pin, and a power-up calibration sets it within ±5% of nominal. The stored setting
holds the cutoff within ±5% only near the temperature and supply at which the calibration ran. The
cutoff at a held setting follows temperature and supply, and a setting calibrated at one end of 0
to 70 C fails the ±5% at the other, so rst_n must be pulsed again to recalibrate once the
temperature or the supply has moved. The filter is a fully differential two-integrator loop,
Butterworth (Q = 0.707, 0.69 to 0.72 over the corners in the 100 kHz range). It is built from four
resistively degenerated PMOS transconductors held at constant current by a local loop, tuned by a
triode NMOS divider, and each node's floating capacitors sit behind poly lead resistors whose zero
cancels the cells' excess phase. Each cell's PMOS loads copy its own DC current, so the
common mode of a node needs only a small trim, which one CMFB amplifier a node gives with a fast
share and a slow integrating share of the same size on every node. A replica of the transconductor
integrates a reference onto a capacitor of the filter's unit for two clock periods, an auto-zeroed
comparator reads the sign, and a successive-approximation search of eight trials (six DAC bits,
then a half step and a quarter step) stores one setting for each range. While filtering, an
eighth-step unit puts the cutoff in the middle of the stored quarter step. During the search only the replica follows the trial
codes: the filter's triode gates are held at VSS and join tune_dac's output at cal_done through a
path of a few microseconds, so no code step reaches the filter's common modes quickly. The
replica's CMFB amplifier and comparator take vcm through their own low-pass, so their switching
does not move the filter's common-mode reference.

```
      inp,inn                                                                   outp,outn
   ------+--------------------------------------------------------------------+------->
         |      node 1 (6 pF)                          node 2 (12 pF)         |
       [Gin]--->o------+------------[G12]--------------o----------------------+
                |    [Gq]                              |
                +<------------------[G21]--------------+   (inverted)
             [CMFB1]                                [CMFB2]

   refp,refn -> [ref_ladder] -> [rep_switch] -> [gm_cell + CMFB + C_R] -> [strongarm] -> cmp
   clk, rst_n, range, cmp -> [dowtune_cal] -> code, half, quarter, eighth -> [tune_dac] -> vtune (replica cell)
   vtune -> [tune_hold] -> filter's vtune (four cells): VSS until cal_done, then vtune through about 1 Mohm and 3 pF
   iref -> [bias_gen] -> filter biases; replica and comparator biases gated by pd_rep
```

## Results

The figures below come from the last CI run, of 2026-12-27 on a clean clone (`bash .ci/run`, whose
`make signoff` runs `signoff run` on signoff/dowtune.toml, signoff/gm_cell.toml and
signoff/cmfb_dda.toml), at the five corners of the sign-off: tt, ss (1.7 V, 0 C), ff (1.9 V,
70 C), ss_hot (1.7 V, 70 C) and ff_cold (1.9 V, 0 C). gm_cell and cmfb_dda are simulated as Magic
extracts them from their layouts in every bench; the other cells are simulated from their
schematics (xschem netlists of the leaf cells, hand-written SPICE above them, the calibration logic
in Icarus through d_cosim). Only the model row's own figure comes from the model. Only SIGNOFF PASS
is signed off: gm_cell and cmfb_dda ended SIGNOFF PASS, and dowtune SIGNOFF OPEN, with every
failing item in signoff/pending. A row without a figure at a corner is not run there by the lock.

| Row | Limit | tt | ss | ff | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| function_tt: cutoff error after calibration, worse range | at most 5% | 0.79% | | | | | met |
| function: the same at every corner | at most 5% | 0.79% | 1.91% | 1.61% | 1.65% | 1.69% | met |
| cutoff_25k, 10 mismatch samples | within ±5% | -1.15 to +2.33% | -2.72 to +1.56% | -1.87 to +0.88% | | | met |
| cutoff_100k, 10 mismatch samples | within ±5% | -1.75 to +1.10% | -3.81 to -1.06% | -1.23 to +2.89% | | | met |
| span_low: code 0 over nominal, worse of 0 and 70 C | at most 0.65 | 0.37 | 0.29 | 0.48 | | | met |
| span_high: code 63 over nominal, worse of 0 and 70 C | at least 1.5 | 2.02 | 1.71 | 2.26 | | | met |
| thd at 200 mVpp, 5 kHz, 25 kHz range | at most -45 dB | -66.3 dB | -62.5 dB | -48.4 dB | -68.1 dB | -64.7 dB | met |
| noise, 100 Hz to 100 kHz, worse range (.noise at the working point) | at most 150 uV | 202 uV | 213 uV | 198 uV | 232 uV | 183 uV | unmet |
| supply current while filtering, worse range | at most 60 uA | 51.9 uA | | | | | met |
| pm_local: local loop, worse of its differential and common mode, codes 0 and 63, both ranges (one cell on bias_gen and tune_dac) | at least 45 deg | 54.5 deg | 53.8 deg | 54.3 deg | 53.6 deg | 54.7 deg | met |
| pm_cmfb: every CMFB loop, codes 0 and 63, both ranges (whole circuit) | at least 45 deg | 71.1 deg | 73.7 deg | 69.2 deg | 70.8 deg | 70.6 deg | met |
| startup: common modes within 10 mV of vcm and staying, through cal_done | at most 100 us | 48.9 us | 55.8 us | 43.5 us | | | met |
| startup's check: whole circuit's calibration trials against those without the filter core | at most 100 uV | 2.7 uV | 2.7 uV | 4.3 uV | | | met |
| comparator_offset (this project's row), sigma of 10 samples | at most 0.5 mV | 0.37 mV | | | | | met |
| load_tolerance (this project's row), 0.2 and 0.3 pF a side | at most 0.3% | 0.20% | 0.18% | 0.23% | 0.18% | 0.23% | met |
| gm_cell configuration: local_loop.pm_deg, both modes, the drawn cell alone | at least 45 deg | 52.8 deg | 53.8 deg | 52.4 deg | 52.9 deg | 52.7 deg | met, extracted |
| cmfb_dda configuration: cm_loop.pm_deg, on the drawn cells alone | at least 45 deg | 68.4 deg | 70.3 deg | 67.1 deg | 68.2 deg | 68.1 deg | met, extracted |
| model: the model's calibrated cutoff against the transistors', worse range | at most 3% | 0.85% | 0.29% | 0.83% | | | met (model) |
| logic_bench: failed checks of the logic's testbench (Icarus) | 0 | 0 | | | | | met |
| logic_reset: outputs unknown after reset (Icarus) | 0 | 0 | | | | | met |
| flow_violations: routing DRC and antenna violations, stock OpenROAD flow | 0 | 0 | | | | | met |
| flow_setup: worst setup slack, slow corner, 5% derate | at least 0 ns | 997.7 ns | | | | | met |
| flow_hold: worst hold slack, fast corner, 5% derate | at least 0 ns | 0.243 ns | | | | | met |

The stretch rows give THD within -55 dB at every corner but ff, and noise within 100 uV at none.
Besides the rows, calib prints the lift (the cutoff over the one that a single cell's Gm predicts)
and the shape of each range: the 25 kHz range has Q 0.703 to 0.710, the 100 kHz range 0.692 to
0.724, with lifts of 0.984 to 0.998 and 0.977 to 1.016. The local loop's differential mode crosses
below 40 times f0 (note "gm_cell: local loop f_L below 40 times f0"), and the biquad's lead
resistors cancel the excess phase that goes with R1 times C. What is left follows the loop's gm
over temperature, so the 100 kHz range calibrates highest at the hot crossings and lowest at the
cold ones (+2.21% at ss, 1.9 V, 70 C and -2.04% at tt, 1.9 V, 0 C without mismatch, `make
crossings`; note "The 100 kHz cutoff after calibration followed the local loop's lag"). With ten
mismatch draws at each of the twelve crossings beside tt, ss and ff (outside CI, seeds 1 to 10) the
100 kHz range ends within -4.21 to +3.53% and the 25 kHz range within -2.81 to +3.10% (`make
crossing-draws` holds tt, 1.9 V, 70 C to both rows; note "The 100 kHz range above +5% with mismatch
at the hot crossings"). The local loop's margin is the worse of its two modes,
with both sides of the cell opened at once; inside the whole circuit the common mode of each
filter cell has 50.3 deg or more at the five corners (`make cell-modes`; note "gm_cell: the local
loop's common mode at 36 to 47 degrees"). The block benches of the two drawn cells hold only those
cells, biased by bench currents into diodes of bias_gen's sizes, with vtune at the X level and at
the supply, beyond codes 0 and 63 (benches/local_loop.py, benches/cm_loop.py,
benches/block_bias.spice). gm_cell (27,101 um2, doc/gm_cell_layout.png) and cmfb_dda (6209 um2,
doc/cmfb_dda_layout.png) pass DRC in Magic's rules and the kit's KLayout deck and match their
schematics in LVS. The three planted faults of dowtune and the layout fault of cmfb_dda were
caught.

## Set-up and test

On a fresh machine of this kind, from the project's root:

```
bash .ci/run calibrate   # installs what it uses, builds, calibrates at tt, prints the stored settings and both cutoffs
bash .ci/run             # installs what it uses, then runs the test command, make ci
```

The first takes about two minutes and prints, for each range, the stored code, the half-step and
quarter-step bits and the calibrated cutoff in Hz (the calib bench at tt, no mismatch). The second is CI: schematics,
netlists, layout, RTL checks, pytest, then `signoff run` on every configuration.

The project needs the sign-off command `signoff`, which is installed on this machine kind, besides
ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys and OpenROAD-flow-scripts (FLOW_HOME, with OpenROAD on PATH). `make signoff` runs
`signoff run` on each configuration in signoff/ (dowtune, gm_cell and cmfb_dda), and each run ends
with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending with its reason, which CI prints first.

The last run of `bash .ci/run` on a fresh clone with an empty HOME and a copy of shared/ beside it
(8 cores, 2026-12-27, the commit "Supply bench: windows after the eight-trial calibration, and a
stop where cal_done rises late") took 2330 s of wall time, 39 minutes, with 13,157 s of user and
283 s of system time, 13,440 core-seconds in all (bash's `time` around the whole run). That is over
the 30-minute aim and over the 12,000 core-seconds that a 2-core machine can give within CI's 120
minutes. It ended with exit status 0: dowtune SIGNOFF OPEN (only the noise row fails, and it is
pending), gm_cell and cmfb_dda SIGNOFF PASS, and the three planted faults of dowtune and the layout
fault of cmfb_dda caught. The seconds of one run of each bench in it (folder times, up to eight runs
at once):

| bench | runs | seconds a run | seconds in all |
|---|---|---|---|
| calib | 35 | 148 | 5186 |
| dynamic | 5 | 296 | 1478 |
| startup | 3 | 439 | 1317 |
| model | 3 | 355 | 1065 |
| stability | 5 | 185 | 925 |
| comparator | 10 | 73 | 733 |
| supply | 1 | 321 | 321 |
| load | 5 | 45 | 224 |
| span | 6 | 30 | 180 |
| flow | 1 | 102 | 102 |

The planted faults' reruns took 688 s more. The eighth trials add 40 us to every calibration
transient, about a tenth of it. The run before, on the commit before the supply deck's fix, took
2367 s and 14,264 core-seconds on the same machine the same night, and failed the supply row
(65.6 uA, its windows still inside the eighth trials).

## Blocks

| block | form | file |
|---|---|---|
| gm_cell, cmfb_dda | xschem circuit diagrams, drawn by hand, with the reason for each size beside its device | xschem/ |
| tune_dac, tune_hold, ref_ladder, rep_switch, strongarm, bias_gen | xschem schematics and symbols, typed out by xschem/gen/schgen.py from the cell lists beside it (`make schematics` checks that they match) | xschem/ |
| gm_cell and cmfb_dda layouts | Magic scripts of the kit's device generators and explicit wires | layout/ |
| biquad, replica, dowtune | hand-written SPICE | spice/ |
| dowtune_cal (search, stored settings, trial sequence) | SystemVerilog, run in ngspice through d_cosim and sky130_fd_sc_hd buffers | rtl/ |
| benches of the rows | ngspice decks and Python commands | benches/, signoff/*.toml |
| model of errors and noise (filter, replica's search, noise, mismatch draws) | Python, fed by block simulations at the corner (dowtune/blocks.py) | model/, benches/model.py |
| the logic's testbench, reset test and behavioural replica | SystemVerilog in Icarus | benches/rtl/, benches/logic.py |
| the logic through the stock OpenROAD flow on sky130_fd_sc_hd | one script, its constraints and the reading of its reports | flow/ |
| block benches | ngspice decks, run by hand or by make targets | benches/blocks/ |
| measurements (cutoff, THD, noise, loop margin, settling, response shape, worst of ranges) | Python with pytest tests | dowtune/, tests/ |
| planted faults | patches that the sign-off applies to a copy | tests/faults/ |

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| inp, inn | in | signal around vcm |
| outp, outn | out | filtered signal around vcm, 0.2 to 0.3 pF per side |
| vcm | in | 0.6 V, gates only |
| iref | in | 1 uA bias current |
| refp, refn | in | calibration reference, vcm ± 0.125 V |
| clk | in | 250 kHz calibration clock, may stop once cal_done is high; the calibrated cutoff follows the clock period one for one, so the ±5% figures hold for exactly 250 kHz, and every 1% of clock error adds 1% to the cutoff's error |
| rst_n | in | power-up reset; calibration starts 20 periods after its release, and cal_done rises 414 us after it; pulse again to recalibrate |
| range | in | low for 25 kHz, high for 100 kHz, may change with clk stopped |
| cal_done | out | high once both settings are stored |

The output load was narrowed from 0 to 0.5 pF a side to 0.2 to 0.3 pF a side. Across the wider
range the cutoff moved by ±1.1% at tt on this circuit and by up to ±1.3% at ff on the first
circuit (load bench, schematic), while the
error budget's quantization, systematic and random lines already add up to 4.9% (design review,
finding D1), so the budget could not carry it. Across 0.2 to 0.3 pF it moves by ±0.2%, inside the
budget's 0.3% load line, which the row load_tolerance holds.

## Longer runs

These make targets run outside CI, and their last results are recorded in the design review
(doc/design_review.rst) and in doc/notes/.

| target | what it runs |
|---|---|
| make crossings | span, load, stability, startup and calib at ss_hot and ff_cold (where CI runs no start-up), ss and ff at the other supply and both temperatures, tt at both supplies and temperatures, and tt with poly resistance and MIM capacitance at opposite extremes (benches/crossings.toml) |
| make crossing-draws | calib with ten mismatch draws at tt, 1.9 V and 70 C, where CI draws none, held by `signoff run` to the cutoff rows of both ranges (benches/crossing_draws.toml); it fails where a row does |
| make transients | after the transistors' calibration, the 5 kHz tone in the 100 kHz range and a range change in both directions at the stored settings, and a 5 fC common-mode charge step a side on node 1 and on the outputs at code 32 in each range, at the five corners (benches/transients.py) |
| make cell-modes | the common mode of each filter cell's local loops inside the whole circuit, codes 0 and 63, both ranges, at the five corners (benches/cell_modes.py) |
| make replica-run | one calibration trial of the replica at tt against Gm*a*V_REF*2T/C_R, codes 16 and 40, both ranges |
| make comparator-mismatch | the comparator's offset over 10 mismatch seeds at tt |
| make layout-png | doc/gm_cell_layout.png and doc/cmfb_dda_layout.png from the built layouts |
| make schematic-png | doc/gm_cell_schematic.png and doc/cmfb_dda_schematic.png (xschem under xvfb-run, Debian's xvfb) |
| make datasheet-plots | the datasheet's plots from the last sign-off run (doc/plots.py, matplotlib) |
| make logic | the calibration logic's testbench and reset test in Icarus |
| make flow | the calibration logic through the stock OpenROAD flow (also a CI bench) |
| make model-mismatch | the model's calibrated cutoff over 10,000 mismatch draws at tt, ss and ff (note "Calibrated cutoff over 10,000 mismatch draws of the model") |

## Documents

The datasheet is doc/datasheet.md. The design review of the plan and of the first circuit, with
the run that covers each case, is doc/design_review.rst. Each design failure met so far has a short note in doc/notes/, and
layout/README.md describes how the layout scripts are arranged.
