# Dowtune: calibrated Gm-C low-pass filter, 25 kHz or 100 kHz

Dowtune is a second-order, fully differential Gm-C low-pass filter, Butterworth (Q = 0.707, 0.69
to 0.72 over the corners in the 100 kHz range). It is meant for the ECG and bioimpedance front end
of a wearable patch chip, on SKY130 at 1.7 to 1.9 V and 0 to 70 C. The range pin selects a -3 dB
cutoff of 25 kHz or 100 kHz. After power-up a replica of the transconductor is compared against a
capacitor and a reference by a successive-approximation search, which stores one setting for each
range. The cutoff then lands within ±5% of nominal at tt, ss, ff and the twelve other crossings of
0 to 70 C, 1.7 to 1.9 V and the passives' extremes, in ten mismatch draws at each. The stored setting holds the cutoff within ±5%
only near the temperature and supply at which the calibration ran. The cutoff at a held setting
follows temperature and supply, and a setting calibrated at one end of 0 to 70 C fails the ±5% at
the other, so rst_n must be pulsed again to recalibrate once the temperature or the supply has
moved.

Every figure below names its run and says where it comes from: the extracted layout (gm_cell and
cmfb_dda are simulated as Magic extracts them in every bench), the schematic (the other cells, with
the calibration logic in Icarus through ngspice's d_cosim), or the model. The CI run is `bash
.ci/run` on a clean clone of 2026-12-27 (the commit "Supply bench: windows after the eight-trial
calibration, and a stop where cal_done rises late"), whose `signoff run signoff/dowtune.toml` gave these figures;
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
| cutoff error after calibration, worse range | at most 5% | 0.79% | 1.91% | 1.61% | 1.65% | 1.69% | extracted gm_cell and cmfb_dda, schematic others |
| cutoff, 25 kHz range, 10 samples | within ±5% | -1.15 to +2.33% | -2.72 to +1.56% | -1.87 to +0.88% | | | as above |
| cutoff, 100 kHz range, 10 samples | within ±5% | -1.75 to +1.10% | -3.81 to -1.06% | -1.23 to +2.89% | | | as above |
| code 0 over nominal cutoff, worse of 0 and 70 C | at most 0.65 | 0.37 | 0.29 | 0.48 | | | as above |
| code 63 over nominal cutoff, worse of 0 and 70 C | at least 1.5 | 2.02 | 1.71 | 2.26 | | | as above |
| THD, 200 mVpp differential at 5 kHz, 25 kHz range | at most -45 dB | -66.3 dB | -62.5 dB | -48.4 dB | -68.1 dB | -64.7 dB | as above |
| output noise, 100 Hz to 100 kHz, worse range (.noise estimate) | at most 150 uV | 202 uV | 213 uV | 198 uV | 232 uV | 183 uV | as above; **not met** |
| supply current while filtering, worse range | at most 60 uA | 51.9 uA | | | | | as above |
| local loop phase margin, worse of both modes, codes 0 and 63, both ranges | at least 45 deg | 54.5 deg | 53.8 deg | 54.3 deg | 53.6 deg | 54.7 deg | as above, one cell on bias_gen and tune_dac |
| CMFB loop phase margin, every loop | at least 45 deg | 71.1 deg | 73.7 deg | 69.2 deg | 70.8 deg | 70.6 deg | as above |
| start-up, common modes within 10 mV of vcm | at most 100 us | 48.9 us | 55.8 us | 43.5 us | | | as above |
| model against transistors, calibrated cutoff, worse range | at most 3% | 0.85% | 0.29% | 0.83% | | | model from block simulations, against the transistors' calibration |
| logic testbench failures | 0 | 0 | | | | | RTL in Icarus |
| logic outputs unknown after reset | 0 | 0 | | | | | RTL in Icarus |
| OpenROAD flow: routing DRC and antenna violations | 0 | 0 | | | | | sky130_fd_sc_hd, stock OpenROAD flow, routed |
| worst setup slack, slow corner, 5% derate | at least 0 ns | 997.7 ns (ss, 100 C, 1.60 V) | | | | | as above, 4 us clock |
| worst hold slack, fast corner, 5% derate | at least 0 ns | 0.243 ns (ff, -40 C, 1.95 V) | | | | | as above |

The project's own rows: the comparator's input offset is 0.37 mV sigma over 10 samples at tt
(at most 0.5 mV; 2.5 mV moves the cutoff by 1%), and a load of 0.2 or 0.3 pF a side moves the
cutoff by at most 0.20%, 0.18%, 0.23%, 0.18% and 0.23% at the five corners against 0.25 pF (at
most 0.3%). The stretch rows give THD within -55 dB at every corner but ff, and noise within
100 uV at none. Inside the whole circuit the common mode of each filter cell's local loop has
50.3 deg or more at the five corners (`make cell-modes`).

![frequency response](response.png)

The response of both ranges at the stored settings, tt, ss and ff (calib's .ac runs of the CI
run, `python3 doc/plots.py`).

## Untrimmed spread

Without calibration, at a mid code (32 with the half step and the eighth step on, the load bench's
0.25 pF run of the CI run), the cutoff is:

| range | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 25 kHz | 23.95 kHz (-4.2%) | 22.16 kHz (-11.4%) | 23.42 kHz (-6.3%) | 18.36 kHz (-26.6%) | 30.32 kHz (+21.3%) |
| 100 kHz | 95.89 kHz (-4.1%) | 86.79 kHz (-13.2%) | 95.53 kHz (-4.5%) | 71.91 kHz (-28.1%) | 124.68 kHz (+24.7%) |

Code 0 gives at most 0.48 times nominal and code 63 at least 1.71 times, in both ranges at 0 and
70 C at tt, ss and ff (span bench, CI run), so the search always has a code on either side of the
target.

The model (block simulations at each corner, `make model-mismatch`) puts the cutoff at code 32 with
the half and quarter steps off at 0.940, 0.870 and 0.926 of nominal in the 25 kHz range and 0.937,
0.849 and 0.942 in the 100 kHz range at tt, ss and ff, so an untrimmed filter would be off by up to
15.1% at the mid code at those three corners, and by -28% to +25% at ss_hot and ff_cold (load bench above).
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
| tt | 25 kHz | +0.50% | 1.65% | 0.43% | -1.15 to +2.33% |
| tt | 100 kHz | -0.30% | 1.11% | 0.00% | -1.75 to +1.10% |
| ss | 25 kHz | -0.06% | 1.63% | 0.25% | -2.72 to +1.56% |
| ss | 100 kHz | -2.00% | 1.09% | 0.25% | -3.81 to -1.06% |
| ff | 25 kHz | -0.20% | 1.62% | 0.19% | -1.87 to +0.88% |
| ff | 100 kHz | +2.09% | 1.12% | 0.37% | -1.23 to +2.89% |

The model draws 10,000 samples a corner (seed 1) of the four cells' Gm, tune_dac's units (the
eighth-step cell among them), the ladder's tap ratio, the MIM units and the comparator's offset. Its
cell term comes from the kit's mismatch coefficients at the operating point before the input
pair's L=1.5 halves and I4 of 1 uA (loop units at 0.375 uA, now 0.31 uA), not from a mismatch run.
The lead resistors are not drawn: their mismatch moves the zero, a second-order term of the
cutoff. The model's draws outside ±5% lie in the tails of its cell term, which the transistors'
draws have not reached.

Ten mismatch draws at each of the twelve other crossings of the box (ss_hot and ff_cold among them,
outside CI: `signoff sim` calib and `make crossing-draws`, seeds 1 to 10) end within -4.21 to
+3.53% in the 100 kHz range and within -2.81 to +3.10% in the 25 kHz range (note "The 100 kHz range
above +5% with mismatch at the hot crossings"):

| corner | 25 kHz | 100 kHz |
|---|---|---|
| ss, 1.7 V, 70 C (ss_hot) | -0.23 to +3.10% | +0.87 to +2.72% |
| ff, 1.9 V, 0 C (ff_cold) | -2.79 to +1.32% | -3.23 to -0.55% |
| tt, 1.9 V, 70 C | -0.50 to +2.95% | +0.08 to +2.90% |
| tt, 1.9 V, 0 C | -2.38 to +1.20% | -4.21 to -1.13% |
| ss, 1.9 V, 0 C | -2.18 to +0.89% | -3.93 to -1.63% |
| ss, 1.9 V, 70 C | -0.08 to +2.80% | +0.20 to +3.53% |
| every other crossing | -2.81 to +2.95% | -3.57 to +2.68% |

Without mismatch the calibrated cutoff is within -0.55 to +1.69% in the 25 kHz range and within
-2.04 to +2.21% in the 100 kHz range at the five corners of the sign-off and at the eight other
crossings. The 100 kHz range is highest at the hot corners and lowest at the cold ones: the lead
resistors cancel the part of the cells' excess phase that follows R1 times C, while 2.9 to 4.2% of
that range's cutoff still follows the loop's gm over 0 to 70 C (note "The 100 kHz cutoff after
calibration followed the local loop's lag"). The search's quarter step (0.86 to 1.23% of the
cutoff at 100 kHz) keeps the three terms within ±5%.

## Noise

The noise is an estimate from .noise at the stored setting (ngspice has no periodic noise
analysis). Each noise run checks its operating point against .op and its gain against .ac within
1%. The figure is 202, 213, 198, 232 and 183 uV over 100 Hz to 100 kHz in the worse range at tt,
ss, ff, ss_hot and ff_cold, against the specification's 150 uV, and is not met: the channel noise
and the flicker noise of the mirror output units and of the CMFB trim sinks leave about 160 uV
however large the other devices are. The largest single terms in the 100 kHz range are G12's
common gates MN8 and MN9 at all five corners, 30 to 54 uV each (the dynamic bench's five largest
contributors). The lead resistors' own thermal noise is in the .noise.

![output noise](noise.png)

The model, built from each cell's and each CMFB amplifier's noise current and the filter's
transfer from its node, and the thermal noise of the lead resistors, gives 203.1, 214.1 and
199.0 uV (100 kHz range) and 184.1, 183.8 and 187.3 uV (25 kHz range) at tt, ss and ff (model bench
of the CI run, at the model's own settings, which equal the transistors' in the 100 kHz range and
lie a quarter step lower in the 25 kHz range at tt and ff). The dynamic bench's .noise gives 202.4,
213.2 and 198.1 uV and 180.6, 179.5 and 186.7 uV, so the model reads 0.6 to 4.4 uV high.

## Current

51.9 uA from VDD at tt while filtering in the 100 kHz range and 44.5 uA in the 25 kHz range,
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
