* Dowtune block benches: bias of gm_cell and cmfb_dda without bias_gen
* Each level comes from a bench current into a diode of bias_gen's own size, so it moves with the
* corner as bias_gen's does. The switches and the replica copies of bias_gen are left out.

.subckt block_bias VDD VSS vbp vbn vb8 vbcp vxref ibn1 ibn2 ibnr

* iref into two units of the I4 sink
iiref VDD vbn 1u
xmn1_1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn1_2 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58

* vbp: one tail finger over its seven degeneration segments
ivbp vbp VSS 0.5u
xmp2 vbp vbp p2_s VDD sky130_fd_pr__pfet_01v8 W=4 L=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp2_1 VDD p2_1 VSS sky130_fd_pr__res_high_po W=0.69 L=89.68
xrp2_2 p2_1 p2_2 VSS sky130_fd_pr__res_high_po W=0.69 L=89.68
xrp2_3 p2_2 p2_3 VSS sky130_fd_pr__res_high_po W=0.69 L=89.68
xrp2_4 p2_3 p2_4 VSS sky130_fd_pr__res_high_po W=0.69 L=89.68
xrp2_5 p2_4 p2_5 VSS sky130_fd_pr__res_high_po W=0.69 L=89.68
xrp2_6 p2_5 p2_6 VSS sky130_fd_pr__res_high_po W=0.69 L=89.68
xrp2_7 p2_6 p2_s VSS sky130_fd_pr__res_high_po W=0.69 L=89.68

* vb8 and the X level: MN8's copy over the lvt diode
ivb8 VDD vb8 0.5u
xmn3 vb8 vb8 vxref VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn4 vxref vxref VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbcp: wide diode
ivbcp vbcp VSS 0.5u
xmp5 vbcp vbcp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bias currents of the three CMFB amplifiers
iibn1 VDD ibn1 0.5u
iibn2 VDD ibn2 0.5u
iibnr VDD ibnr 0.5u
.ends
