# ngspice stops early in the supply ramp at ff

At ff the startup bench, and every ff mismatch sample of the calib bench, stop 120 to 150 ns into
the 10 us supply ramp, with the supply near 25 mV: "Timestep too small", at a different node each
time (an output cascode of Gq, vtune, a source of Gin's input pair). The nominal ff calib run
passes the same ramp.

Tried on one ff mismatch sample, over the first 3 us: the gear method (did not stop, but crawled
at about 1 ns of circuit time a second), rshunt 1e9, gmin 1e-10, itl4 = 200, the references and
inputs ramped with the supply, a 10 ns step of the supply to 0.2 V before the ramp, and maximum
time steps of 20 ns and 5 ns all still stopped; a maximum time step of 2 ns passed. The 2 ns
step is not adopted: it would make each calibration run several times longer, and it has not
been run over a whole calibration.

Cause: not found. The failure sits where every device is far below threshold; that the circuit
has a real problem there has not been shown or ruled out. The rows startup, cutoff_25k and
cutoff_100k list it among their reasons.
