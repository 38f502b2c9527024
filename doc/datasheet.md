# Dowtune: calibrated Gm-C low-pass filter, 25 kHz or 100 kHz

Dowtune is a second-order, fully differential Gm-C low-pass filter, Butterworth (Q = 0.707) in the
25 kHz range; the 100 kHz range has a higher Q (near 0.8, and 0.91 at ss, 1.7 V, 70 C). It is meant
for the ECG and bioimpedance front end of a wearable patch chip, on SKY130 at 1.7 to 1.9 V and 0 to
70 C. The range pin selects a -3 dB cutoff of 25 kHz or 100 kHz. After power-up a replica of the
transconductor is compared against a capacitor and a reference by a successive-approximation
search, which stores one setting for each range. The cutoff then lands within ±5% of nominal at
tt, ss and ff with mismatch and at ff, 1.9 V, 0 C; the 100 kHz range misses at ss and 70 C (Open
items). The stored setting holds the cutoff within ±5% only near the temperature and supply at
which the calibration ran. The cutoff at a held setting follows temperature and supply, and a
setting calibrated at one end of 0 to 70 C fails the ±5% at the other, so rst_n must be pulsed
again to recalibrate once the temperature or the supply has moved.

Every figure below names its run and says where it comes from: the extracted layout (gm_cell and
cmfb_dda are simulated as Magic extracts them in every bench), the schematic (the other cells, with
the calibration logic in Icarus through ngspice's d_cosim), or the model. The CI run is `bash
.ci/run` on a clean clone of 2026-12-25 (the commit "Design review R8: the model's codes against
the transistors'"), whose `signoff run signoff/dowtune.toml` gave these figures; the plots are
drawn from the same run by `make datasheet-plots`.

## Block diagram

```
      inp,inn                                                                   outp,outn
   ------+--------------------------------------------------------------------+------->
         |      node 1 (6 pF)                          node 2 (12 pF)         |
       [Gin]--->o------+------------[G12]--------------o----------------------+
                |    [Gq]                              |
                +<------------------[G21]--------------+   (inverted)
             [CMFB1]                                [CMFB2]

   refp,refn -> [ref_ladder] -> [rep_switch] -> [gm_cell + CMFB + C_R] -> [strongarm] -> cmp
   clk, rst_n, range, cmp -> [dowtune_cal] -> code, half, quarter -> [tune_dac] -> vtune (replica)
   vtune -> [tune_hold] -> filter's vtune (four cells), VSS until cal_done
   iref -> [bias_gen] -> filter biases; replica and comparator biases gated by pd_rep
```

Each transconductor (gm_cell) is a PMOS pair held at constant current by a local loop, so the
input appears across a poly resistor R1, and a triode NMOS divider at the tuning voltage sets the
share of that current that reaches the output mirror. Each node has one common-mode feedback
amplifier (cmfb_dda) with a fast and a slow trim.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| inp, inn | in | signal around vcm, ±100 mV differential |
| outp, outn | out | filtered signal around vcm, load 0.2 to 0.3 pF per side |
| vcm | in | 0.6 V, gates only |
| iref | in | 1 uA bias current |
| refp, refn | in | calibration reference, vcm ± 0.125 V |
| clk | in | 250 kHz calibration clock; may stop once cal_done is high; the calibrated cutoff follows the clock period one for one, so the ±5% figures hold for exactly 250 kHz, and every 1% of clock error adds 1% to the cutoff's error |
| rst_n | in | power-up reset; calibration starts 20 clock periods after its release; pulse again to recalibrate |
| range | in | low for 25 kHz, high for 100 kHz; may change with clk stopped |
| cal_done | out | high once both settings are stored, 374 us after rst_n's release |

rst_n is not synchronised inside the IP: release it away from a rising edge of clk (the benches
release it half a period before one).

## Operation

After rst_n is released the logic waits 20 clock periods for the biases to settle. It then runs
seven five-period trials for the 25 kHz range (six DAC bits, then a half step), a gap of four
periods, and seven for the 100 kHz range. In each trial the replica integrates a tap of the
reference onto C_R over two chopped windows, and the comparator decides whether its Gm is above
the target. The filter's triode gates are held at VSS during the search. At cal_done the replica
and comparator power down, a quarter-step unit turns on, so the cutoff sits in the middle of the
stored half step, and the filter follows the setting of the range pin.

The stored setting holds the cutoff within ±5% only near the temperature and supply at which the
calibration ran. The cutoff at a held setting follows temperature and supply, and a setting
calibrated at one end of 0 to 70 C fails the ±5% at the other, so rst_n must be pulsed again to
recalibrate once the temperature or the supply has moved.

## Performance

Rows of the specification, from the CI run, at the five corners of the sign-off: tt (1.8 V,
27 C), ss (1.7 V, 0 C), ff (1.9 V, 70 C), ss_hot (1.7 V, 70 C) and ff_cold (1.9 V, 0 C). "10
samples" means ten mismatch draws (fixed seeds) at that corner. A blank is a corner where the
sign-off does not run the row; span runs 0 and 70 C at each process corner.

| row | limit | tt | ss | ff | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|
| cutoff error after calibration, worse range | at most 5% | 0.37% | 1.13% | 2.44% | 6.79%, **not met** | 4.01% | extracted gm_cell and cmfb_dda, schematic others |
| cutoff, 25 kHz range, 10 samples | within ±5% | -1.66 to +2.92% | -3.21 to +2.57% | -3.94 to +1.93% | | | as above |
| cutoff, 100 kHz range, 10 samples | within ±5% | -3.12 to +2.07% | -0.80 to +2.79% | -4.27 to -0.17% | | | as above |
| code 0 over nominal cutoff, worse of 0 and 70 C | at most 0.65 | 0.38 | 0.30 | 0.51 | | | as above |
| code 63 over nominal cutoff, worse of 0 and 70 C | at least 1.5 | 2.22 | 1.90 | 2.45 | | | as above |
| THD, 200 mVpp differential at 5 kHz, 25 kHz range | at most -45 dB | -65.6 dB | -61.8 dB | -48.6 dB | -69.7 dB | -64.7 dB | as above |
| output noise, 100 Hz to 100 kHz, worse range (.noise estimate) | at most 150 uV | 208 uV | 218 uV | 203 uV | 241 uV | 187 uV | as above; **not met** |
| supply current while filtering, worse range | at most 60 uA | 52.4 uA | | | | | as above |
| local loop phase margin, worse of both modes, codes 0 and 63, both ranges | at least 45 deg | 54.5 deg | 53.8 deg | 54.3 deg | 53.6 deg | 54.7 deg | as above, one cell on bias_gen and tune_dac |
| CMFB loop phase margin, every loop | at least 45 deg | 71.1 deg | 73.8 deg | 69.3 deg | 70.8 deg | 70.6 deg | as above |
| start-up, common modes within 10 mV of vcm | at most 100 us | 48.6 us | 55.5 us | 43.2 us | | | as above |
| model against transistors, calibrated cutoff, worse range | at most 3% | 0.29% | 0.32% | 1.03% | | | model from block simulations, against the transistors' calibration |
| logic testbench failures | 0 | 0 | | | | | RTL in Icarus |
| logic outputs unknown after reset | 0 | 0 | | | | | RTL in Icarus |
| OpenROAD flow: routing DRC and antenna violations | 0 | 0 | | | | | sky130_fd_sc_hd, stock OpenROAD flow, routed |
| worst setup slack, slow corner, 5% derate | at least 0 ns | 997.7 ns (ss, 100 C, 1.60 V) | | | | | as above, 4 us clock |
| worst hold slack, fast corner, 5% derate | at least 0 ns | 0.125 ns (ff, -40 C, 1.95 V) | | | | | as above |

The project's own rows: the comparator's input offset is 0.37 mV sigma over 10 samples at tt
(at most 0.5 mV; 2.5 mV moves the cutoff by 1%), and a load of 0.2 or 0.3 pF a side moves the
cutoff by at most 0.22%, 0.19%, 0.24%, 0.20% and 0.23% at the five corners against 0.25 pF (at
most 0.3%). The stretch rows give THD within -55 dB at every corner but ff, and noise within
100 uV at none. Inside the whole circuit the common mode of each filter cell's local loop has
50.4 deg or more at the five corners (`make cell-modes`).

![frequency response](response.png)

The response of both ranges at the stored settings, tt, ss and ff (calib's .ac runs of the CI
run, `python3 doc/plots.py`).

## Untrimmed spread

Without calibration, at a mid code (32 with the half step on, the load bench's 0.25 pF run of the
CI run), the cutoff is:

| range | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 25 kHz | 25.49 kHz (+2.0%) | 23.75 kHz (-5.0%) | 24.63 kHz (-1.5%) | 19.51 kHz (-22.0%) | 32.22 kHz (+28.9%) |
| 100 kHz | 117.7 kHz (+17.7%) | 109.3 kHz (+9.3%) | 112.5 kHz (+12.5%) | 88.1 kHz (-11.9%) | 151.5 kHz (+51.5%) |

Code 0 gives at most 0.51 times nominal and code 63 at least 1.90 times, in both ranges at 0 and
70 C at tt, ss and ff (span bench, CI run), so the search always has a code on either side of the
target.

The model (block simulations at each corner, `make model-mismatch`) puts the cutoff at code 32
with the half step off at 1.000, 0.931 and 0.973 of nominal in the 25 kHz range and 1.146, 1.065
and 1.107 in the 100 kHz range at tt, ss and ff, so an untrimmed filter would be off by up to
14.6% at the mid code at those three corners, and by -22% to +52% at ss_hot and ff_cold (load
bench above). Mismatch adds little to that: f0 follows the square root of G12 times G21, so the
model's cell terms (0.80% and 0.53% sigma of one cell's Gm) spread the untrimmed cutoff by about
0.6% and 0.4% sigma (computed from those terms, not drawn).

## Accuracy after calibration

The transistors' calibrated cutoff over the CI run's 30 mismatch samples (10 at each of tt, ss and
ff) and the model's distribution over 30,000 draws (`make model-mismatch`, on the same design and
ladder taps):

![calibrated cutoff distribution](cutoff_distribution.png)

| corner | range | model mean | model sigma | model draws outside ±5% | transistors, 10 samples |
|---|---|---|---|---|---|
| tt | 25 kHz | +0.38% | 1.70% | 0.45% | -1.66 to +2.92% |
| tt | 100 kHz | +0.24% | 1.21% | 0.01% | -3.12 to +2.07% |
| ss | 25 kHz | +1.07% | 1.70% | 1.28% | -3.21 to +2.57% |
| ss | 100 kHz | +1.57% | 1.34% | 0.52% | -0.80 to +2.79% |
| ff | 25 kHz | -1.32% | 1.69% | 1.33% | -3.94 to +1.93% |
| ff | 100 kHz | -1.44% | 1.16% | 0.15% | -4.27 to -0.17% |

The model draws 10,000 samples a corner (seed 1) of the four cells' Gm, tune_dac's units, the
ladder's tap ratio, the MIM units and the comparator's offset. Its cell term comes from the kit's
mismatch coefficients at the operating point before the input pair's L=1.5 halves and I4 of 1 uA
(loop units at 0.375 uA, now 0.31 uA), not from a mismatch run.

Without mismatch the calibrated cutoff is within -1.58 to +2.10% in the 25 kHz range at all five
corners, and within -4.01 to +0.72% in the 100 kHz range except at ss and 70 C. There the 100 kHz
range calibrates to +6.79% at 1.7 V (CI run) and +5.84% at 1.9 V (calib outside CI), outside the
limit, because its lift follows the local loop's excess phase, which grows with temperature. Its
last trial at 1.7 V decided 1.3 mV from the threshold, about 3.5 sigma of the comparator's offset,
and a calibration there can store the next half step, which puts it higher still (+9.25% in the same
run). The miss is listed as open.

## Noise

The noise is an estimate from .noise at the stored setting (ngspice has no periodic noise
analysis). Each noise run checks its operating point against .op and its gain against .ac within
1%. The figure is 208, 218, 203, 241 and 187 uV over 100 Hz to 100 kHz in the worse range at tt,
ss, ff, ss_hot and ff_cold, against the specification's 150 uV, and is not met: the channel noise
and the flicker noise of the mirror output units and of the CMFB trim sinks leave about 160 uV
however large the other devices are. The largest single terms in the 100 kHz range are G12's
common gates MN8 and MN9 at tt, ss and ss_hot and its I4 sink units at ff and ff_cold, 26 to
53 uV each (the dynamic bench's five largest contributors).

![output noise](noise.png)

The model, built from each cell's and each CMFB amplifier's noise current and the filter's
transfer from its node, gives 208.5, 219.5 and 204.4 uV (100 kHz range) and 188.6, 187.6 and
191.9 uV (25 kHz range) at tt, ss and ff (model bench of the CI run, at the model's settings,
which equal the transistors' there). The dynamic bench's .noise gives 207.8, 218.2 and 203.4 uV and
184.8, 182.9 and 191.7 uV, so the model reads 0.1 to 4.8 uV high.

## Current

52.4 uA from VDD at tt while filtering in the 100 kHz range and 44.9 uA in the 25 kHz range,
replica and comparator powered down (supply bench of the CI run, a transient after calibration).

## Extracted cells and schematics

| cell | form in the benches | checks |
|---|---|---|
| gm_cell | extracted from its Magic layout, 27,101 um2 | DRC and LVS clean; local loop 52.4 to 53.8 deg, the worse of its two modes, on the extracted cell alone |
| cmfb_dda | extracted from its Magic layout, 6209 um2 | DRC and LVS clean; CMFB loop 67.1 to 70.3 deg on the extracted cells alone |
| tune_dac, ref_ladder, rep_switch, strongarm, bias_gen, tune_hold | xschem schematics with junction areas | simulated in every bench |
| dowtune_cal | SystemVerilog, Icarus through d_cosim in the benches | testbench, reset test, OpenROAD flow |

![gm_cell schematic](gm_cell_schematic.png)

![cmfb_dda schematic](cmfb_dda_schematic.png)

![gm_cell layout](gm_cell_layout.png)

![cmfb_dda layout](cmfb_dda_layout.png)

## Open items

The output noise, the local loop's bandwidth of 40 times f0, and the 100 kHz cutoff at ss and
70 C are not met. Each stands with its reason in the project's list of open items, which CI
prints.
