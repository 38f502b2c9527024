# Calibrated cutoff over 10,000 mismatch draws of the model

`make model-mismatch` runs the model alone at tt, ss and ff (benches/model_blocks.py through
`signoff sim`, samples 0) and draws 10,000 mismatch samples (seed 1) around each corner: the four
cells' Gm (the replica and G12, G21, Gq), tune_dac's current units, the ladder's tap ratio, the MIM
units of C_R and C2d, and the comparator's offset. It writes every draw, a summary and a histogram
to build/model_mismatch. All figures below come from the model, not from transistors.

| corner | range | cutoff at code 32 over nominal (untrimmed) | mean | sigma | lowest | highest | outside ±5% |
|---|---|---|---|---|---|---|---|
| tt | 25 kHz | 0.928 | +0.22% | 1.67% | -6.89% | +6.44% | 0.42% |
| tt | 100 kHz | 1.082 | +1.06% | 1.27% | -3.39% | +5.48% | 0.06% |
| ss | 25 kHz | 0.855 | +0.52% | 1.67% | -5.62% | +7.11% | 0.41% |
| ss | 100 kHz | 0.985 | +2.93% | 1.28% | -1.21% | +6.95% | 4.96% |
| ff | 25 kHz | 0.933 | -1.56% | 1.67% | -8.05% | +5.09% | 2.06% |
| ff | 100 kHz | 1.092 | +0.14% | 1.20% | -3.69% | +4.71% | 0.00% |

The sigmas drawn, with their sources:

| term | sigma | source |
|---|---|---|
| one cell's Gm | 0.80% (25 kHz), 0.53% (100 kHz) | note "gm_cell: local loop f_L below 40 times f0", mismatch table, from the kit's coefficients at the simulated operating point (not a mismatch run) |
| one DAC current unit | 1.55% | note "Calibration resolution", the kit's 5.86 mV*um at the simulated gm/Id of 15.0 |
| ladder tap ratio | 0.057% | note "Calibration resolution", error budget lines |
| one MIM unit | 0.024% | the kit's 0.47 %*um over 19.22 um |
| comparator offset | 0.37 mV | the CI run's comparator_offset row, 10 samples at tt |

The draws put about 5% of ss samples outside the limit in the 100 kHz range, where the local
loop's excess phase leaves the nominal 2.9% high, and 2% of ff samples in the 25 kHz range, where
the nominal sits 1.6% low. The cutoff rows of CI count 10 samples and are met; this spread is what
the model predicts for a larger population. The cell's Gm sigma is an estimate from the kit's
coefficients; calib's 30 ss samples (note "Calibrated cutoff with mismatch: the replica against
the filter") gave a sigma of 1.21% and 1.11%, below the model's 1.67% and 1.28%, so the model's
cell term is probably pessimistic.

Away from the stored setting the model scales the cutoff by the Gm table, with the eighth step on,
rather than solving the loop at every setting.
