Dowtune supply current: calibration with the logic acting, then filtering in both ranges
.include ../spice/biquad.spice
.include ../spice/replica.spice
.include ../spice/dowtune.spice
.include ../spice/dowtune_logic.spice
.include fixture.spice

* Calibration ends at 408 us; the clock stops, then the range pin steps
.param tclk_stop=412u range0=0 range1=1 trange=440u

.control
set num_threads=1
tran 20n 470u
meas tran done_us when v(cal_done)={0.5*vdd} rise=1
meas tran i25 avg i(vsupply) from=425u to=440u
meas tran i100 avg i(vsupply) from=455u to=470u
let idd25_ua = -i25 * 1e6
let idd100_ua = -i100 * 1e6
let idd_ua = idd25_ua
if idd100_ua > idd25_ua
  let idd_ua = idd100_ua
end
print idd25_ua idd100_ua idd_ua
.endc
.end
