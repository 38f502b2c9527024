# CI over its core-second limit at five corners

With the five-corner lock (ss_hot and ff_cold joining tt, ss and ff) CI took 2278 s of wall time
and 13,947 core-seconds (user plus system, bash's `time` around `bash .ci/run` on a clean clone,
8 cores), over the 12,000 that a 2-core machine can give within CI's 120 minutes. The new corners
add calib's nominal runs, dynamic, stability, load and cmfb_dda's cm_loop there. The seconds of
one run of each command bench in that CI run (folder times, 8 runs at once):

| bench | runs | seconds a run |
|---|---|---|
| calib | 35 | 147 |
| dynamic | 5 | 443 |
| startup | 3 | 350 |
| model, and its planted fault | 3 + 3 | 281 |
| stability | 5 | 253 |
| cm_loop (cmfb_dda) | 5 | 109 |

The supply deck took 565 s and the comparator's ten samples about 94 s each.

## Cause

Each whole-circuit operating point takes about 2000 Newton iterations, 4 to 6 s: direct Newton
never converges (not with 1500 iterations either) and ngspice falls back to dynamic gmin stepping.
A calib run holds six of them besides its calibration transient (about 80 s alone), and dynamic,
stability and the model hold many more. None of the parts that no row reads had a corner limit of
its own, so each ran at all five corners.

## Fix

- dynamic's 100 kHz tone and its two range changes, and stability's common-mode charge steps,
  which no row reads, run in `make transients` at the five corners instead of in CI.
- The model bench no longer runs its own .noise of the whole circuit; its noise figures stand
  beside the dynamic bench's in the same CI run.
- The comparator's offset search stops two bisections earlier (47 uV bracket).
- The supply deck runs at a 100 ns step like the calibration transients; its currents are the same
  to every printed digit.

Alone at tt, dynamic then takes 225 s, stability 126 s, the model 171 s and supply 255 s, against
390, 253, 280 and about 500 s.

## Tried and not taken

| change | what it bought |
|---|---|
| `option noopiter` in the .ac decks | -30% on calib's ac deck at tt, +15% on one at an ss sample; same cutoffs |
| `option klu` | -30% on .op-heavy decks alone, nothing over noopiter; -9% on a whole-circuit tone; none on the calibration transient |
| calibration step 200 ns | -9%, but time reversals at ss and ss_hot, which rerun at 20 ns |
| nodesets on the comparator's output latch | no change: the gmin stepping stays |
| gminfactor 100, itl1 20 | -20% on calib's ac deck at tt; not tried further, as it steers the operating point's search |

## Runs after the fix

The first CI run after the fix took 1717 s and 10,510 core-seconds. The next, with only a ladder
tap changed, took 2029 s and 12,673 core-seconds: every run was 20 to 30% slower (calib 151 s a
run against 125 s) with the same work, and the system reported no stolen time, so the machine's
speed moves the figure by about that much. With the supply deck's step the work is about 300
core-seconds smaller again. On 2026-12-26 the same work took 15,201 core-seconds and 2475 s (calib
175 s a run), over the limit again with no bench added; the README gives that run.
