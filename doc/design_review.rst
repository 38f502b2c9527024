Design review
=============

The plan of Dowtune was read, before design work, by readers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second reading of
the plan against the specification followed. Each case below is a fault of the plan as it stood,
with the fix that the design now carries and the run that covers it. Figures quoted as shown so
far come from the schematic runs named in the last column; every other figure is the readers'
hand calculation.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and what it showed so far
   * - R1
     - At ff the calibrated F is about 1.6 and one code step is 3.4% of the cutoff. Six sign
       decisions return the code below the crossing, so the error runs to -3.4%.
     - high
     - The search tries the half-step unit as a seventh decision and the quarter-step unit as an
       eighth, and an eighth-step unit is on while filtering, so the stored setting lies within
       an eighth of a step of the crossing (D1, C10).
     - calib prints the stored code and half bit with the cutoff one half step below and above.
       In the CI run at tt the 25 kHz setting (code 33, half step on) gives -0.14%, between -2.40%
       and +1.73%, and the 100 kHz setting (code 30, half step on) +0.71%, between -2.09% and
       +3.04%.
   * - R2
     - The output mirror on the loop's high-impedance PMOS drain puts about 3 pF there, so the
       local loop's unity-gain frequency f_L falls to 0.3 MHz and the cutoff moves up by 11%
       (25 kHz) and 38% (100 kHz).
     - high
     - Planned: the copy taken at a low-impedance node, mirrors at gm/Id of 5 or less, f_L of 40
       times f0 or more, and the nominal excess phase compensated for each range by the ladder
       taps. Not built: the copy units still take their gates from the loop's PMOS drain (see
       C2 below), and only the compensation by the taps is in place.
     - stability prints f_L beside each phase margin. On the redesigned cell (signoff sim
       stability, one corner a run, schematic) f_L is 1.76 to 2.10 MHz at code 0 and 0.85 to
       0.93 MHz at code 63, so the 100 kHz range sees 9 to 21 times f0. Open and listed
       (local_loop_40f0).
   * - R3
     - The cutoff error is dG12 + dG21 - dGq - dGreplica, so its sigma is twice one cell's. With
       20 um2 devices the 3 sigma error reaches 4.4 to 5.8%.
     - medium
     - One cell's Gm sigma is budgeted at 0.35% or less from k, I8, MN10 and R1.
     - cutoff_25k and cutoff_100k run 10 mismatch samples at each corner. In the draws after
       the filter became the last instance, ss sample 9 ended at +8.21% (25 kHz) and +8.91%
       (100 kHz): the gm_cell tail fingers sat at the edge of saturation at ss, 1.7 V and 0 C,
       and their output conductance, which adds to 1/R1, differed between the replica and the
       filter (note "gm_cell: tail fingers at the edge of saturation at 1.7 V"). With W=4
       fingers, calib with 10 samples (signoff sim, both drawn cells extracted) ends within
       -2.42% and +1.45% (25 kHz) and -0.87% and +2.47% (100 kHz) at tt, -1.74% and +1.67% and
       +0.75% and +4.00% at ss, -3.98% and +0.68% and -3.84% and +1.24% at ff. Over 30 ss
       samples the sigma is 1.21% (25 kHz) and 1.11% (100 kHz); the 100 kHz range's mean of
       +2.53% (the local loop's lift, C2) puts one of the 30 at +5.02%. One cell's sigma is
       still above 0.35% because the mirror units were not enlarged (C2). Two tt samples taken
       apart show the search landing on target and the replica against the filter's cells
       making the rest (note "Calibrated cutoff with mismatch: the replica against the filter").
   * - R4
     - 0.5 pF a side of output load adds 0.25 pF to C2d and lowers the cutoff by 2%, which the
       replica cannot see.
     - medium
     - Node 2 totals 12 pF with a 0.25 pF a side load, so 0 to 0.5 pF moves the cutoff by 1%.
       C_R is drawn net of the replica's parasitics.
     - Every bench loads each output with 0.25 pF (the fixture's cload). The load bench found
       ±1.1% over 0 to 0.5 pF at tt, so the port is narrowed to 0.2 to 0.3 pF a side (S2).
   * - R5
     - Swapping the choppers in mid-period loses about two loop time constants, so the
       calibration runs fast by 1/(pi f_L T).
     - medium
     - Two whole-period windows with the outputs parked between them, the input applied a
       period ahead, and the window set by the output switches alone.
     - calib prints the replica's integrated voltage before each strobe (vo25k_N_mv). calib at tt prints the six trial voltages of each range. make replica-run at tt gives the
       integrated voltage within +1.06% (code 16) and -0.34% (code 40) of Gm*a*V_REF*2T/C_R in
       the 25 kHz range and +0.32% and -0.06% in the 100 kHz range (schematic).
   * - R6
     - All five cells shared rng, so calibration switched the filter to 100 kHz for half of it,
       and the calibration ran past the 100 us start-up limit.
     - medium
     - The replica's range (rep_rng) comes from the logic and the filter's from the range pin.
       The PMOS loads switch with the mirror.
     - startup runs with the logic acting. At tt the common modes settle 170 us after the ramp's end against 100 us; the row startup is
       unmet and listed as pending (note "Start-up: node 1's common mode settles after 170 us
       against 100 us").
   * - R7
     - In the 100 kHz range the tails, MN4, MN8 and the triode give a noise factor of 8 to 11,
       so thermal noise alone is about 106 uV.
     - medium
     - The noise factor is budgeted for each range with every term, the tails are degenerated
       and I4 is kept small. Flicker noise was not budgeted, and it decides the figure (C6).
     - dynamic prints the noise of each range and its five largest contributors. At the working
       point the noise was 365 uV (25 kHz) and 402 uV (100 kHz) at tt, led by MN8 and MN9 of every
       cell at 105 to 121 uV each, and is 195 and 220 uV with the larger MN8 and I4 sinks (C6).
       The W=4 tail fingers, taken for headroom at 1.7 V, put the worse range at 221, 233 and
       218 uV at tt, ss and ff in the CI run of 2026-12-25; after C8 it is 208, 218, 203, 241 and
       187 uV at the five corners. Open and listed.
   * - R8
     - The model and the transistors each pick a code, and near a code boundary they pick
       neighbours 3.4% apart at ff, above the 3% model limit.
     - medium
     - The model reproduces the search trial by trial from the replica's Gm table, C_R with its
       parasitics and leak, and each window's charge share (from a short transient of the replica
       block), and prints its code, half bit and trial voltages beside the transistors'.
     - The model bench at tt, ss and ff (signoff sim, gm_cell and cmfb_dda extracted) stores the
       same code and half bit as the transistors in all six searches, and the model row reads
       0.23%, 0.33% and 1.10%. Its first cut stored a neighbouring half step in four of the six,
       because the window's charge share had been taken from a small-signal capacitance (note
       "Model: the replica's trial voltages low by 2.6 mV"). The planted fault c2d_unit_left_out
       (one C2d unit out of the filter) moves the model row to 5.4 to 6.5%.
   * - R9
     - At ff and 0 C the cutoff moves up by 35 to 39%, so code 0 gives 0.638 to 0.650 of nominal
       against the 0.65 limit.
     - low
     - R1 is 20% larger (F near 2.6 at the typical code), code 0 lies 119 mV below MN10's
       threshold, MIM units are 10 um or larger, and the span is quoted at 0 and 70 C.
     - span runs at 0 and 70 C at every corner. In the sign-off run code 0 gives 0.30 to 0.51 of
       nominal (0.51 at ff, 0 C) and code 63 gives 1.75 (ss, 70 C) to 3.21; span_low and
       span_high are met.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and what it showed so far
   * - S1
     - The supply ramps and rst_n is released at the ramp's end. With no warm-up, the first
       trial fixes the top bit while the replica's bias is still rising, Gm reads low and bit 5
       is kept, so the cutoff ends about 30% high with cal_done asserted.
     - high
     - The replica stays powered in reset (pd_rep is low until both settings are stored) and the
       logic waits 12 clock periods after release before the first trial.
     - calib and startup release rst_n at the end of a 10 us supply ramp and calib checks both
       settings. With 12 periods of warm-up the replica's voltage before every strobe at tt lies
       within 0.04 mV of a run with 32 periods, and both runs store the same settings
       (signoff sim calib, schematic). With the W=4 tail fingers (four times the gate on vbp_f)
       the filter's start-up moved the shared bias lines for longer: at ss, 1.7 V and 70 C vbp_f
       was still 0.62 mV off at 62 us, and the first trial read 0.67 mV lower than in the run
       without the filter core (`make crossings`, startup). The warm-up is now 20 periods
       (note "gm_cell: tail fingers at the edge of saturation at 1.7 V").
   * - S2
     - A load anywhere between 0 and 0.5 pF a side moves the cutoff by 1%, and with the spread
       of excess phase the budget reaches 5.6% before parasitics.
     - medium
     - The port is narrowed to 0.2 to 0.3 pF a side, because the budget's other lines already
       add up to 4.9% (D1 below). The load then has a line of its own, 0.3%.
     - The load bench holds a mid code and reads the cutoff at 0.2, 0.25 and 0.3 pF a side in
       both ranges; its row load_tolerance holds the worse shift to 0.3%. Over 0 to 0.5 pF the
       same bench gave ±1.1% at tt (schematic), which is why the port was narrowed.
   * - S3
     - Comparator offset enters the cutoff directly (2.5 mV is 1%) and the choppers do not
       cancel it, yet the error budget leaves it out.
     - medium
     - The comparator has a preamplifier whose offset is stored on capacitors while the trial
       integrates, so the latch's offset is divided by the preamplifier's gain. It joins C_R only
       to strobe. Its offset sits in the random line at 0.5 mV sigma.
     - The comparator bench bisects the offset after a full two-trial sequence on a floating
       C_R. Over 10 mismatch samples at tt the sigma is 0.27 mV (note "strongarm: input offset,
       auto-zeroed preamplifier"), and the row comparator_offset is met.
   * - S4
     - After cal_done the clock stops and the range pin changes. A clocked code register would
       keep the old range's code, about 2.6% off.
     - medium
     - Once cal_done is high, code25 or code100 reaches tune_dac through a mux on the range pin,
       with no clock.
     - calib stops the clock 4 us after cal_done, then steps the range pin and reads the 100 kHz
       code at the DAC's inputs. At tt the code that reaches the DAC after the range step, with the clock stopped, is the
       stored 100 kHz code, and the 100 kHz cutoff is measured at it.
   * - S5
     - vcm is declared gates only, but parking the replica's outputs on vcm draws current from
       it and moves it by up to 150 mV through a 1 Mohm divider.
     - medium
     - The replica's outputs are parked by a switch between them, so their common mode stays
       with the replica's own CMFB and no current flows into vcm or the ladder.
     - Every bench feeds vcm through 100 kohm. function_tt is met at tt with vcm fed through 100 kohm.

Review of the first whole circuit
---------------------------------

The first whole circuit was read as netlists and checked with separate runs of its own decks.
Findings C1 to C7 concern the filter and its loops, D1 to D4 the calibration's resolution. The
figures below come from the runs named: single benches at one corner (`signoff sim`,
schematic), the sign-off run of 2026-12-25 (`signoff run` on every configuration, cmfb_dda
extracted, Sparse solver) and the CI run that followed it (the same, KLU solver). The figures of
the rows that both runs gave agree within 0.1% except calib's, whose .ac sweep was made coarser
between them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and what it showed so far
   * - C1
     - The common-mode loops had no margin (-29.6 deg for the replica in the 100 kHz range at tt)
       and failed at ss, because the amplifier drove every load gate of the cells on its node and
       each node has only 0.1 to 0.5 pF of its own.
     - high
     - Each cell's loads copy its own DC current through a copy unit a side (MN16, MN18) and a
       shared diode, so cmfb_dda drives no load gate. It sinks one trim share a side on every
       node, a fast proportional one and a slow one that integrates the sense pair's imbalance on
       about 5 pF, the same on every node and in both ranges. Node 1 gets a grounded half unit a
       side and narrower R1 segments, so Gq's source charge no longer cancels its capacitance.
     - stability at tt, ss and ff, codes 0 and 63, both ranges: in the sign-off run, with cmfb_dda extracted,
       pm_cmfb is 64.6, 67.4 and 62.6 deg; a 5 fC step a side settles within 5% in 6.8 to 8.5 us
       on node 1 and 5.9 to 6.1 us on the outputs (notes "CMFB loops of the filter and replica"
       and "CMFB trim: common modes off vcm"). The steps now run in `make transients`: at the
       five corners after C9 they settle in 5.3 to 7.7 us on node 1 and 4.8 to 6.2 us on the
       outputs, and stability gives pm_cmfb 69.3 to 73.8 deg in the last CI run.
   * - C2
     - The output mirror units take their gates from the loop's high-impedance node, so f_L is 9
       to 22 times f0 in the 100 kHz range, and that range's response has a Q near 0.8.
     - high
     - Not fixed. Three recorded attempts with degenerated mirror units either lost the
       mismatch budget or the input pair's headroom at ff (note "gm_cell: local loop f_L below 40
       times f0"). Lead resistors in series with the floating capacitors (C9) cancel most of the part of
       the lag that follows R1 times C, and the ladder taps take up the nominal rest. Listed as
       pending (local_loop_40f0). The drawn cell adds about 10% to dp's capacitance; the shorter
       input pair and I4 of 1 uA of C8 raised f_L by about a third.
     - stability prints f_L at every corner. calib prints the lift, the peaking, the fall at twice
       the cutoff and the fitted Q of each range. In the CI run at the five corners the lift is
       0.998 to 1.016 (25 kHz) and 1.014 to 1.061 (100 kHz), and Q is 0.705 to 0.715 and 0.714
       to 0.760: within 1.1% and 7.5% of 0.707.
   * - C3
     - The stability bench was told which plant has a right-half-plane pole, and gave no figure
       at ff, where node 1's plant is stable.
     - medium
     - The bench reads the loop gain's phase at the lowest frequency itself: near 0 deg a stable
       plant, near 180 deg one right-half-plane pole, anything else an error. With the new loads
       node 1's plant is stable at every corner.
     - stability gives every margin at tt, ss and ff; dowtune/measure.py has tests for both plants
       and for a phase that fits neither.
   * - C4
     - At ff every mismatch sample of calib and the startup deck stopped 120 to 150 ns into the
       supply ramp.
     - medium
     - The co-simulated logic drove its outputs at fixed levels while the supply was still a few
       tens of millivolts. Its outputs now follow its own supply, as CMOS outputs do (note
       "ngspice stops early in the supply ramp at ff"). Every bench keeps the ramp. The later
       stops of the mismatch samples came from gm_cell's parked output cascodes, whose sources
       (cp2 to cp4, cn2 to cn4) were held by nothing but off devices in the ramp and sat at VSS,
       where the kit model leaves such a node almost no capacitance. MN34/MN35 now tie them to VSS
       in the 25 kHz range (same note, "Stops with mismatch: parked cascode sources at VSS").
     - In the CI run 6 of the 10 ff mismatch samples of calib stopped in the ramp. With MN34/MN35,
       `signoff sim calib --corner ff --samples 10` (gm_cell a schematic with its single-device
       input pair, cmfb_dda extracted) gives a figure for every sample: the cutoff error is
       -4.00 to +0.74% in the 25 kHz range and -4.51 to +0.23% in the 100 kHz range. The nominal
       runs of calib at tt and ss and of startup at ff pass the ramp with the change.
   * - C5
     - Node 1 took 170 us to settle at tt, each trial's vtune step kicking it through a weak loop.
     - low
     - The filter cells keep one vtune while the replica follows the trial code: tune_hold holds
       their triode gates at VSS until cal_done and then joins them to tune_dac's output through a
       long PMOS against 1.8 pF, a time constant of 2 to 5 us. Once the bench ran past cal_done,
       the replica's range switch and power-down were seen to kick the vcm pin by up to 26 mV
       through its CMFB amplifier and comparator, and the power-down to kick vbp_f through
       bias_gen's MP9. The replica now takes vcm through a 1 us low-pass, and MP12 keeps MP9
       saturated (note "Start-up: the calibration kicked the filter's common modes").
     - startup runs to 422 us, past cal_done at 384 us and the filter's move to the stored code.
       In the last CI run (gm_cell and cmfb_dda extracted): 48.6, 55.5 and 43.2 us at tt, ss and
       ff, longer than the 30 to 38 us before the W=4 tail fingers, which load the bias lines.
       The largest error after 110 us is the kick at cal_done, 4.0, 4.8 and 4.0 mV.
   * - C6
     - .noise solved its own operating point with node 1's cells off, so the noise figures were
       not the filter's.
     - high
     - Node 1 now has one DC solution. .noise still failed its own gmin stepping and fell back to
       a transient operating point with tune_dac's bias off, so the noise deck sets gmin to 1e-10,
       where the stepping completes on the working point. The bench proves it in every run: the
       output transistors' currents after .noise against .op, and the .noise gain against .ac at
       1, 5 and 10 kHz, each within 1%, or it fails. At the working point the noise was 365 uV
       (25 kHz) and 402 uV (100 kHz) at tt against 150 uV, nearly all flicker noise of MN8 and MN9.
       MN8 and MN9 now have 16 times the gate area and the I4 sinks L=20, which gives 195 and
       220 uV at tt; three recorded attempts and the split of what is left show 150 uV out of reach
       for this circuit (note "Output noise once .noise runs at the working point"). Open and
       listed.
     - dynamic at tt, ss and ff prints both checks beside each noise figure: in the sign-off
       run the currents agree within 0.004% and the gains within 0.001%, and the noise is 402,
       434 and 340 uV (worse range).
   * - C7
     - The 100 kHz range did not hold in the time domain: a tone or a range change left both
       common modes swinging between the rails.
     - high
     - C1's redesign.
     - dynamic runs the 5 kHz tone in both ranges with each node's common-mode excursion, and a
       range change in both directions at the stored settings with the code following the range
       pin. In the sign-off run the tones move no common mode by more than 0.31 mV at any corner,
       and THD is -70.5, -49.6 and -47.8 dB (25 kHz) and -79.0, -60.2 and -59.2 dB (100 kHz) at
       tt, ss and ff. From 25 to 100 kHz node 1's common mode swings by up to 0.84 V and settles
       within 1 mV in 11 to 18 us, the outputs in 8 to 12 us; from 100 to 25 kHz the swing is 62
       to 91 mV and the settling 7 to 12 us. The 100 kHz tone and the range changes now run in
       `make transients` (dynamic keeps the 25 kHz tone): at the five corners after C9 the
       100 kHz tone moves no common mode by more than 0.61 mV (THD -59.7 to -81.1 dB); from 25
       to 100 kHz node 1 swings by up to 0.68 V and settles within 1 mV in 9.5 to 22.8 us, the
       outputs in 8.1 to 22.3 us; from 100 to 25 kHz node 1 swings 64 to 84 mV and settles in
       7.2 to 11.8 us.
   * - C8
     - The local loop's common mode had 36 to 47 deg, hidden by a one-sided break.
     - high
     - MP1 halves L=1.5, I4 of 1 uA.
     - local_loop and stability open both sides: 52.4 deg at worst; in-circuit cells 50.3 deg
       (make cell-modes).
   * - C9
     - 100 kHz range -5.38% at ff, 1.7 V, 0 C, a crossing not run.
     - high
     - Poly lead resistors on C1d and C2d cancel most of the lag following R1 times C.
     - make crossings: -3.42 to +3.36% at fifteen corners.
   * - C10
     - 100 kHz range +5.00% with mismatch at tt, 1.9 V, 70 C.
     - medium
     - Quarter step decided by an eighth trial, eighth-step unit while filtering, 230 ns leads.
     - make crossing-draws: +0.08 to +2.90%; 120 draws at twelve crossings: -4.21 to +3.53%.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and what it showed so far
   * - D1
     - One DAC step was 4.4% and 5.3% of the cutoff at tt, so the fixed half step left up to
       ±2.65% against the budget's ±1.7%.
     - high
     - The half-step unit is the seventh trial of the search, and a quarter-step unit was on while
       filtering, so the stored setting lay within a quarter step (the search now also decides the
       quarter step, C10). The budget was then ±1.5%
       quantization (a quarter of the largest step, 5.9%), ±1.0% systematic and ±2.36% random at
       3 sigma (the four cells, DNL and the ladder), 4.86% in all.
     - calib prints the stored code and half bit, the cutoff at the setting and one half step
       down and up, and the step. In the CI run one step is 3.9 to 4.2% (25 kHz) and 4.6 to 5.3%
       (100 kHz) of the cutoff, and the stored settings end at -0.14%, +0.59% and -1.37% (25 kHz)
       and +0.71%, +1.49% and -0.80% (100 kHz) at tt, ss and ff (note "Calibration
       resolution").
   * - D2
     - A DAC unit had a current sigma of 3.1%, so the major carries were 1 ± 0.25 LSB.
     - medium
     - W=2 L=16 units (1.55%), and the top three bits decoded into seven groups of 8 units: every
       carry is 0.060 LSB sigma, 0.97% of the cutoff at 3 sigma, in the random line.
     - The mismatch samples of calib print the stored setting and both neighbours. With the W=4
       tail fingers the ten samples end between -2.4% and +2.5% at tt, -1.7% and +4.0% at ss
       and -4.0% and +1.2% at ff (both ranges, signoff sim calib); the random line is still
       exceeded because one cell's Gm sigma is above the budget's 0.35% (C2).
   * - D3
     - At ss the DAC's top cells left saturation from about code 50.
     - low
     - Code 0 lies 119 mV below MN10's threshold at tt (MND W=40), and the top cells keep 25 mV of
       saturation at ss, 1.7 V and 0 C.
     - span at tt, ss and ff, 0 and 70 C, in the sign-off run: code 0 gives 0.30 to 0.51 of
       nominal and code 63 1.75 to 3.21. tune_dac's block bench with the ten triode
       gates settles a full-scale step to a tenth of a step in 2.5 to 3.6 us.
   * - D4
     - ref_ladder's tap ratio had a sigma of 0.11%, outside the budget.
     - low
     - W=2.85 units with the lengths scaled, 0.057% sigma for each ratio, carried in the random line.
     - The ratios match the narrower ladder's within 0.001% at tt, ss and ff (note "ref_ladder:
       tap ratio matching").

Crossings
---------

ss at 1.7 V and 70 C (ss_hot) and ff at 1.9 V and 0 C (ff_cold) are sign-off corners now, beside
tt, ss and ff. The other crossings that the specification's ranges allow (ss and ff at the other
supply and both temperatures, tt at both supplies and temperatures, tt with the passives at
opposite extremes), and start-up at ss_hot and ff_cold, are run with `make crossings` (note
"Crossings of the specification's box"). Every row that is met at tt, ss and ff also holds there,
start-up included. Without mismatch the calibrated cutoff ends within -0.55 to +1.69% (25 kHz) and
-2.04 to +2.21% (100 kHz) over those corners and the five of the sign-off, and ten mismatch draws at
each of the twelve crossings end within -2.81 to +3.10% and -4.21 to +3.53% (C10).
