# dynamic: output noise of 0.24 uV from an unpowered circuit

The first noise figure of the dynamic bench at tt was 0.24 uV rms over 100 Hz to 100 kHz, about
70 times below kT/C of the 12 pF output node. The gain from the input source to the outputs that
the .noise analysis used was about 1e-10, while .ac on the same deck gave the filter's response.
Printing device currents after each analysis showed the cause: after .noise every cell carried
about 1e-17 A: .noise ran on an unpowered circuit. Its log shows that ngspice had fallen back to
its transient operating point, and the fixture's supply ramp started at 0 V; with the ramp
starting at vdd the same deck solves the powered circuit. The same run also wrote the spectrum from the wrong plot (noise2 instead of noise1).

Fix: the ramp of the supply and of iref starts at supply_start, which the held-code logic sets to
vdd and the co-simulated decks to 0, and the dc values equal the ramp's start; the bench selects
the spectrum's plot before writing it. The same deck then gives 16.3 uV (25 kHz range) at tt.
