# THD at ff fell to -45.0 dB once the input pair was drawn in halves

With gm_cell extracted from its first layout, the dynamic bench at ff gave THD of -44.96 dB in
the 25 kHz range (signoff sim dynamic --corner ff, code 36 held, both drawn cells extracted),
against -45 dB and the -47.8 dB of the last CI run on the schematic.

## Cause

The layout draws MP1 and MP2 each as two halves for a common centroid, and LVS merges the halves,
so the schematic had kept one W=4 L=2 device a side. The extracted cell has two W=2 L=2 devices
instead, and the models give a W=2 device another threshold than a W=4 one. Copies of the tone
deck at ff (ngspice with signoff's start-up file, code 36 held) took the layout apart:

| gm_cell in the deck | THD, 25 kHz range, ff |
|---|---|
| schematic, MP1 W=4 L=2 | -47.3 dB |
| extracted from the first layout | -45.0 dB |
| extracted, without its wiring capacitance | -45.0 dB |
| schematic with MP1 as two W=2 L=2 halves | -45.0 dB |
| schematic with two W=4 L=2 halves | -41.8 dB |
| schematic with two W=2 L=4 halves | -52.7 dB |
| schematic with two W=4 L=4 halves | -48.9 dB (ss -48.5, tt -66.3) |

So the wiring plays no part and the halves' width does. The input pair works near the edge of
saturation at ff, where its source sits low, and a lower threshold or a larger W/L takes its Vsd
down further. A longer device at the same W/L leaves it more room.

## Fix

MP1 and MP2 are now two W=4 L=4 halves each, written so in the cell list (MP1_1, MP1_2, MP2_1,
MP2_2), so the schematic and the layout hold the same devices. W/L a side stays 2, so gm1 and the
local loop move little: on the extracted cell pm_local reads 63.9 to 66.3 deg at the three
corners (signoff run signoff/gm_cell.toml). W=2 L=4 halves gave more THD margin but took 15 to
25% off f_L, which is already short of 40 times f0.
