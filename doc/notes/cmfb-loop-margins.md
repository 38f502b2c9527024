# CMFB loops of the filter and replica: phase margin far below 45 degrees

The stability bench (benches/stability.py; Tian's voltage and current injection at the line from
each CMFB amplifier to its loads, codes 0 and 63, both ranges) read at tt, on the schematic:

| loop | 25 kHz range | 100 kHz range |
|---|---|---|
| cmfb1 (filter node 1) | 2.1 deg at 0.96 MHz | 33 deg at 2.2 MHz |
| cmfb2 (filter node 2, the outputs) | 52.9 deg at 0.28 MHz | 34.0 deg at 0.90 MHz |
| cmfbr (replica, parked) | 10.3 deg at 1.57 MHz | -29.6 deg at 3.6 MHz |

The code moves none of them by more than 1 degree. At ss the CI run reads -28.2 degrees (replica,
100 kHz range), and the replica's loop in the 25 kHz range has a loop gain of only 26 at DC. At ff
node 1's plant in the 25 kHz range is stable instead of carrying a right-half-plane pole, so the
bench, which is told which plant has such a pole, refuses to read it and gives no figure. The start-up
bench at ss shows what these margins mean: node 1 and the outputs swing between the rails with
no settling over the 200 us of the run (note "Start-up: node 1's common mode settles after 170 us against 100 us").

## Cause

Each loop is the cmfb_dda (a single stage, PI-compensated by Rz in series with Cc = 4.6 pF from
its output to VDD) driving the gates of every PMOS load unit of the cells on its node. The node's
common-mode capacitance is small (about 0.1 pF a side for the replica, 0.25 pF for node 1,
0.5 pF for node 2 with its load), while the loads' transconductance is large and differs from
loop to loop: node 1 carries three cells, and the 100 kHz range turns on four load units a side
instead of one. So the crossovers spread over more than a decade (0.28 to 3.6 MHz at tt) and the
fastest ones sit among the amplifier's and the cells' high-frequency poles. In addition, the 24
load gates on node 1's line (about 1.2 pF) form a pole with Rz only 3.8 times above the PI zero,
which caps the phase that the zero can return at about 36 degrees for that loop. The block's own
bench (note "cmfb_dda: CM loop phase margin below 55 degrees") drove an ideal 12 pF load, which none of the real nodes is.

Node 1 also carries Gq, whose output common mode follows its own input common mode through its
tails' output resistance. With the CMFB broken this gives node 1 a right-half-plane pole (the loop
gain starts at 180 degrees); it lies near 5 kHz at tt, far below the crossovers, and costs no
margin there.

## Attempts, in a scratch copy of the bench's deck (tt, code 0, cells edited in the copy only)

| attempt | change | cmfb1 25k / 100k | cmfb2 25k / 100k | cmfbr 25k / 100k |
|---|---|---|---|---|
| 0 | as drawn | 0.5 / 47.3 deg | 52.8 / 34.2 | 10.2 / -29.5 |
| 1 | load units W=0.5 L=4 (gate area / 4) | 5.9 / 52.9 | 64.9 / 54.0 | 23.7 / -33.6 |
| 2 | 1, and Rz halved | 32.6 / 34.4 | 45.1 / 62.1 | 53.7 / 2.0 |
| 3 | 1, with the node 1 and replica amplifiers at 1/6 and 1/5 of the current | 22.7 / 45.1 | 65.0 / 55.0 | 40.9 / -5.8 |

The copy was run with ngspice outside signoff, and its attempt 0 reads 0.5 and 47.3 degrees for
node 1 where the bench reads 2.1 and 33.2 on the same circuit; why the two differ has not been
traced, so the attempts are compared with attempt 0 only. None reaches 45 degrees in all six loops, and the changes were not taken into the cells. Cutting
the amplifier's current by 5 lowered the replica's loop gain at 100 kHz by only 2.4 times, so the
spread cannot be evened out through the amplifier alone.

## Fix, not made yet

The loads' share of the loop must shrink and stop depending on the node and the range. The DC
currents of the cells do not depend on the code (the loop current is the tail's less I4, and the
triode divider carries no DC current), so most of each load can be a fixed PMOS copy of the tail
bias, with the CMFB trimming only a small device whose size is set for each node, or injecting
its correction current into the node directly. The row pm_cmfb stays unmet and listed as pending
with -29.6 degrees at tt.
