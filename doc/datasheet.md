# Dowtune: calibrated Gm-C low-pass filter, 25 kHz or 100 kHz

Dowtune is a second-order, fully differential Gm-C low-pass filter, Butterworth (Q = 0.707, 0.71
to 0.76 over the corners in the 100 kHz range). It is meant for the ECG and bioimpedance front end
of a wearable patch chip, on SKY130 at 1.7 to 1.9 V and 0 to 70 C. The range pin selects a -3 dB
cutoff of 25 kHz or 100 kHz. After power-up a replica of the transconductor is compared against a
capacitor and a reference by a successive-approximation search, which stores one setting for each
range. The cutoff then lands within ±5% of nominal at tt, ss and ff with mismatch and at every
crossing of 0 to 70 C and 1.7 to 1.9 V without it. The stored setting holds the cutoff within ±5%
only near the temperature and supply at which the calibration ran. The cutoff at a held setting
follows temperature and supply, and a setting calibrated at one end of 0 to 70 C fails the ±5% at
the other, so rst_n must be pulsed again to recalibrate once the temperature or the supply has
moved.

Every figure below names its run and says where it comes from: the extracted layout (gm_cell and
cmfb_dda are simulated as Magic extracts them in every bench), the schematic (the other cells, with
the calibration logic in Icarus through ngspice's d_cosim), or the model. The CI run is `bash
.ci/run` on a clean clone of 2026-12-26 (the commit "Biquad lead at 180 ns: the 100 kHz mismatch
draws at ss and ff back within 5%"), whose `signoff run signoff/dowtune.toml` gave these figures;
the plots are drawn from the same run by `make datasheet-plots`.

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
   clk, rst_n, range, cmp -> [dowtune_cal] -> code, half, quarter, eighth -> [tune_dac] -> vtune (replica)
   vtune -> [tune_hold] -> filter's vtune (four cells), VSS until cal_done
   iref -> [bias_gen] -> filter biases; replica and comparator biases gated by pd_rep
```

Each transconductor (gm_cell) is a PMOS pair held at constant current by a local loop, so the
input appears across a poly resistor R1, and a triode NMOS divider at the tuning voltage sets the
share of that current that reaches the output mirror. Each node has one common-mode feedback
amplifier (cmfb_dda) with a fast and a slow trim. The floating capacitors of each node sit behind
a poly lead resistor a side (19.8 kohm on node 1, 9.6 kohm on node 2 at tt), whose zero of about
230 ns cancels the cells' excess phase. That phase would otherwise lift the 100 kHz cutoff and Q by
an amount that moves over the corners. The lead follows the excess phase over process but not the
part that follows temperature, which the 100 kHz range keeps (see Accuracy after calibration).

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
| cal_done | out | high once both settings are stored, 414 us after rst_n's release |

rst_n is not synchronised inside the IP: release it away from a rising edge of clk (the benches
release it half a period before one).

## Operation

After rst_n is released the logic waits 20 clock periods for the biases to settle. It then runs
eight five-period trials for the 25 kHz range (six DAC bits, then a half step and a quarter step),
a gap of four periods, and eight for the 100 kHz range. In each trial the replica integrates a tap of the
reference onto C_R over two chopped windows, and the comparator decides whether its Gm is above
the target. The filter's triode gates are held at VSS during the search. At cal_done the replica
and comparator power down, an eighth-step unit turns on, so the cutoff sits in the middle of the
stored quarter step, and the filter follows the setting of the range pin.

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
| cutoff error after calibration, worse range | at most 5% | 1.63% | 1.99% | 0.78% | 3.35% | 2.28% | extracted gm_cell and cmfb_dda, schematic others |
| cutoff, 25 kHz range, 10 samples | within ±5% | -3.47 to +1.81% | -3.55 to +1.74% | -3.05 to +2.65% | | | as above |
| cutoff, 100 kHz range, 10 samples | within ±5% | -2.22 to +1.01% | -3.31 to +0.30% | -2.12 to +3.85% | | | as above |
| code 0 over nominal cutoff, worse of 0 and 70 C | at most 0.65 | 0.37 | 0.29 | 0.49 | | | as above |
| code 63 over nominal cutoff, worse of 0 and 70 C | at least 1.5 | 2.06 | 1.75 | 2.30 | | | as above |
| THD, 200 mVpp differential at 5 kHz, 25 kHz range | at most -45 dB | -66.3 dB | -62.4 dB | -48.4 dB | -68.2 dB | -64.9 dB | as above |
| output noise, 100 Hz to 100 kHz, worse range (.noise estimate) | at most 150 uV | 204 uV | 214 uV | 199 uV | 235 uV | 185 uV | as above; **not met** |
| supply current while filtering, worse range | at most 60 uA | 52.4 uA | | | | | as above |
| local loop phase margin, worse of both modes, codes 0 and 63, both ranges | at least 45 deg | 54.5 deg | 53.8 deg | 54.3 deg | 53.6 deg | 54.7 deg | as above, one cell on bias_gen and tune_dac |
| CMFB loop phase margin, every loop | at least 45 deg | 71.1 deg | 73.8 deg | 69.3 deg | 70.8 deg | 70.6 deg | as above |
| start-up, common modes within 10 mV of vcm | at most 100 us | 48.6 us | 55.5 us | 43.2 us | | | as above |
| model against transistors, calibrated cutoff, worse range | at most 3% | 0.28% | 0.31% | 0.86% | | | model from block simulations, against the transistors' calibration |
| logic testbench failures | 0 | 0 | | | | | RTL in Icarus |
| logic outputs unknown after reset | 0 | 0 | | | | | RTL in Icarus |
| OpenROAD flow: routing DRC and antenna violations | 0 | 0 | | | | | sky130_fd_sc_hd, stock OpenROAD flow, routed |
| worst setup slack, slow corner, 5% derate | at least 0 ns | 997.7 ns (ss, 100 C, 1.60 V) | | | | | as above, 4 us clock |
| worst hold slack, fast corner, 5% derate | at least 0 ns | 0.125 ns (ff, -40 C, 1.95 V) | | | | | as above |

The project's own rows: the comparator's input offset is 0.37 mV sigma over 10 samples at tt
(at most 0.5 mV; 2.5 mV moves the cutoff by 1%), and a load of 0.2 or 0.3 pF a side moves the
cutoff by at most 0.20%, 0.17%, 0.23%, 0.19% and 0.24% at the five corners against 0.25 pF (at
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
| 25 kHz | 24.50 kHz (-2.0%) | 22.69 kHz (-9.2%) | 23.92 kHz (-4.3%) | 18.78 kHz (-24.9%) | 31.04 kHz (+24.2%) |
| 100 kHz | 100.9 kHz (+0.9%) | 91.6 kHz (-8.4%) | 99.8 kHz (-0.2%) | 75.6 kHz (-24.4%) | 131.2 kHz (+31.1%) |

Code 0 gives at most 0.49 times nominal and code 63 at least 1.75 times, in both ranges at 0 and
70 C at tt, ss and ff (span bench, CI run), so the search always has a code on either side of the
target.

The model (block simulations at each corner, `make model-mismatch`) puts the cutoff at code 32 with
the half step off at 0.962, 0.891 and 0.945 of nominal in the 25 kHz range and 0.986, 0.896 and
0.983 in the 100 kHz range at tt, ss and ff, so an untrimmed filter would be off by up to 10.9% at
the mid code at those three corners, and by -25% to +31% at ss_hot and ff_cold (load bench above).
Mismatch adds little to that: f0 follows the square root of G12 times G21, so the model's cell
terms (0.80% and 0.53% sigma of one cell's Gm) spread the untrimmed cutoff by about 0.6% and 0.4%
sigma (computed from those terms, not drawn).

## Accuracy after calibration

The transistors' calibrated cutoff over the CI run's 30 mismatch samples (10 at each of tt, ss and
ff) and the model's distribution over 30,000 draws (`make model-mismatch`, on the same design and
ladder taps):

![calibrated cutoff distribution](cutoff_distribution.png)

| corner | range | model mean | model sigma | model draws outside ±5% | transistors, 10 samples |
|---|---|---|---|---|---|
| tt | 25 kHz | +0.29% | 1.66% | 0.40% | -3.47 to +1.81% |
| tt | 100 kHz | -0.63% | 1.30% | 0.01% | -2.22 to +1.01% |
| ss | 25 kHz | -0.02% | 1.67% | 0.34% | -3.55 to +1.74% |
| ss | 100 kHz | -1.62% | 1.13% | 0.09% | -3.31 to +0.30% |
| ff | 25 kHz | -0.62% | 1.70% | 0.39% | -3.05 to +2.65% |
| ff | 100 kHz | +1.04% | 1.22% | 0.05% | -2.12 to +3.85% |

The model draws 10,000 samples a corner (seed 1) of the four cells' Gm, tune_dac's units, the
ladder's tap ratio, the MIM units and the comparator's offset. Its cell term comes from the kit's
mismatch coefficients at the operating point before the input pair's L=1.5 halves and I4 of 1 uA
(loop units at 0.375 uA, now 0.31 uA), not from a mismatch run. The lead resistors are not drawn:
their mismatch moves the zero, a second-order term of the cutoff.

Without mismatch the calibrated cutoff is within -1.90 to +1.93% in the 25 kHz range and within
-3.42 to +3.36% in the 100 kHz range at the five corners of the sign-off and at the eight other
corners of `make crossings` (ss and ff at the other supply and both temperatures, tt at both
supplies and temperatures, tt with the passives at opposite extremes). The 100 kHz range is highest
at ss and 70 C and lowest at ff, 1.7 V and 0 C: the lead resistors cancel most of the part of the
cells' excess phase that follows R1 times C, while 2.5 to 4.2% of that range's cutoff still follows
the loop's gm over 0 to 70 C (note "The 100 kHz cutoff after calibration followed the local loop's
lag"). Ten mismatch draws at ss_hot and at ff_cold, outside CI (signoff sim calib, seeds 1 to 10),
end within +0.39 to +3.47% and -3.90 to -1.00% in the 100 kHz range and within -1.33 to +3.33% and
-4.24 to +1.25% in the 25 kHz range.

## Noise

The noise is an estimate from .noise at the stored setting (ngspice has no periodic noise
analysis). Each noise run checks its operating point against .op and its gain against .ac within
1%. The figure is 204, 214, 199, 235 and 185 uV over 100 Hz to 100 kHz in the worse range at tt,
ss, ff, ss_hot and ff_cold, against the specification's 150 uV, and is not met: the channel noise
and the flicker noise of the mirror output units and of the CMFB trim sinks leave about 160 uV
however large the other devices are. The largest single terms in the 100 kHz range are G12's
common gates MN8 and MN9 at all five corners, 29 to 54 uV each (the dynamic bench's five largest
contributors). The figures are 2 to 6 uV below those of the design before the lead resistors
(208 to 241 uV in its CI run), with the resistors' own thermal noise in the .noise.

![output noise](noise.png)

The model, built from each cell's and each CMFB amplifier's noise current and the filter's
transfer from its node, and the thermal noise of the lead resistors, gives 204.2, 215.3 and
200.3 uV (100 kHz range) and 185.7, 185.3 and 188.9 uV (25 kHz range) at tt, ss and ff (model bench
of the CI run, at the model's settings, which equal the transistors' there). The dynamic bench's
.noise gives 203.5, 214.3 and 199.3 uV and 182.2, 180.7 and 188.6 uV, so the model reads 0.3 to
4.6 uV high.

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

The output noise and the local loop's bandwidth of 40 times f0 are not met. Each stands with its
reason in the project's list of open items, which CI prints.
