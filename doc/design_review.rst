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
     - tune_dac has a half-step unit, off during the trials and on while filtering, so the stored
       code gives the nearest cutoff. Quantization is budgeted at 1.7%.
     - calib prints the stored code with the cutoff at the code below and above the crossing
       (err25k_below_pct, err25k_above_pct and the same for 100k). At tt (signoff sim calib, schematic) the 25 kHz code 17 gives +0.60%, between -1.66% without
       the half-step and +2.75% at code 18; the 100 kHz code 14 gives -1.42%, between -4.02% and
       +1.29%.
   * - R2
     - The output mirror on the loop's high-impedance PMOS drain puts about 3 pF there, so the
       local loop's unity-gain frequency f_L falls to 0.3 MHz and the cutoff moves up by 11%
       (25 kHz) and 38% (100 kHz).
     - high
     - The copy is taken at a low-impedance node. The mirrors run at gm/Id of 5 or less, f_L is
       to be 40 times f0 or more, and the nominal excess phase is compensated for each range by
       the ladder taps.
     - stability prints f_L beside each phase margin. At tt (signoff sim stability, schematic) the local loop has 84 to 127 degrees, with f_L of
       2.05 to 2.19 MHz at code 0 and 0.91 to 0.98 MHz at code 63: 9 to 22 times f0 in the
       100 kHz range, below the planned 40. The remaining lift is taken up by the ladder taps
       (note "Calibrated cutoff high by 10 to 22% at the first ladder taps").
   * - R3
     - The cutoff error is dG12 + dG21 - dGq - dGreplica, so its sigma is twice one cell's. With
       20 um2 devices the 3 sigma error reaches 4.4 to 5.8%.
     - medium
     - One cell's Gm sigma is budgeted at 0.35% or less from k, I8, MN10 and R1.
     - cutoff_25k and cutoff_100k run 10 mismatch samples at each corner. At tt, 10 mismatch samples (signoff sim calib --samples 10, schematic) give -2.44% to
       +4.59% at 25 kHz and -3.79% to +4.61% at 100 kHz, all within ±5% but with little room.
       The slow and fast corners are listed as pending.
   * - R4
     - 0.5 pF a side of output load adds 0.25 pF to C2d and lowers the cutoff by 2%, which the
       replica cannot see.
     - medium
     - Node 2 totals 12 pF with a 0.25 pF a side load, so 0 to 0.5 pF moves the cutoff by 1%.
       C_R is drawn net of the replica's parasitics.
     - Every bench loads each output with 0.25 pF. The fixture of every bench loads outp and outn with 0.25 pF each (cload).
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
       and I4 is kept small.
     - dynamic prints the noise of each range and its five largest contributors. At tt (signoff sim dynamic, schematic, .noise) the output noise is 16.3 uV (25 kHz) and
       13.0 uV (100 kHz). The largest contributors are G12's output mirror units MN12_1 and
       MN13_1 (11.3 uV each) in the 25 kHz range and its units MN12/MN13_2 to _4 (4.5 uV each)
       in the 100 kHz range.
   * - R8
     - The model and the transistors each pick a code, and near a code boundary they pick
       neighbours 3.4% apart at ff, above the 3% model limit.
     - medium
     - The model is to reproduce the SAR trial by trial and print its code beside the
       transistors'.
     - The model bench is not built yet, so this case is open and listed as pending.
   * - R9
     - At ff and 0 C the cutoff moves up by 35 to 39%, so code 0 gives 0.638 to 0.650 of nominal
       against the 0.65 limit.
     - low
     - F is about 2.2 at the typical code and 4.7 or more at code 63, MIM units are 10 um or
       larger, and the span is quoted at 0 and 70 C.
     - span runs at 0 and 70 C at every corner. span (schematic) gives code 0 at 0.52 to 0.54 of nominal at tt, 0.41 to 0.43 at ss and
       0.69 to 0.74 at ff, so the row span_low misses at ff (0.735 at 0 C) and is listed as
       pending; code 63 gives 2.41 or more at every corner.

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
     - The replica stays powered in reset (pd_rep is low until both codes are stored) and the
       logic waits 32 clock periods after release before the first trial.
     - calib and startup release rst_n at the end of a 10 us supply ramp and calib checks both
       codes. At tt both codes are stored (17 and 14) and cal_done rises at 408 us.
   * - S2
     - A load anywhere between 0 and 0.5 pF a side moves the cutoff by 1%, and with the spread
       of excess phase the budget reaches 5.6% before parasitics.
     - medium
     - Not fixed yet. The load range of the port table stands, and the load term must be
       budgeted on its own once corners are closed.
     - Open and listed. A calib run at 0 and 0.5 pF a side is not built yet.
   * - S3
     - Comparator offset enters the cutoff directly (2.5 mV is 1%) and the choppers do not
       cancel it, yet the error budget leaves it out.
     - medium
     - The comparator's offset goes into the random line, with a sigma target of 0.5 mV set by
       input-pair area.
     - A mismatch run of the comparator alone. make comparator-mismatch at tt: sigma 1.39 mV (mean -0.25 mV) over 10 seeds against
       0.5 mV. Unmet: the row comparator_offset of the project's configuration is listed as
       pending (note "strongarm: input offset sigma 1.39 mV against the 0.5 mV target").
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
