# 100 kHz range: common modes under a held tone at ss

benches/blocks/range100_tone.sp holds code 17 (benches/hold_logic.spice), sets the 100 kHz range
and passes a 5 kHz tone of 200 mVpp differential, then reads both common modes against vcm from
100 to 300 us. On the first circuit both swung between the rails at tt.

| corner | node 1 CM - vcm | outputs CM - vcm | output, pp |
|---|---|---|---|
| tt (27 C, 1.8 V) | +7.47 to +7.51 mV | +7.99 to +9.41 mV | 199.8 mV |
| ff, load copy into the diode | +62.9 to +65.4 mV | +23.6 to +26.8 mV | 194.0 mV |
| ss (0 C, 1.7 V), load copy cascoded | -161 to +96 mV | -35 to +31 mV | 198.0 mV |
| ss (0 C, 1.7 V), load copy into the diode | -314 to +177 mV | -88 to +53 mV | 196.9 mV |

At tt the loops hold and the common modes sit about 8 mV above vcm, the trim's residual offset
(the trim sinks MN9 and MN10 see about 0.2 V against 0.58 V on their diode MN8). At ss node 1
still moves by hundreds of millivolts within 0.5 us, which is a ring near 1 MHz rather than the
tone. The cause has not been traced yet; the stability bench at ss is the next run to read, and
the headroom of the self-copied loads at 1.7 V and 0 C (vbl near 0.35 V) is the first suspect.
At ff the common modes hold still (2.5 mV of excursion) but sit 63 mV (node 1) and 25 mV (outputs) above vcm, so the trim's ±0.1 uA does not cover the load copies' error there and its range has to grow. The row stays open.
