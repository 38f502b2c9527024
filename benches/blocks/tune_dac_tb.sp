* tune_dac bench, code sweep, vxref tracking and settling into the ten triode gates of five gm cells
* netlist first: xschem ... -N tune_dac.spice xschem/tune_dac.sch, then run from the repository root
* Written for tt, 1.8 V and 27 C. For ss use section ss, vsup=1.7 and .temp 0, for ff section ff.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt tune_dac VDD VSS d5 d4 d3 d2 d1 d0 half quarter ibn vxref vtune
.include build/xschem/tune_dac.spice
.ends

.param vsup=1.8 vx=0.45
.temp 27

vdd vdd 0 {vsup}
vdut vdd vdd_dut 0
ibn vdd ibn 0.5u
vxref vxref 0 {vx}

* logic stand-ins, 1 kohm and 1 ns edges; test codes 0, 63, 31, 32, 31, 0 at 10 us steps
.param e=1n
vd5 d5s 0 dc 0 pwl(0 0 10u 0 {10u+e} {vsup} 20u {vsup} {20u+e} 0 30u 0 {30u+e} {vsup} 40u {vsup} {40u+e} 0)
vd4 d4s 0 dc 0 pwl(0 0 10u 0 {10u+e} {vsup} 30u {vsup} {30u+e} 0 40u 0 {40u+e} {vsup} 50u {vsup} {50u+e} 0)
vd3 d3s 0 dc 0 pwl(0 0 10u 0 {10u+e} {vsup} 30u {vsup} {30u+e} 0 40u 0 {40u+e} {vsup} 50u {vsup} {50u+e} 0)
vd2 d2s 0 dc 0 pwl(0 0 10u 0 {10u+e} {vsup} 30u {vsup} {30u+e} 0 40u 0 {40u+e} {vsup} 50u {vsup} {50u+e} 0)
vd1 d1s 0 dc 0 pwl(0 0 10u 0 {10u+e} {vsup} 30u {vsup} {30u+e} 0 40u 0 {40u+e} {vsup} 50u {vsup} {50u+e} 0)
vd0 d0s 0 dc 0 pwl(0 0 10u 0 {10u+e} {vsup} 30u {vsup} {30u+e} 0 40u 0 {40u+e} {vsup} 50u {vsup} {50u+e} 0)
vhf hfs 0 dc 0
vqt qts 0 dc 0
rd5 d5s d5 1k
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k
rhf hfs half 1k
rqt qts quarter 1k

xdut vdd_dut 0 d5 d4 d3 d2 d1 d0 half quarter ibn vxref vtune tune_dac

* MN10 and MN11 of the five gm cells, channel at the X level, plus a wire estimate
xl0 vxref vtune vxref 0 sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xl1 vxref vtune vxref 0 sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xl2 vxref vtune vxref 0 sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xl3 vxref vtune vxref 0 sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xl4 vxref vtune vxref 0 sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xl5 vxref vtune vxref 0 sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xl6 vxref vtune vxref 0 sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xl7 vxref vtune vxref 0 sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xl8 vxref vtune vxref 0 sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xl9 vxref vtune vxref 0 sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
cwire vtune 0 50f

.control
set num_threads=1
save v(xdut.c_g1) v(xdut.c_g7) v(xdut.c_d0) @m.xdut.xmpc_g1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmpc_g7.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmpc_d0_0.msky130_fd_pr__pfet_01v8[vdsat] v(vtune) v(xdut.xcopy) v(xdut.vbase) v(xdut.vfoot) v(xdut.shift) i(vdut) @m.xl0.msky130_fd_pr__nfet_01v8[vth]
let vs = @vdd[dc]
let vx = @vxref[dc]

* static sweep: codes 0 to 63 with half off, half on, and quarter on
let vov = vector(192)
let isup = vector(192)
let vxc = vector(192)
let ovlo = vector(3)
let ovhi = vector(3)
let vthi = vector(3)
let sat_g1 = vector(1)
let sat_g7 = vector(1)
let sat_d0 = vector(1)
let vtune63 = vector(1)
let k = 0
while k < 192
  let c = k % 64
  let lv = vs * (floor(k / 64) = 1)
  alter vhf dc = $&lv
  let lv = vs * (floor(k / 64) = 2)
  alter vqt dc = $&lv
  let lv = vs * (floor(c / 32) % 2)
  alter vd5 dc = $&lv
  let lv = vs * (floor(c / 16) % 2)
  alter vd4 dc = $&lv
  let lv = vs * (floor(c / 8) % 2)
  alter vd3 dc = $&lv
  let lv = vs * (floor(c / 4) % 2)
  alter vd2 dc = $&lv
  let lv = vs * (floor(c / 2) % 2)
  alter vd1 dc = $&lv
  let lv = vs * (c % 2)
  alter vd0 dc = $&lv
  op
  let vov[k] = v(vtune) - vx - @m.xl0.msky130_fd_pr__nfet_01v8[vth]
  let isup[k] = i(vdut) + 0.5u
  let vxc[k] = v(xdut.xcopy) - vx
  if k = 63
    let sat_g1[0] = vs - v(xdut.c_g1) - @m.xdut.xmpc_g1.msky130_fd_pr__pfet_01v8[vdsat]
    let sat_g7[0] = vs - v(xdut.c_g7) - @m.xdut.xmpc_g7.msky130_fd_pr__pfet_01v8[vdsat]
    let sat_d0[0] = vs - v(xdut.c_d0) - @m.xdut.xmpc_d0_0.msky130_fd_pr__pfet_01v8[vdsat]
    let vtune63[0] = v(vtune)
  end
  destroy op1
  let k = k + 1
end
let lsb = (vov[63] - vov[0]) / 63
let dnl = vector(63)
let inl = vector(64)
let halfstep = vector(64)
let quarterstep = vector(64)
let k = 0
while k < 63
  let dnl[k] = (vov[k + 1] - vov[k]) / lsb - 1
  let k = k + 1
end
let k = 0
while k < 64
  let inl[k] = (vov[k] - vov[0]) / lsb - k
  let halfstep[k] = (vov[k + 64] - vov[k]) / lsb
  let quarterstep[k] = (vov[k + 128] - vov[k]) / lsb
  let k = k + 1
end
let vov0 = vov[0]
let vov63 = vov[63]
let span = vov[63] - vov[0]
let dnl_max = vecmax(abs(dnl))
let inl_max = vecmax(abs(inl))
let half_min = vecmin(halfstep)
let half_max = vecmax(halfstep)
let quarter_min = vecmin(quarterstep)
let quarter_max = vecmax(quarterstep)
let isup_min = vecmin(isup)
let isup_max = vecmax(isup)
let xcopy_err = vecmax(abs(vxc))
let sat_min = sat_g1
if sat_g7 < sat_min
  let sat_min = sat_g7
end
if sat_d0 < sat_min
  let sat_min = sat_d0
end
print vov0 vov63 vtune63 lsb span dnl_max inl_max half_min half_max quarter_min quarter_max
print isup_min isup_max xcopy_err sat_g1 sat_g7 sat_d0 sat_min
print dnl inl

* vxref tracking at codes 0 and 63
alter vhf dc = 0
alter vqt dc = 0
let j = 0
foreach vxv 0.3 0.45 0.6
  alter vxref dc = $vxv
  alter vd5 dc = 0
  alter vd4 dc = 0
  alter vd3 dc = 0
  alter vd2 dc = 0
  alter vd1 dc = 0
  alter vd0 dc = 0
  op
  let ovlo[j] = v(vtune) - $vxv - @m.xl0.msky130_fd_pr__nfet_01v8[vth]
  alter vd5 dc = $&vs
  alter vd4 dc = $&vs
  alter vd3 dc = $&vs
  alter vd2 dc = $&vs
  alter vd1 dc = $&vs
  alter vd0 dc = $&vs
  op
  let ovhi[j] = v(vtune) - $vxv - @m.xl0.msky130_fd_pr__nfet_01v8[vth]
  let vthi[j] = v(vtune)
  let j = j + 1
end
let spanx = ovhi - ovlo
echo vxref 0.3 0.45 0.6
print ovlo ovhi spanx vthi

* settling after code steps, 0.8 mV band
alter vxref dc = $&vx
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
tran 2n 60u
let vt = v(vtune)
meas tran v0 find vt at=9.9u
meas tran v63 find vt at=19.9u
meas tran v31 find vt at=29.9u
meas tran v32 find vt at=39.9u
meas tran v31b find vt at=49.9u
meas tran v0b find vt at=59.9u
let e1 = abs(vt - v63)
let e2 = abs(vt - v31)
let e3 = abs(vt - v32)
let e4 = abs(vt - v31b)
let e5 = abs(vt - v0b)
meas tran t1 when e1=0.8m cross=last from=10u to=19.9u
meas tran t2 when e2=0.8m cross=last from=20u to=29.9u
meas tran t3 when e3=0.8m cross=last from=30u to=39.9u
meas tran t4 when e4=0.8m cross=last from=40u to=49.9u
meas tran t5 when e5=0.8m cross=last from=50u to=59.9u
let ts_0_63 = t1 - 10u
let ts_63_31 = t2 - 20u
let ts_31_32 = t3 - 30u
let ts_32_31 = t4 - 40u
let ts_31_0 = t5 - 50u
print ts_0_63 ts_63_31 ts_31_32 ts_32_31 ts_31_0
.endc
.end
