# Start-up: node 1's common mode settles after 170 us against 100 us

The startup bench (benches/startup.sp) ramps the supply over 10 us from an unpowered circuit,
releases rst_n at the ramp's end with the logic acting, and reads the worse common-mode error of
filter node 1 and the outputs against vcm. At tt, on the schematic (signoff sim startup --corner
tt), the last crossing of 10 mV is at 180 us, 170 us after the ramp's end.

A copy of the same deck that also wrote the two errors and vtune, run with ngspice outside
signoff, showed the mechanism (it gave 190 us, the loop being near oscillation):

| time after start (us) | node 1 error, largest (mV) | output error, largest (mV) | vtune (V) |
|---|---|---|---|
| 40 to 60 | 40.5 | 2.2 | 1.342 |
| 60 to 80 | 17.2 | 1.2 | 1.342 |
| 80 to 100 | 7.3 | 0.8 | 1.342 |
| 120 to 140 | 1.7 | 0.6 | 1.342 |
| 140 to 160 | 23.9 | 4.9 | 1.21 to 1.34 |
| 180 to 200 | 17.4 | 5.8 | 1.25 to 1.28 |

The outputs are in after about 31 us. Node 1 comes in slowly (a time constant near 25 us), and
the trials of the calibration, which start after the warm-up of 32 clock periods, step vtune of
all five cells; every step kicks node 1's common mode by up to 24 mV.

At ss the same bench does not settle at all: node 1 and the outputs swing between the rails for
the whole run (node 1 at 0.06 V, 1.61 V, 0.56 V and 1.64 V at 50, 80, 120 and 199 us). Before
that, the CMFB amplifiers take about 30 us to slew their 4.6 pF compensation capacitors with
0.1 uA. At ff ngspice stops 128 ns into the ramp with a time step too small at an output cascode
node of Gq.

Cause: the CMFB loops (note "CMFB loops of the filter and replica: phase margin far below 45
degrees"): node 1's loop has the least margin, and at ss the loops do not hold.

Fix: the CMFB loops first; then hold the filter cells at a fixed code while the replica alone
follows the trial code, so that the filter sees one vtune step, at cal_done. Both are made now
(notes "CMFB loops of the filter and replica: phase margin far below 45 degrees" and "Start-up:
the calibration kicked the filter's common modes").
