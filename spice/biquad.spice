* Dowtune filter core: Butterworth two-integrator loop of four gm_cells on MIM capacitors
* Hand-written. Node 1 (n1p, n1n) carries C1d = 6 pF, node 2 (outp, outn) C2d = 12 pF with the load.

.subckt biquad VDD VSS inp inn outp outn vcm vtune rng ibn_cmfb1 ibn_cmfb2 vbp vbn vb8 vbcp

* Integrators: Gin and Gq into node 1, G21 fed back inverted, G12 into node 2
xgin VDD VSS inp inn n1p n1n vtune rng vbp vbn vb8 vbcp gm_cell
xgq VDD VSS n1p n1n n1n n1p vtune rng vbp vbn vb8 vbcp gm_cell
xg21 VDD VSS outp outn n1n n1p vtune rng vbp vbn vb8 vbcp gm_cell
xg12 VDD VSS n1p n1n outp outn vtune rng vbp vbn vb8 vbcp gm_cell

* Common-mode feedback of each node
xcmfb1 VDD VSS n1p n1n vcm ibn_cmfb1 vcmfb1 cmfb_dda
xcmfb2 VDD VSS outp outn vcm ibn_cmfb2 vcmfb2 cmfb_dda

* Lead resistors in series with the floating units put a zero at 1/(2*Rz*Cf), 230 ns at tt, on both
* nodes. Its phase lead cancels the cells' excess phase, which lifted the 100 kHz cutoff and Q. The
* lag goes with the calibrated F, so with R1 times C, and Rz is res_high_po on MIM, so the lead
* follows it over process. The part that follows the loop's gm over temperature is left.
xrz1p n1p c1p VSS sky130_fd_pr__res_high_po W=0.69 L=41.61
xrz1n n1n c1n VSS sky130_fd_pr__res_high_po W=0.69 L=41.61
xrz2p outp c2p VSS sky130_fd_pr__res_high_po W=0.69 L=19.40
xrz2n outn c2n VSS sky130_fd_pr__res_high_po W=0.69 L=19.40

* C1d: eight floating units, half each way round so both nodes see the same plate, and a grounded
* half unit a side. The grounded part sets node 1's common-mode pole below the cells' own poles;
* the floating units are shrunk by it so that C1d stays 6 pF.
xc1a1 c1p c1n sky130_fd_pr__cap_mim_m3_1 W=18.92 L=18.92 MF=1
xc1a2 c1p c1n sky130_fd_pr__cap_mim_m3_1 W=18.92 L=18.92 MF=1
xc1a3 c1p c1n sky130_fd_pr__cap_mim_m3_1 W=18.92 L=18.92 MF=1
xc1a4 c1p c1n sky130_fd_pr__cap_mim_m3_1 W=18.92 L=18.92 MF=1
xc1b1 c1n c1p sky130_fd_pr__cap_mim_m3_1 W=18.92 L=18.92 MF=1
xc1b2 c1n c1p sky130_fd_pr__cap_mim_m3_1 W=18.92 L=18.92 MF=1
xc1b3 c1n c1p sky130_fd_pr__cap_mim_m3_1 W=18.92 L=18.92 MF=1
xc1b4 c1n c1p sky130_fd_pr__cap_mim_m3_1 W=18.92 L=18.92 MF=1
xc1gp n1p VSS sky130_fd_pr__cap_mim_m3_1 W=13.59 L=13.59 MF=1
xc1gn n1n VSS sky130_fd_pr__cap_mim_m3_1 W=13.59 L=13.59 MF=1

* C2d: sixteen units, the same way
xc2a1 c2p c2n sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2a2 c2p c2n sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2a3 c2p c2n sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2a4 c2p c2n sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2a5 c2p c2n sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2a6 c2p c2n sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2a7 c2p c2n sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2a8 c2p c2n sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2b1 c2n c2p sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2b2 c2n c2p sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2b3 c2n c2p sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2b4 c2n c2p sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2b5 c2n c2p sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2b6 c2n c2p sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2b7 c2n c2p sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xc2b8 c2n c2p sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1

* Estimated wiring and bottom-plate loads: 60 fF a node side for the plates, 20 fF for routing
cw1p n1p VSS 80f
cw1n n1n VSS 80f
cw2p outp VSS 120f
cw2n outn VSS 120f
cwtune vtune VSS 40f
.ends
