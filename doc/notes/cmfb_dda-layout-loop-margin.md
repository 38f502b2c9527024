# cmfb_dda layout: loop margins with the drawn amplifier

The drawn cmfb_dda passed both DRC decks and matched in LVS on its first build, so this note only
records what the layout costs the common-mode loops. The first drawing of the cell lost 4 to 12
degrees because its vcmfb and sum_out tracks ran to risers at the far edge of the cell. Here the
diodes MN7 and MN8 sit in the row below the sense pairs, and the sense drains come down into the
same channel, so both nets stay in one channel with no riser. The wiring of the extracted cell
(signoff pex, parasitics "c") is 19.8 fF on vcmfb, 17.6 fF on sum_out, about 50 fF on each tail
and 35 to 44 fF on outp and outn.

Runs: cm_loop with the extracted cmfb_dda and every other cell as a schematic, one corner a run
(`signoff sim signoff/cmfb_dda.toml cm_loop --corner C --samples 0 -j 1`). Each entry is the
lower of codes 0 and 63.

| corner | cmfb1 25k / 100k | cmfb2 25k / 100k | cmfbr 25k / 100k | pm_deg |
|---|---|---|---|---|
| tt | 79.3 / 78.0 deg | 79.5 / 79.7 deg | 64.6 / 65.5 deg at 1.26 / 1.22 MHz | 64.6 |
| ss | 84.3 / 87.6 deg | 83.2 / 84.2 deg | 67.4 / 68.7 deg at 1.18 / 1.13 MHz | 67.4 |
| ff | 78.1 / 77.6 deg | 77.7 / 77.6 deg | 62.6 / 63.0 deg at 1.26 / 1.24 MHz | 62.6 |

The worst loop is the replica's at every corner, as on the schematic, where the stability bench
read 65.3, 67.8 and 63.4 degrees (note "CMFB loops of the filter and replica: phase margin far
below 45 degrees", section "Results"). The two benches share their decks, so the layout costs
under one degree, and the 45 degree row holds with about 18 degrees to spare.
