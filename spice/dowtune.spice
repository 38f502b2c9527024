* Dowtune: calibrated Gm-C low-pass filter, filter, replica, references, bias and logic
* Hand-written. The logic's pins pass through sky130_fd_sc_hd buffers, as they would on silicon.

.subckt dowtune VDD VSS inp inn outp outn vcm iref refp refn clk rst_n range cal_done

* Inputs of the logic
xinclk clk VSS VSS VDD VDD clk_logic sky130_fd_sc_hd__buf_2
xinrst rst_n VSS VSS VDD VDD rst_logic sky130_fd_sc_hd__buf_2
xinrange range VSS VSS VDD VDD range_logic sky130_fd_sc_hd__buf_2
xincmp cmp VSS VSS VDD VDD cmp_logic sky130_fd_sc_hd__buf_2

* Calibration logic
xlogic VDD VSS clk_logic rst_logic range_logic cmp_logic preset_logic park_logic chop_logic strobe_logic
+ rep_rng_logic pd_rep_logic half_logic quarter_logic eighth_logic done_logic d5_logic d4_logic d3_logic d2_logic d1_logic d0_logic dowtune_logic

* Outputs of the logic
xoutpreset preset_logic VSS VSS VDD VDD preset sky130_fd_sc_hd__buf_2
xoutpark park_logic VSS VSS VDD VDD park sky130_fd_sc_hd__buf_2
xoutchop chop_logic VSS VSS VDD VDD chop sky130_fd_sc_hd__buf_2
xoutstrobe strobe_logic VSS VSS VDD VDD strobe sky130_fd_sc_hd__buf_2
xoutreprng rep_rng_logic VSS VSS VDD VDD rep_rng sky130_fd_sc_hd__buf_2
xoutpdrep pd_rep_logic VSS VSS VDD VDD pd_rep sky130_fd_sc_hd__buf_2
xouthalf half_logic VSS VSS VDD VDD dac_half sky130_fd_sc_hd__buf_2
xoutquarter quarter_logic VSS VSS VDD VDD dac_quarter sky130_fd_sc_hd__buf_2
xouteighth eighth_logic VSS VSS VDD VDD dac_eighth sky130_fd_sc_hd__buf_2
xoutdone done_logic VSS VSS VDD VDD cal_done sky130_fd_sc_hd__buf_2
xoutd5 d5_logic VSS VSS VDD VDD dac5 sky130_fd_sc_hd__buf_2
xoutd4 d4_logic VSS VSS VDD VDD dac4 sky130_fd_sc_hd__buf_2
xoutd3 d3_logic VSS VSS VDD VDD dac3 sky130_fd_sc_hd__buf_2
xoutd2 d2_logic VSS VSS VDD VDD dac2 sky130_fd_sc_hd__buf_2
xoutd1 d1_logic VSS VSS VDD VDD dac1 sky130_fd_sc_hd__buf_2
xoutd0 d0_logic VSS VSS VDD VDD dac0 sky130_fd_sc_hd__buf_2

* The range pin sets the four filter cells directly
xinrng range VSS VSS VDD VDD rng sky130_fd_sc_hd__buf_2

* Bias, tuning and references
xbias VDD VSS iref pd_rep ibn_cmfb1 ibn_cmfb2 ibn_cmfbr ibn_dac vxref vbp_f vbn_f vb8_f vbcp_f vbp_r vbn_r vb8_r vbcp_r bias_gen
xdac VDD VSS dac5 dac4 dac3 dac2 dac1 dac0 dac_half dac_quarter dac_eighth ibn_dac vxref vtune tune_dac
xhold VDD VSS cal_done vtune vtune_filter tune_hold
xladder VSS refp refn tap25p tap25n tap100p tap100n ref_ladder

* Replica
xrep VDD VSS vtune rep_rng refp refn tap25p tap25n tap100p tap100n chop preset park strobe cmp
+ vcm ibn_cmfbr vbp_r vbn_r vb8_r vbcp_r replica

* Filter, the last instance: the calibration benches leave it out, and every cell before it then
* draws the same mismatch as in the whole circuit
xfilter VDD VSS inp inn outp outn vcm vtune_filter rng ibn_cmfb1 ibn_cmfb2 vbp_f vbn_f vb8_f vbcp_f biquad

* Estimated wiring of the control lines
cwpreset preset VSS 10f
cwpark park VSS 10f
cwchop chop VSS 10f
cwstrobe strobe VSS 10f
cwreprng rep_rng VSS 10f
cwpdrep pd_rep VSS 10f
cwrng rng VSS 30f
.ends
