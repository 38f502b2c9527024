* Logic stand-in for .ac, .noise and held transients: calibration done, a code held by sources
* The transistor netlist around it is the same as with the co-simulated logic, so a mismatch
* sample draws the same devices.

* The supply and bias stand at their full values from time 0 (see the fixture)
.param hold_code=32 hold_half=1 hold_quarter=0 hold_eighth=1 supply_start={vdd}

.subckt dowtune_logic VDD VSS clk rst_n range cmp preset park chop strobe rep_rng pd_rep half quarter eighth cal_done d5 d4 d3 d2 d1 d0
vpreset preset VSS 0
vpark park VSS {vdd}
vchop chop VSS 0
vstrobe strobe VSS 0
vrep_rng rep_rng VSS 0
vpd_rep pd_rep VSS {vdd}
vhalf half VSS {vdd*hold_half}
vquarter quarter VSS {vdd*hold_quarter}
veighth eighth VSS {vdd*hold_eighth}
vcal_done cal_done VSS {vdd}
vd5 d5 VSS {vdd*(floor(hold_code/32) - 2*floor(hold_code/64))}
vd4 d4 VSS {vdd*(floor(hold_code/16) - 2*floor(hold_code/32))}
vd3 d3 VSS {vdd*(floor(hold_code/8) - 2*floor(hold_code/16))}
vd2 d2 VSS {vdd*(floor(hold_code/4) - 2*floor(hold_code/8))}
vd1 d1 VSS {vdd*(floor(hold_code/2) - 2*floor(hold_code/4))}
vd0 d0 VSS {vdd*(hold_code - 2*floor(hold_code/2))}
.ends
