* Dowtune replica integrator: a gm_cell with its own CMFB, switched onto C_R, and the comparator
* Hand-written. C_R is 1.5 pF (two units) in the 25 kHz range and 6 pF (eight) in the 100 kHz range.

.subckt replica VDD VSS vtune rep_rng refp refn tap25p tap25n tap100p tap100n chop preset park strobe cmp
+ vcm ibn_cmfbr vbp vbn vb8 vbcp

* Switches and choppers
xsw VDD VSS tap25p tap25n tap100p tap100n refp refn rep_rng chop preset park cinp cinn coutp coutn crp crn cr100p cr100n
+ rep_switch

* Transconductor and its common-mode loop
xgm VDD VSS cinp cinn coutp coutn vtune rep_rng vbp vbn vb8 vbcp gm_cell
xcmfb VDD VSS coutp coutn vcm_rep ibn_cmfbr vcmfbr cmfb_dda

* C_R: the filter's capacitor unit, half each way round
xcra1 crp crn sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xcrb1 crn crp sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xcxa1 cr100p cr100n sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xcxa2 cr100p cr100n sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xcxa3 cr100p cr100n sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xcxb1 cr100n cr100p sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xcxb2 cr100n cr100p sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
xcxb3 cr100n cr100p sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1

* The replica's own vcm, behind a low-pass of about 1 us. Its CMFB amplifier and the comparator
* kick their vcm gates at the range switch and at power-down, and on the shared pin those kicks
* moved the filter's common-mode reference by up to 26 mV.
xrvcm1 vcm rv1 VSS sky130_fd_pr__res_high_po W=0.35 L=64
xrvcm2 rv1 rv2 VSS sky130_fd_pr__res_high_po W=0.35 L=64
xrvcm3 rv2 rv3 VSS sky130_fd_pr__res_high_po W=0.35 L=64
xrvcm4 rv3 rv4 VSS sky130_fd_pr__res_high_po W=0.35 L=64
xrvcm5 rv4 rv5 VSS sky130_fd_pr__res_high_po W=0.35 L=64
xrvcm6 rv5 rv6 VSS sky130_fd_pr__res_high_po W=0.35 L=64
xrvcm7 rv6 rv7 VSS sky130_fd_pr__res_high_po W=0.35 L=64
xrvcm8 rv7 vcm_rep VSS sky130_fd_pr__res_high_po W=0.35 L=64
xcvcm vcm_rep VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* Comparator on C_R
xcmp VDD VSS crp crn strobe cmp chop park vcm_rep vbp strongarm

* Estimated wiring and bottom-plate loads
cwcrp crp VSS 25f
cwcrn crn VSS 25f
cwxp cr100p VSS 60f
cwxn cr100n VSS 60f
cwop coutp VSS 15f
cwon coutn VSS 15f
cwip cinp VSS 10f
cwin cinn VSS 10f
.ends
