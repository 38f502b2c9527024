# cmfb_dda: CM loop phase margin below 55 degrees

The first cut had a 2.9 pF compensation cap (38 um square) and an L=8 NMOS mirror. The CM loop then
showed 51.5 degrees at tt in the 25 kHz range and 51.2 degrees in the 100 kHz range.

Two things cost the phase. The PI zero sat at 136 kHz, only 1.8 times below the 250 kHz crossover
of the 25 kHz range. The mirror node (sum_out) carried two 8 um2 gates at 0.1 uA, so its pole sat
near 3 MHz, close to the 770 kHz crossover of the 100 kHz range.

We shortened the mirror to W=1 L=4 and grew the cap to 48 um square (about 4.6 pF), which moves
the zero to about 85 kHz. The bench now gives 61.3 to 62.0 degrees in the 25 kHz range and 57.8 to
58.5 degrees in the 100 kHz range over tt, ss and ff.
