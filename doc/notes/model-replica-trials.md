# Model: the replica's trial voltages low by 2.6 mV

The model (package model/, bench benches/model.py) repeats the logic's trials from block
simulations at the corner and stores its own setting, which should be the transistors' setting.
At the time of this note the search had seven trials, and one half step at ff was more than the
model row allows. The search now has eight, and a quarter step is about 1% of the cutoff.

## First cut

The first cut computed each trial from the replica's equation with the node read by .ac: the cell's
Gm at the trial setting (the Gm table), the tap ratio a of the ladder, the whole integrating node
in a window (C_R and the cell's output side, 1.571 pF and 6.106 pF at tt), its conductance
(5.7 and 6.5 nS, which lifts V_o by about 3.7 mV in the 25 kHz range), and the output side's
share of C_R's charge at each window's opening, taken as C_out over the whole node (53 fF, 3.4%).
The model row was met at every corner (signoff sim ... model, one corner a run, schematic), but
the stored settings differed by one half step in four of the six searches:

| corner | model row | 25 kHz, model / transistors | 100 kHz, model / transistors |
|---|---|---|---|
| tt | 1.50% | 34, 0 / 34, 0 | 31, 0 / 30, 1 |
| ss | 1.49% | 36, 1 / 36, 0 | 33, 0 / 33, 0 |
| ff | 2.46% | 34, 0 / 33, 1 | 30, 1 / 30, 0 |

At tt every model trial voltage sat 2.2 to 2.7 mV below the transistors' (the bench prints both),
the same in both ranges although C_R differs four times, so the missing term was a share of V_REF
rather than a charge.

## Cause

Two terms, found with a transient of the replica block against the whole calibration's waveform
at tt (25 kHz range, setting 68):

- Each window's opening takes 3.59% of C_R's voltage, not the 3.37% that the small-signal C_out
  gives: the junctions of the output side and the switches are larger at the step's levels than at
  vcm. Over two windows this is about 0.7 mV.
- The block decks fed iref from an ideal 1 uA source, while the testbench of the IP feeds it
  through 100 Mohm from the supply, 11 nA more. The cell's Gm at a code moves with it, and the
  first window integrated 0.4% less in the block than in the whole circuit.

## Fix

The shares now come from a transient of the replica block (blocks.replica_windows): C_R preset to
-V_REF, both windows opened with the taps at vcm, its controls from 1 ns sources through the
logic's buffers, and the share read at each opening. Every block deck feeds iref as the testbench
does. At tt the model's trial voltages then agree with the transistors' within 0.3 mV, except the
second trial of each range (1.2 mV in the 25 kHz range), where tune_dac is still settling from the
16-code step of the first trial, which the model leaves out.

With the fix, the same runs (signoff sim signoff/dowtune.toml model, one corner a run, samples 0,
schematic apart from the extracted gm_cell and cmfb_dda) store the transistors' setting in every
search, and the model row reads:

| corner | stored settings, 25 kHz / 100 kHz | cutoff error, model | cutoff error, transistors | model row |
|---|---|---|---|---|
| tt | 34, 0 / 30, 1 | +0.69% / +0.39% | +0.46% / +0.27% | 0.23% |
| ss | 36, 0 / 33, 0 | +0.42% / +3.65% | +0.09% / +3.37% | 0.33% |
| ff | 33, 1 / 30, 0 | -1.27% / -0.24% | -2.29% / -1.34% | 1.10% |

The closest decision is at ff, 25 kHz range, fifth trial: +2.3 mV in the model against +0.7 mV in
the transistors, the same sign. The model's trials at ff read 0.6 to 3 mV high in the 25 kHz range.
