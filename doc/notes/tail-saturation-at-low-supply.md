# gm_cell: tail fingers at the edge of saturation at 1.7 V

## Symptom

ss mismatch sample 9 calibrated to +8.21% (25 kHz range) and +8.91% (100 kHz range), outside the
rows cutoff_25k and cutoff_100k, and four of 30 ss samples ended above +5% in the 100 kHz range
(note "Calibrated cutoff with mismatch: the replica against the filter"). The error followed the
supply: the same sample at ss gave +3.49% / +4.84% at 1.8 V and 0 C and +8.21% / +8.91% at 1.7 V
and 0 C.

## What was run

An .op of the whole circuit at the stored code of that sample, with the replica powered (pd_rep
low, outputs parked, the trial input on its gates), at 1.7 V and 1.8 V, on copies of the calib
bench's decks of ss sample 9 and of the nominal ss run (the CI run's header and cells, ngspice under
signoff's start-up file). For every transistor of the replica's gm_cell and the filter's cells it
printed vds, vdsat, id and gds.

## Cause

The PMOS tail fingers MP20 and MP21 (W=1 L=6, 0.5 uA each, seven a side over RT1 or RT2) were the
only devices at the edge of saturation. At ss, 1.7 V and 0 C the supply is shared by the tail's
resistor (about 0.16 V), the finger, MP1's source-gate voltage (0.66 V for the lvt input device,
cold) and the input common mode of 0.6 V, which leaves the finger 0.26 to 0.28 V against a vdsat
of 0.26 V:

| tail finger, nominal ss | vds - vdsat at 1.7 V | gds/Id at 1.7 V | vds - vdsat at 1.8 V | gds/Id at 1.8 V |
|---|---|---|---|---|
| replica, side with the higher trial input | 1.4 mV | 0.62 /V | 95 mV | 0.09 /V |
| replica, other side | 37 mV | 0.30 /V | | |
| filter cells (inputs at vcm) | 19 mV | 0.43 /V | 104 to 115 mV | 0.07 to 0.08 /V |

The tail's output conductance loads each source node beside R1, so it adds to 1/R1 in the cell's
Gm. Near the edge it is several percent of 1/R1 and steep in vds, so the tail finger's threshold,
MP1's threshold and the replica's trial input (which raises one source) each move it, and the
replica and the filter cells stop tracking. The draw of sample 9 put those terms in one direction.

## Fix

Tail fingers W=4 L=6 at the same 0.5 uA: vdsat falls from 0.26 V to 0.14 V. The same unit is the
bias_gen diode and its copies (MP2, MP3, MP6 to MP9) and the comparator's preamplifier tail (MT1
to MT5), so every ratio stays. The fingers now run at gm/Id 11.5 (tt), in moderate inversion,
not the strong inversion of gm/Id 5 that the architecture's budget names for tails: headroom at
1.7 V comes first here, and the fourfold area keeps the tail's current match (the I8 line of the
cell's mismatch).

Candidates, nominal ss, 1.7 V, 0 C, the least vds - vdsat of any tail finger (schematic .op):

| change | replica | filter cells |
|---|---|---|
| none | 1.4 mV | 19 mV |
| fingers W=2 | 72 mV | 90 mV |
| RT1, RT2 and the bias segments half as long | 79 mV | 96 mV |
| both | 153 mV | 171 mV |
| fingers W=4 (taken) | 122 mV | 139 mV |

Halving the resistors gives the same headroom for about the same thermal noise as widening the
fingers, but it halves the degeneration that matches the tails' currents and raises their flicker
noise, so the wider fingers were taken.

## Result

gm_cell redrawn by layout/gm_cell.tcl with the wider fingers: DRC and LVS pass, 27,101 um2, and the
local loop's worst margin on the extracted cell alone is 60.8 degrees (signoff run
signoff/gm_cell.toml). calib with 10 mismatch samples (signoff sim, gm_cell and cmfb_dda
extracted):

| corner | cutoff_25k | cutoff_100k |
|---|---|---|
| tt | -2.42% to +1.45% | -0.87% to +2.47% |
| ss | -1.74% to +1.67% | +0.75% to +4.00% |
| ff | -3.98% to +0.68% | -3.84% to +1.24% |

Sample 9 at ss, the draw that failed, now ends at +0.07% and +1.17%.

## Other figures that moved

| figure | before (last CI run) | with W=4 fingers | run |
|---|---|---|---|
| THD, 25 kHz range, ss | -48.4 dB | -61.8 dB | signoff sim dynamic, ss, extracted cells |
| noise, worse range, ss | 213 uV | 232.5 uV | same run |
| local loop margin, worst, gm_cell alone | 63.9 deg | 61.3 deg | signoff run signoff/gm_cell.toml |
| comparator offset, sigma of 10 samples, tt | 0.27 mV | 0.37 mV | signoff sim comparator, tt |

The THD at ss came from the same tail fingers: the signal swing of each source node took the
finger in and out of its triode edge. The noise grows because the wider fingers have twice the
transconductance and their resistors degenerate them less (gm*RT from about 0.9 to 1.6). The
comparator's bench derives its vbp from a copy of the bias diode; that copy still had the W=1
diode over one W=1 resistor of an earlier bias_gen and now matches bias_gen (W=4 over seven
W=0.69 segments), so the offset change is the new tail and the corrected bias together.

## The first trial: a longer warm-up

The wider fingers put four times the gate capacitance on vbp_f (about 16 pF on the diode's 0.5 uA,
a time constant near 8 us), and the filter cells' start-up kicks that line through the fingers.
`make crossings` then failed startup's check that the calibration without the filter core agrees
with the whole circuit's: the first 25 kHz trial differed by 671 uV at ss, 1.7 V and 70 C, 390 uV
and 108 uV at the two tt crossings of resistance and capacitance (every later trial within 18 uV).
Copies of both decks at ss, 70 C, with the bias lines printed, showed vbp_f and vb8_f in the whole
circuit 32 and 45 mV off at 30 us, 56 and 25 mV off at 50 us, and still 0.62 and 0.44 mV off at
62 us, where the first trial integrates; without the filter they had settled by 30 us. So the
whole circuit's first trial ran on biases that were still moving, which the shortened deck cannot
show. The logic now waits 20 clock periods after reset instead of 12, and cal_done rises at 384 us.
