Dowtune supply current: calibration with the logic acting, then filtering in both ranges
.include ../spice/biquad.spice
.include ../spice/replica.spice
.include ../spice/dowtune.spice
.include ../spice/dowtune_logic.spice
.include fixture.spice

* Calibration ends at 424 us; the clock stops, then the range pin steps. cal_done must rise before
* the clock stops, or the windows would fall inside the calibration: done_s then fails to measure
* and the run stops.
.param tclk_stop=428u range0=0 range1=1 trange=457u supply_start=0

.control
set num_threads=1
save vdd cal_done vsupply#branch
tran 100n 492u
* Half the final supply as a number: inside .control, {0.5*vdd} reads the node vdd, not the parameter
let vhalf = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran done_s when v(cal_done)=$&vhalf rise=1 to=428u
let done_us = done_s * 1e6
meas tran i25 avg i(vsupply) from=442u to=457u
meas tran i100 avg i(vsupply) from=477u to=492u
let idd25_ua = -i25 * 1e6
let idd100_ua = -i100 * 1e6
let idd_ua = idd25_ua
if idd100_ua > idd25_ua
  let idd_ua = idd100_ua
end
print done_us idd25_ua idd100_ua idd_ua
.endc
.end
