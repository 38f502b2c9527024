* Calibration logic of Dowtune, co-simulated in Icarus through d_cosim

.subckt dowtune_logic VDD VSS clk rst_n range cmp preset park chop strobe rep_rng pd_rep half quarter eighth cal_done d5 d4 d3 d2 d1 d0

* Levels in and out
ain [clk rst_n range cmp] [dclk drst_n drange dcmp] dowtune_logic_in
acal [dclk drst_n drange dcmp] [dpreset dpark dchop dstrobe drep_rng dpd_rep dhalf dquarter deighth dcal_done dd5 dd4 dd3 dd2 dd1 dd0] dowtune_cal
aout [dpreset dpark dchop dstrobe drep_rng dpd_rep dhalf dquarter deighth dcal_done dd5 dd4 dd3 dd2 dd1 dd0]
+ [preset_level park_level chop_level strobe_level rep_rng_level pd_rep_level half_level quarter_level eighth_level cal_done_level d5_level d4_level d3_level d2_level d1_level d0_level] dowtune_logic_out

* Output stage on the logic's own supply. The logic is built from cells on VDD, so its outputs
* never rise above VDD; fixed bridge levels did during the supply ramp and stopped ngspice at ff.
bpreset preset VSS v = v(preset_level, VSS) * v(VDD, VSS)
bpark park VSS v = v(park_level, VSS) * v(VDD, VSS)
bchop chop VSS v = v(chop_level, VSS) * v(VDD, VSS)
bstrobe strobe VSS v = v(strobe_level, VSS) * v(VDD, VSS)
brep_rng rep_rng VSS v = v(rep_rng_level, VSS) * v(VDD, VSS)
bpd_rep pd_rep VSS v = v(pd_rep_level, VSS) * v(VDD, VSS)
bhalf half VSS v = v(half_level, VSS) * v(VDD, VSS)
bquarter quarter VSS v = v(quarter_level, VSS) * v(VDD, VSS)
beighth eighth VSS v = v(eighth_level, VSS) * v(VDD, VSS)
bcal_done cal_done VSS v = v(cal_done_level, VSS) * v(VDD, VSS)
bd5 d5 VSS v = v(d5_level, VSS) * v(VDD, VSS)
bd4 d4 VSS v = v(d4_level, VSS) * v(VDD, VSS)
bd3 d3 VSS v = v(d3_level, VSS) * v(VDD, VSS)
bd2 d2 VSS v = v(d2_level, VSS) * v(VDD, VSS)
bd1 d1 VSS v = v(d1_level, VSS) * v(VDD, VSS)
bd0 d0 VSS v = v(d0_level, VSS) * v(VDD, VSS)
.ends

.model dowtune_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model dowtune_logic_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.model dowtune_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dowtune_cal.vvp"]
