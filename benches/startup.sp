Dowtune start-up: supply ramp with the logic acting, every output common mode into 10 mV of vcm
.include ../spice/biquad.spice
.include ../spice/replica.spice
.include ../spice/dowtune.spice
.include ../spice/dowtune_logic.spice
.include fixture.spice

* Reset is released at the ramp's end, as the port table allows
.param tramp=10u trelease=10u supply_start=0

* Worst common-mode error of filter nodes 1 and 2. The replica is no output of the IP, and its
* common mode steps at every trial switch, so it is left out; calib checks its codes after this ramp.
bcm1 error1 0 v = abs((v(xdut.xfilter.n1p) + v(xdut.xfilter.n1n))/2 - v(vcm))
bcm2 error2 0 v = abs((v(outp) + v(outn))/2 - v(vcm))
bcm cm_error 0 v = max(v(error1), v(error2))
rcm cm_error 0 1meg

.control
set num_threads=1
save cm_error cal_done vdd

* cal_done rises near 352 us. The filter's vtune then reaches the stored code within 0.1 mV by
* 390 us, so the run ends there.
tran 20n 390u
* Half the final supply as a number: inside .control, {0.5*vdd} reads the node vdd, not the parameter
let vhalf = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran done_us when v(cal_done)=$&vhalf rise=1
meas tran last_cross when v(cm_error)=0.01 cross=last
meas tran error_end_mv find v(cm_error) at=389u
meas tran peak_done_mv max v(cm_error) from=$&done_us to=390u
* Largest error from the row's limit, 100 us after the ramp's end, to the end
meas tran peak_late_mv max v(cm_error) from=110u to=390u
let done_us = done_us * 1e6
let error_end_mv = error_end_mv * 1e3
let peak_done_mv = peak_done_mv * 1e3
let peak_late_mv = peak_late_mv * 1e3
let settle_us = (last_cross - 10u) * 1e6
if error_end_mv > 10
  let settle_us = 1e6
end
print done_us peak_done_mv peak_late_mv error_end_mv settle_us
.endc
.end
