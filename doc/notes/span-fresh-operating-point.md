# span: code 0 found the filter off at tt and 0 C

With code 0 lowered by 100 mV, the span deck at tt and 0 C stopped in its post-processing because
the 25 kHz response at code 0 never fell through -3 dB. The gain was 1e-8 at every frequency. The
deck reset the circuit before every point, and that first operating-point solve failed gmin and
source stepping and fell back to a transient operating point, which left the filter's cells off.
The code 63 point of the same run converged by source stepping. This is one more case of the
whole circuit's several DC solutions (first-circuit review, finding C6).

The span deck now solves code 63 first and changes the held code and range by altering the logic
stand-in's sources, so every later point starts from the solution before it, as the calib bench's
.ac runs already did. The cause stays with the common-mode loops.
