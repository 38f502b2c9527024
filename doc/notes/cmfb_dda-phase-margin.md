# cmfb_dda: CM loop phase margin below 55 degrees

The first cut drove the cells' PMOS load gates through a single stage with a 2.9 pF compensation
cap (38 um square) and an L=8 NMOS mirror. Its own bench, on an ideal 12 pF load, showed 51.5
degrees at tt in the 25 kHz range and 51.2 degrees in the 100 kHz range. We shortened the mirror
to W=1 L=4 and grew the cap to 48 um square (about 4.6 pF), which gave 57.8 to 62.0 degrees on that
bench over tt, ss and ff.

The whole circuit did not behave like that bench (note "CMFB loops of the filter and replica:
phase margin far below 45 degrees"), and the amplifier was redesigned. It now injects its trim
current into the nodes directly and has neither Rz nor Cc, so this note only records the history.
