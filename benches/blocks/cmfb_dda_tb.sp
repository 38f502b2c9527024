* cmfb_dda bench, CM loop with a cascoded PMOS load and NMOS sink per side
* netlist first: xschem ... -N cmfb_dda.spice xschem/cmfb_dda.sch, then run from the repository root
* range: rng=0 is the 25 kHz range, rng=1 the 100 kHz range (4x load and sink)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt cmfb_dda VDD VSS outp outn vcm ibn vcmfb
.include build/xschem/cmfb_dda.spice
.ends

.param vsup=1.8 rng=0
.param isink={rng ? 1.5u : 0.375u}
.param wl={rng ? 2 : 1} ll={rng ? 4 : 8} wc={rng ? 4 : 1}
.temp 27

* supplies and references
vdd vdd 0 {vsup}
vdut vdd vdd_dut 0
vcm vcm 0 0.6
ibn vdd ibn 0.5u

xdut vdd_dut 0 outp_s outn_s vcm ibn vcmfb cmfb_dda

* wire estimate on vcmfb
cwire vcmfb 0 50f

* load stand-in per side: PMOS load at vcmfb, PMOS cascode, NMOS cascoded sink
xpl_p al_p vcmfb vdd vdd sky130_fd_pr__pfet_01v8 W={wl} L={ll} nf=1 ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}
xpc_p outp vpc al_p vdd sky130_fd_pr__pfet_01v8 W={wc} L=2 nf=1 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
xpl_n al_n vcmfb vdd vdd sky130_fd_pr__pfet_01v8 W={wl} L={ll} nf=1 ad={wl*0.29} as={wl*0.29} pd={2*wl+0.58} ps={2*wl+0.58}
xpc_n outn vpc al_n vdd sky130_fd_pr__pfet_01v8 W={wc} L=2 nf=1 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
xpb vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipb vpc 0 0.375u

xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
inb vdd nb {isink}
vnc vnc 0 1.0
xns_p as_p nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc_p outp vnc as_p 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns_n as_n nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc_n outn vnc as_n 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output node load and parasitics
cop outp 0 0.45p
con outn 0 0.45p

* differential drive: filter feedback stand-in and a sine current, 100 mV peak differential
rdiff outp outn 1meg
idiff outn outp dc 0 sin(0 0.1u {rng ? 100k : 25k} 20u)

* CM kick: 45 fC into each node at 5 us
ikp 0 outp pulse(0 4.5u 5u 1n 1n 10n 1)
ikn 0 outn pulse(0 4.5u 5u 1n 1n 10n 1)

* loop break at the sense inputs; gate load of the inputs kept on the output side in AC
lbp outp outp_s 1g
lbn outn outn_s 1g
cbp outp_s inj 1
cbn outn_s inj 1
vinj inj 0 dc 0 ac 1
cgp outp 0 30f
cgn outn 0 30f

.control
set num_threads=1
save all
op
let ivdd = i(vdut) + 0.5u
print v(vcmfb) v(outp) v(outn) ivdd
let cm_op = (v(outp)+v(outn))/2 - 0.6
print cm_op

ac dec 40 1 100meg
let cmo = (v(outp)+v(outn))/2
let tl = -cmo/v(inj)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac dc_gain find tdb at=1
meas ac ugf when tdb=0
meas ac ph_ugf find tph at=ugf
let pm = 180 + ph_ugf
print dc_gain ugf pm

* close the loop for the transient
alter lbp = 1n
alter lbn = 1n
alter cbp = 1e-18
alter cbn = 1e-18
alter cgp = 1e-18
alter cgn = 1e-18
tran 5n 60u
let cme = 1000*((v(outp)+v(outn))/2 - 0.6)
let vd = v(outp) - v(outn)
meas tran cm_pre find cme at=4.9u
meas tran cm_kick max cme from=5u to=6u
meas tran t_settle when cme=1 fall=last from=5u to=19u
meas tran cm_swing_avg avg cme from=20u to=60u
meas tran cm_swing_max max cme from=20u to=60u
meas tran cm_swing_min min cme from=20u to=60u
meas tran vd_pk max vd from=20u to=60u
let ts = t_settle - 5u
print cm_pre cm_kick ts cm_swing_avg cm_swing_max cm_swing_min vd_pk
.endc
.end
