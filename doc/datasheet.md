# Dowtune: calibrated Gm-C low-pass filter, 25 kHz or 100 kHz

Dowtune is a second-order, fully differential Gm-C low-pass filter (Butterworth, Q = 0.707) for
the ECG and bioimpedance front end of a wearable patch chip, on SKY130 at 1.7 to 1.9 V and 0 to
70 C. The range pin selects a -3 dB cutoff of 25 kHz or 100 kHz. After power-up a replica of the
transconductor is compared against a capacitor and a reference by a successive-approximation
search, which stores one setting for each range. The cutoff then lands within ±5% of nominal at
tt, ss and ff with mismatch; the 100 kHz range misses at ss and 70 C (Open items).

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
| clk | in | 250 kHz calibration clock; may stop once cal_done is high |
| rst_n | in | power-up reset; calibration starts 20 clock periods after its release |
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

## Performance

Rows of the specification, from the CI run. ss is 1.7 V and 0 C, ff 1.9 V and 70 C, tt 1.8 V and
27 C. "10 samples" means ten mismatch draws (fixed seeds) at that corner.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| cutoff error after calibration, worse range | at most 5% | 0.46% | 3.37% | 2.29% | extracted gm_cell and cmfb_dda, schematic others |
| cutoff, 25 kHz range, 10 samples | within ±5% | -2.42 to +1.45% | -1.74 to +1.67% | -3.98 to +0.68% | as above |
| cutoff, 100 kHz range, 10 samples | within ±5% | -0.87 to +2.47% | +0.75 to +4.00% | -3.84 to +1.24% | as above |
| code 0 over nominal cutoff, worse of 0 and 70 C | at most 0.65 | 0.39 | 0.31 | 0.52 | as above |
| code 63 over nominal cutoff, worse of 0 and 70 C | at least 1.5 | 2.06 | 1.73 | 2.35 | as above |
| THD, 200 mVpp differential at 5 kHz, 25 kHz range | at most -45 dB | -67.2 dB | -61.8 dB | -49.3 dB | as above |
| output noise, 100 Hz to 100 kHz, worse range (.noise estimate) | at most 150 uV | 221 uV | 233 uV | 218 uV | as above; **not met** |
| supply current while filtering, worse range | at most 60 uA | 55.0 uA | | | as above |
| local loop phase margin, codes 0 and 63, both ranges | at least 45 deg | 62.0 deg | 60.2 deg | 64.7 deg | as above; **not met**: these figures are of the p side opened alone, and opened at both sides the common mode fails |
| CMFB loop phase margin, every loop | at least 45 deg | 71.1 deg | 73.8 deg | 69.3 deg | as above |
| start-up, common modes within 10 mV of vcm | at most 100 us | 47.4 us | 54.2 us | 42.5 us | as above |
| model against transistors, calibrated cutoff, worse range | at most 3% | 0.23% | 0.33% | 1.10% | model from block simulations, against the transistors' calibration |
| logic testbench failures | 0 | 0 | | | RTL in Icarus |
| logic outputs unknown after reset | 0 | 0 | | | RTL in Icarus |
| OpenROAD flow: routing DRC and antenna violations | 0 | 0 | | | sky130_fd_sc_hd, stock OpenROAD flow, routed |
| worst setup slack, slow corner, 5% derate | at least 0 ns | 997.7 ns (ss, 100 C, 1.60 V) | | | as above, 4 us clock |
| worst hold slack, fast corner, 5% derate | at least 0 ns | 0.125 ns (ff, -40 C, 1.95 V) | | | as above |

The project's own rows: the comparator's input offset is 0.37 mV sigma over 10 samples at tt
(at most 0.5 mV; 2.5 mV moves the cutoff by 1%), and a load of 0.2 or 0.3 pF a side moves the
cutoff by at most 0.22%, 0.19% and 0.25% at tt, ss and ff against 0.25 pF (at most 0.3%). The
stretch rows give THD within -55 dB at tt and ss only, and noise within 100 uV at no corner.

![frequency response](response.png)

The response of both ranges at the stored settings, tt, ss and ff (calib's .ac runs of the CI
run, `python3 doc/plots.py`).

## Untrimmed spread

Without calibration, at a mid code (32 with the half step on, the load bench's 0.25 pF run of the
CI run), the cutoff is:

| range | tt | ss | ff |
|---|---|---|---|
| 25 kHz | 23.67 kHz (-5.3%) | 21.77 kHz (-12.9%) | 23.59 kHz (-5.6%) |
| 100 kHz | 111.0 kHz (+11.0%) | 101.1 kHz (+1.1%) | 110.8 kHz (+10.8%) |

Code 0 gives at most 0.52 times nominal and code 63 at least 1.73 times, in both ranges at 0 and
70 C at the three corners (span bench, CI run) and at the crossings of the specification's ranges
(`make crossings`), so the search always has a code on either side of the target.

The model (block simulations at each corner, `make model-mismatch`) puts the cutoff at code 32
with the half step off at 0.928, 0.855 and 0.933 of nominal in the 25 kHz range and 1.082, 0.985
and 1.092 in the 100 kHz range at tt, ss and ff, so an untrimmed filter would be off by up to
14.5% at the mid code. Mismatch adds little to that: f0 follows the square root of G12 times G21,
so the model's cell terms (0.80% and 0.53% sigma of one cell's Gm) spread the untrimmed cutoff by
about 0.6% and 0.4% sigma (computed from those terms, not drawn).

## Accuracy after calibration

The transistors' calibrated cutoff over the CI run's 30 mismatch samples (10 at each corner) and
the model's distribution over 30,000 draws (`make model-mismatch`):

![calibrated cutoff distribution](cutoff_distribution.png)

| corner | range | model mean | model sigma | model draws outside ±5% | transistors, 10 samples |
|---|---|---|---|---|---|
| tt | 25 kHz | +0.22% | 1.67% | 0.42% | -2.42 to +1.45% |
| tt | 100 kHz | +1.06% | 1.27% | 0.06% | -0.87 to +2.47% |
| ss | 25 kHz | +0.52% | 1.67% | 0.41% | -1.74 to +1.67% |
| ss | 100 kHz | +2.93% | 1.28% | 4.96% | +0.75 to +4.00% |
| ff | 25 kHz | -1.56% | 1.67% | 2.06% | -3.98 to +0.68% |
| ff | 100 kHz | +0.14% | 1.20% | 0.00% | -3.84 to +1.24% |

The model draws 10,000 samples a corner (seed 1) of the four cells' Gm, tune_dac's units, the
ladder's tap ratio, the MIM units and the comparator's offset. Its cell term comes from the kit's
mismatch coefficients at the simulated operating point, not from a mismatch run, and is probably
pessimistic: 30 ss samples of the transistors give 1.21% and 1.11%.

Outside CI, 30 ss samples (`signoff sim ... calib --corner ss --samples 30`) gave a mean of +0.41%
and a sigma of 1.21% in the 25 kHz range, and +2.53% and 1.11% in the 100 kHz range, with one
sample at +5.02%. The 100 kHz range sits high because the cell's local loop crosses below 40 times
f0. At the crossing of ss and 70 C (`make crossings`) that range ends at +6.12%, outside the
limit; it is listed as open.

## Noise

The noise is an estimate from .noise at the stored setting (ngspice has no periodic noise
analysis). Each noise run checks its operating point against .op and its gain against .ac within
1%. The figure is 221, 233 and 218 uV over 100 Hz to 100 kHz in the worse range at tt, ss and ff,
against the specification's 150 uV, and is not met: the channel noise and the flicker noise of the
mirror output units and of the CMFB trim sinks leave about 160 uV however large the other devices
are.

![output noise](noise.png)

The model, built from each cell's and each CMFB amplifier's noise current and the filter's
transfer from its node, gives 221.7, 233.9 and 218.9 uV at tt, ss and ff against the transistors'
220.9, 232.5 and 218.1 uV (model bench).

## Current

55.0 uA from VDD at tt while filtering, replica and comparator powered down (worse range, supply
bench of the CI run, a transient after calibration).

## Extracted cells and schematics

| cell | form in the benches | checks |
|---|---|---|
| gm_cell | extracted from its Magic layout, 27,101 um2 | DRC and LVS clean; local loop 61.3 to 65.5 deg on the extracted cell alone with the p side opened alone, and 35.7 to 46.8 deg in the common mode with both sides opened (`signoff sim signoff/gm_cell.toml local_loop` at the five corners), so not met |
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
