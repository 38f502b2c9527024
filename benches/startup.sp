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
save cm_error
tran 20n 200u
meas tran last_cross when v(cm_error)=0.01 cross=last
meas tran error_end_mv find v(cm_error) at=199u
let error_end_mv = error_end_mv * 1e3
let settle_us = (last_cross - 10u) * 1e6
if error_end_mv > 10
  let settle_us = 1e6
end
print error_end_mv settle_us
.endc
.end
