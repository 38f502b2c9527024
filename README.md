# Dowtune

Dowtune is a calibrated second-order Gm-C low-pass filter for the ECG and bioimpedance front end of
a wearable patch chip, on SKY130 at 1.7 to 1.9 V and 0 to 70 C. Its -3 dB cutoff is 25 kHz or
100 kHz by the range pin, and a power-up calibration sets it within ±5% of nominal. The filter is a
fully differential two-integrator loop (Butterworth, Q = 0.707) of four resistively degenerated
PMOS transconductors held at constant current by a local loop, tuned by a triode NMOS divider. A
replica of the transconductor integrates a reference onto a capacitor of the filter's unit for two
clock periods, a StrongARM comparator reads the sign, and a successive-approximation search stores
one 6-bit code for each range.

```
      inp,inn                                                                   outp,outn
   ------+--------------------------------------------------------------------+------->
         |      node 1 (6 pF)                          node 2 (12 pF)         |
       [Gin]--->o------+------------[G12]--------------o----------------------+
                |    [Gq]                              |
                +<------------------[G21]--------------+   (inverted)
             [CMFB1]                                [CMFB2]

   refp,refn -> [ref_ladder] -> [rep_switch] -> [gm_cell + CMFB + C_R] -> [strongarm] -> cmp
   clk, rst_n, range, cmp -> [dowtune_cal] -> code, half -> [tune_dac] -> vtune (all five cells)
   iref -> [bias_gen] -> filter biases; replica biases gated by pd_rep
```

## Results

Every figure below is simulated on the schematic (xschem netlists of the leaf cells, hand-written
SPICE above them, the calibration logic in Icarus through d_cosim); nothing is extracted from a
layout yet, and no figure comes from the model, which is not built yet. Each comes from
`signoff sim signoff/dowtune.toml BENCH --corner C` (with `--samples 10` for the mismatch rows),
run bench by bench on 2026-12-24 and 25 with the circuits as committed here; `make ci` repeats them
all (the ss column of pm_local and pm_cmfb comes from that CI run). Only SIGNOFF PASS is signed off, and this design is not: the rows marked unmet stand in
signoff/pending with their reasons.

| Row | Limit | tt | ss (1.7 V, 0 C) | ff (1.9 V, 70 C) | Status |
|---|---|---|---|---|---|
| function_tt: cutoff error after calibration, worse range | at most 5% | 1.42% | | | met |
| function: the same at every corner | at most 5% | 1.42% | 43.3% | 0.81% | unmet |
| cutoff_25k, 10 mismatch samples | within ±5% | -2.44 to +4.59% | -38.3 to +19.6%, one sample with no -3 dB point | no figure: ngspice stops in the supply ramp | unmet |
| cutoff_100k, 10 mismatch samples | within ±5% | -3.79 to +4.61% | -17.0 to +16.1%, one sample with no -3 dB point | no figure: ngspice stops in the supply ramp | unmet |
| span_low: code 0 over nominal, 0 and 70 C | at most 0.65 | 0.538 | 0.434 | 0.735 | unmet |
| span_high: code 63 over nominal, 0 and 70 C | at least 1.5 | 2.73 | 2.41 | 3.00 | met |
| thd at 200 mVpp, 5 kHz, 25 kHz range | at most -45 dB | -66.8 dB | -35.7 dB | -48.1 dB | unmet (and not yet on extracted cells) |
| noise, 100 Hz to 100 kHz, worse range (.noise) | at most 150 uV | 16.3 uV | 14.6 uV | 48.3 uV | met |
| supply current while filtering | at most 60 uA | 37.8 uA | | | met |
| pm_local: local loop, codes 0 and 63 | at least 45 deg | 84.2 deg | 79.1 deg | no figure: the bench stops on a CMFB loop | unmet |
| pm_cmfb: every CMFB loop | at least 45 deg | -29.6 deg | -28.2 deg | no figure | unmet |
| startup: common modes within 10 mV | at most 100 us | 170 us | no settling | no figure: ngspice stops | unmet |
| comparator_offset (this project's row), sigma of 10 samples | at most 0.5 mV | 1.39 mV | | | unmet |
| model, logic_bench, logic_reset, flow_violations, flow_setup, flow_hold | | | | | not built yet |

The stretch rows give: THD -66.8 dB at tt against -55 dB (missed at ss and ff), noise within
100 uV at every corner.

## Set-up and test

On a fresh machine of this kind, from the project's root:

```
bash .ci/run     # installs the Debian and Python packages it uses, then runs the test command
make ci          # the test command: netlists, RTL checks, pytest, then signoff run
```

The project needs the sign-off command `signoff`, which is installed on this machine kind, besides
ngspice, xschem, Icarus Verilog, Verilator and Yosys. `signoff run signoff/dowtune.toml` ends with
one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending with its reason, which CI prints. The last run of `bash .ci/run` on a fresh clone with an
empty HOME (8 cores, 2026-12-25, commit "Results table of the bench runs in the README") ended
SIGNOFF OPEN after 2431 s of wall time, about 40 minutes against the aim of 30; its longest single
bench run was dynamic at ss, 1041 s (read from the times of that run's command files).

## Blocks

| block | form | file |
|---|---|---|
| gm_cell, cmfb_dda, tune_dac, ref_ladder, rep_switch, strongarm, bias_gen | xschem schematics and symbols, typed out by xschem/gen/schgen.py from the cell lists beside it | xschem/ |
| biquad, replica, dowtune | hand-written SPICE | spice/ |
| dowtune_cal (search, stored codes, trial sequence) | SystemVerilog, run in ngspice through d_cosim and sky130_fd_sc_hd buffers | rtl/ |
| benches of the rows | ngspice decks and Python commands | benches/, signoff/dowtune.toml |
| block benches | ngspice decks, run by hand or by make targets | benches/blocks/ |
| measurements (cutoff, THD, noise, loop margin, worst of ranges) | Python with pytest tests | dowtune/, tests/ |

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| inp, inn | in | signal around vcm |
| outp, outn | out | filtered signal around vcm, 0 to 0.5 pF per side |
| vcm | in | 0.6 V, gates only |
| iref | in | 1 uA bias current |
| refp, refn | in | calibration reference, vcm ± 0.125 V |
| clk | in | 250 kHz calibration clock, may stop once cal_done is high |
| rst_n | in | power-up reset; calibration starts 12 periods after its release |
| range | in | low for 25 kHz, high for 100 kHz, may change with clk stopped |
| cal_done | out | high once both codes are stored |

## Longer runs

These make targets run outside CI, and their last results are recorded in the design review
(doc/design_review.rst) and in doc/notes/.

| target | what it runs |
|---|---|
| make replica-run | one calibration trial of the replica at tt against Gm*a*V_REF*2T/C_R, codes 16 and 40, both ranges |
| make comparator-mismatch | StrongARM offset over 10 mismatch seeds at tt |

## Documents

The design review of the plan, with the run that covers each case, is doc/design_review.rst. Each
design failure met so far has a short note in doc/notes/.
