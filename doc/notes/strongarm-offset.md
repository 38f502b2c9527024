# strongarm: input offset, auto-zeroed preamplifier

The comparator reads the sign of the replica's integrated voltage on C_R, and its offset enters the
calibrated cutoff directly: with V_REF = 0.25 V, 2.5 mV of offset moves the cutoff by 1% (second
plan review, case S3). The choppers swap the cell's input and output only, so they do not cancel
it. The row comparator_offset asks for a sigma of at most 0.5 mV over 10 mismatch samples at tt.

## Design

The cell is now a PMOS preamplifier followed by the StrongARM latch and its NOR output latch, with
the preamplifier's offset stored on two series capacitors (output offset storage). While the
comparator is idle in a trial, the preamplifier's inputs sit on vcm and the latch gates (lp, lm)
are held on a local level vlb, so CCP and CCN charge to the preamplifier's amplified offset. In
the hold period the gates are let go and the preamplifier's inputs move onto C_R. The latch then
sees the preamplifier's gain (about 9 at tt) times the input, and the latch's own offset is
divided by that gain. The preamplifier's input devices, switches and capacitors need no matching.

Two small gates decode the trial's own controls. armed is set when chop is high and park low (the
second window) and cleared when chop falls; connect is armed and park, which is the hold period
alone. The logic needs no new output.

| period of the trial | chop, park | armed | connect | comparator |
|---|---|---|---|---|
| 1, preset | 0, 1 | 0 | 0 | auto-zero; the strobe holds the last decision for the first half |
| 2, window | 0, 0 | 0 | 0 | auto-zero |
| 3, parked | 1, 1 | 0 | 0 | auto-zero |
| 4, window | 1, 0 | 1 | 0 | latch gates released, offset held on CCP and CCN |
| 5, hold | 1, 1 | 1 | 1 | preamplifier on C_R, decision on the rising strobe |

The gates are released a whole period before the inputs move, so the injection of the release
transmission gates is stored with the offset rather than read as signal. At the start of the hold
connect_b falls one gate delay ahead of connect, so vcm lets go of the preamplifier's inputs before
they touch C_R.

The comparator is on C_R only in the hold, while C_R floats. Connecting it shares charge between
C_R and the preamplifier's input capacitance, which were both about vcm, so V_o is scaled by
C_R/(C_R + C_in/2) and keeps its sign. In the windows C_R now carries 0.3 fF of the comparator
a side instead of the 71 fF of the first cut, so the replica's C_R, drawn net of its parasitics,
loses about 35 fF (differential) in both ranges. That is 2.3% of C_R in the 25 kHz range and 0.6%
in the 100 kHz range, and the ladder taps, which absorb the systematic terms, must be trimmed again
for it.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| inp, inn | in | crp, crn of C_R |
| strobe | in | decision on the rising edge |
| out | out | cmp, high when inp is above inn, held until the next decision |
| chop, park | in | the trial's controls, for the auto-zero phases |
| vcm | in | preamplifier inputs during the auto-zero |
| vbp | in | the replica's vbp line (vbp_r): four tail fingers and one for vlb, 2.5 uA in all |

The bias comes from vbp_r through five copies of the gm_cell tail finger on one degeneration
resistor, so it stops when pd_rep parks the line at VDD, and the comparator then draws only
leakage. The strobe stays low and chop low once calibration is done, so the cell rests in the
auto-zero state.

## Results

The bench (benches/blocks/strongarm_offset.sp) runs two trials as the logic sequences them, on a
floating 1.5 pF C_R that a source reaches through 10 kohm only while rep_switch would drive it.
The first trial sets the previous decision and the second decides the level under test, so every
decision follows a full auto-zero, and the charge that connecting the comparator moves on C_R is
part of what the search reads. The bisection over ±10 mV leaves 4.9 uV.

| figure | tt | ss (1.7 V, 0 C) | ff (1.9 V, 70 C) |
|---|---|---|---|
| offset sigma, 10 mismatch samples | 0.270 mV | | |
| offset mean, 10 mismatch samples | +0.008 mV | | |
| offset without mismatch | 0.000 mV | 0.000 mV | 0.000 mV |
| decision delay at 1 mV overdrive, up and down | 9.4, 9.5 ns | 12.9, 13.0 ns | 17.3, 17.4 ns |
| kickback of the decision onto C_R at 1 mV | 0.002 uV | 0.002 uV | 0.002 uV |
| input capacitance when connected, inp and inn | 13.2, 13.1 fF | 12.9, 12.7 fF | 13.5, 14.1 fF |
| input capacitance in the auto-zero | 0.33 fF | 0.36 fF | 0.30 fF |

The mismatch figures come from `signoff sim signoff/dowtune.toml comparator --corner tt --samples
10 -j 2` and the ss and ff columns from the same bench with `--samples 0`, all on the schematic
(xschem/gen/strongarm.cell). The tt column without mismatch comes from the same deck through
benches/blocks/strongarm_offset.py. The ten samples span -0.554 to +0.352 mV, with decisions of
13.2 to 14.1 ns. A deliberate shift of 2 mV on inp reads back as +1.9995 mV at tt, so the search
measures what it should.

In the replica (benches/blocks/replica_tb.sp at tt, with the comparator's new ports) every one of
the four trials decides the sign of V_o correctly, from -7.1 mV (25 kHz range, code 16) to +291 mV.
The integrated voltage stays within +0.95% and -1.01% (25 kHz range, codes 16 and 40) and +0.40%
and -0.22% (100 kHz range) of Gm*a*V_REF*2T/C_R. That bench reads V_o at 21.8 us, after the
comparator has joined C_R, so the larger codes read about 0.7% of V_o low there. Without the
comparator connecting, code 16 in the 25 kHz range moves by +0.62 mV in the hold as well, so that
shift belongs to the window switches.

The comparator draws 2.5 uA from VDD during calibration. With vbp at VDD, chop low and the strobe
low it draws 1.8 nA at tt and 175 nA at ff and 70 C, mostly leakage of the strobe buffer that the
first cut had too.

## First cut and cause

The first cut was a bare StrongARM with an input pair of W=10 L=4.5 lvt on C_R. Its offset was
1.39 mV sigma (mean -0.25 mV) over the 10 seeds at tt, with a decision in about 14 ns and 71 fF of
input capacitance. From the kit's coefficient the input pair alone gives 0.71 mV, so the latch
devices made most of the rest, and 0.5 mV by area alone would have needed about 8 times the gate
area, near 0.5 pF on a 1.5 pF C_R.

Fix: the auto-zeroed preamplifier above. The row comparator_offset is met at 0.270 mV.
