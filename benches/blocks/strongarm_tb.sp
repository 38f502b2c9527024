* strongarm decision, delay, offset staircase, kickback and idle current
* Written for tt, 1.8 V, 27 C. For ss use section ss, vsupply=1.7 and .temp 0, for ff section ff,
* vsupply=1.9 and .temp 70. The mismatch run uses section tt_mm with ".option seed=N" added.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsupply=1.8
.temp 27
.include ../../build/xschem/strongarm_sub.spice

.param vs={vsupply}
vss vss 0 0
vdd1 vdd1 0 {vs}
vdd2 vdd2 0 {vs}
vdd3 vdd3 0 {vs}

* strobe: seven slow strobes at 1 us, then a 200 ns staircase clock from 8 us
vs1 s1 0 pulse(0 {vs} 0.5u 1n 1n 0.499u 1u)
vs2 s2 0 pulse(0 {vs} 8u 1n 1n 0.099u 0.2u)
bsel strobe_src 0 v = time < 7.3e-6 ? v(s1) : (time < 32.2e-6 ? v(s2) : 0)
rstrobe strobe_src strobe 1k
cstrobe strobe 0 5f

* input: init at -5 mV, then +-0.2 mV at CM 0.6, 0.45 and 0.75, then -3 mV to +3 mV in 0.05 mV steps
bcm cm 0 v = time < 2.05e-6 ? 0.6 : (time < 4.05e-6 ? 0.45 : (time < 6.05e-6 ? 0.75 : 0.6))
bvd vd 0 v = time < 1.05e-6 ? -5e-3 : (time < 7.3e-6 ? 0.2e-3 * (1 - 2 * (floor((time - 0.05e-6) / 1e-6) - 2 * floor((time - 0.05e-6) / 2e-6))) : -3e-3 + 0.05e-3 * floor((time - 7.95e-6) / 0.2e-6))
bp srcp 0 v = v(cm) + v(vd) / 2
bn srcn 0 v = v(cm) - v(vd) / 2
rsp srcp inp 2k
rsn srcn inn 2k
cdiff inp inn 1.5p
cwp inp 0 20f
cwn inn 0 20f
x1 vdd1 vss inp inn strobe out strongarm
cout out 0 10f

* kickback onto a floating 1.5 pF
rkp kbp_src kp 1g
rkn kbn_src kn 1g
vkp kbp_src 0 0.6001
vkn kbn_src 0 0.5999
ckr kp kn 1.5p
ckp kp 0 50f
ckn kn 0 50f
x2 vdd2 vss kp kn strobe outk strongarm

* input capacitance in reset
vacp ap 0 dc 0.6 ac 1
van an 0 dc 0.6
x3 vdd3 vss ap an 0 out3 strongarm

.control
set num_threads=1
save v(out) v(strobe) v(inp) v(inn) v(kp) v(kn) i(vdd1) v(vd) v(vdd1)
ac lin 1 100k 100k
let cin_ff = -imag(vacp#branch) / (2 * 3.14159265 * 1e5) * 1e15
print cin_ff
tran 0.5n 35u 0 2n
meas tran vsup find v(vdd1) at=0.1u
let vh = vsup / 2
meas tran o1 find v(out) at=1.45u
meas tran o2 find v(out) at=2.45u
meas tran o3 find v(out) at=3.45u
meas tran o4 find v(out) at=4.45u
meas tran o5 find v(out) at=5.45u
meas tran o6 find v(out) at=6.45u
meas tran o7 find v(out) at=7.45u
meas tran d2 trig v(strobe) val=vh rise=2 targ v(out) val=vh td=1.5u cross=1
meas tran d3 trig v(strobe) val=vh rise=3 targ v(out) val=vh td=2.5u cross=1
meas tran d4 trig v(strobe) val=vh rise=4 targ v(out) val=vh td=3.5u cross=1
meas tran d5 trig v(strobe) val=vh rise=5 targ v(out) val=vh td=4.5u cross=1
meas tran d6 trig v(strobe) val=vh rise=6 targ v(out) val=vh td=5.5u cross=1
meas tran d7 trig v(strobe) val=vh rise=7 targ v(out) val=vh td=6.5u cross=1
let tflip = 0
meas tran tflip when v(out)=vh rise=1 td=8.1u
let vos_mv = -3 + 0.05 * floor((tflip - 7.95u) / 0.2u + 1e-6) - 0.025
if tflip < 8u
  echo offset out of the staircase range
  let vos_mv = 99
end
let tglitch = 0
meas tran tglitch when v(out)=vh fall=1 td=8.1u
if tglitch > 8.1u
  echo out falls during the staircase, so a decision glitched
end
print vos_mv
let kdiff = v(kp) - v(kn)
meas tran kd0 find kdiff at=0.45u
meas tran kd1 find kdiff at=0.99u
meas tran kd2 find kdiff at=1.45u
meas tran kc0 find v(kp) at=0.45u
meas tran kc1 find v(kp) at=0.99u
let kick_dm_mv = (kd1 - kd0) * 1e3
let kick_dm_after_reset_mv = (kd2 - kd0) * 1e3
meas tran kn0 find v(kn) at=0.45u
meas tran kn1 find v(kn) at=0.99u
let kick_cm_mv = ((kc1 + kn1) - (kc0 + kn0)) / 2 * 1e3
print kick_dm_mv kick_dm_after_reset_mv kick_cm_mv
meas tran idle_na avg i(vdd1) from=33u to=35u
let idle_na = -idle_na * 1e9
print idle_na
meas tran iavg_ua avg i(vdd1) from=8u to=32u
let iavg_ua = -iavg_ua * 1e6
print iavg_ua
.endc
.end
