# Calibration logic: state unknown after reset in the co-simulation

In the first whole-circuit runs, cal_done rose a few microseconds after rst_n was released and the
trials never ran. The logic ran in Icarus through d_cosim, and the clock source started only at
release. The reset is asynchronous on the falling edge of rst_n, but rst_n started low at time zero,
so Icarus saw no negative edge and the state register stayed unknown. The state decode took the
unknown value as DONE.

We now start the clock during reset (its first edge at 4 us, three periods before release), so the
flops see the reset held at a clock edge, and every bench drives rst_n from a source with its own
DC value. The logic itself was not changed: a real rst_n that starts low also gives no edge, so the
flops take the reset level at a clock edge as well as on the falling edge.
