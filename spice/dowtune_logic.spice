* Calibration logic of Dowtune, co-simulated in Icarus through d_cosim

.subckt dowtune_logic VSS clk rst_n range cmp preset park chop strobe rep_rng pd_rep half quarter cal_done d5 d4 d3 d2 d1 d0

* Levels in and out
ain [clk rst_n range cmp] [dclk drst_n drange dcmp] dowtune_logic_in
acal [dclk drst_n drange dcmp] [dpreset dpark dchop dstrobe drep_rng dpd_rep dhalf dquarter dcal_done dd5 dd4 dd3 dd2 dd1 dd0] dowtune_cal
aout [dpreset dpark dchop dstrobe drep_rng dpd_rep dhalf dquarter dcal_done dd5 dd4 dd3 dd2 dd1 dd0]
+ [preset park chop strobe rep_rng pd_rep half quarter cal_done d5 d4 d3 d2 d1 d0] dowtune_logic_out
.ends

.model dowtune_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model dowtune_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model dowtune_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dowtune_cal.vvp"]
