* cmfb_dda bench: trim of one node pair against a cascoded fixed load, DC error and a CM charge step
* netlist first (make netlists), then run from the repository root

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt cmfb_dda VDD VSS outp outn vcm ibn vcmfb
.include build/xschem/cmfb_dda.spice
.ends

.param vsup=1.8 iload=0.375u
.temp 27

* supplies and references
vdd vdd 0 {vsup}
vdut vdd vdd_dut 0
vcm vcm 0 0.6
ibn vdd ibn 0.5u

xdut vdd_dut 0 outp outn vcm ibn vcmfb cmfb_dda

* cell stand-in per side: a cascoded PMOS load and a cascoded NMOS sink at equal currents
xpb vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipb vpb 0 {iload}
xpl_p al_p vpb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc_p outp vpc al_p vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl_n al_n vpb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc_n outn vpc al_n vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpc vpc 0 0.8
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
inb vdd nb {iload}
vnc vnc 0 1.14
xns_p as_p nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc_p outp vnc as_p 0 sky130_fd_pr__nfet_01v8 W=1.25 L=1 nf=1 ad=0.3625 as=0.3625 pd=2.98 ps=2.98
xns_n as_n nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc_n outn vnc as_n 0 sky130_fd_pr__nfet_01v8 W=1.25 L=1 nf=1 ad=0.3625 as=0.3625 pd=2.98 ps=2.98

* node capacitance of the outputs with their load, and a differential signal path
cop outp 0 0.4p
con outn 0 0.4p
rdiff outp outn 10meg
idiff outn outp dc 0 sin(0 5n 100k 20u)

* CM kick: 5 fC into each node at 5 us
ikp 0 outp pulse(0 1u 5u 1n 1n 5n 1)
ikn 0 outn pulse(0 1u 5u 1n 1n 5n 1)

.control
set num_threads=1
op
print v(outp) v(outn) v(vcmfb) -i(vdut)
tran 2n 40u
let cm = (v(outp) + v(outn))/2
meas tran cm_peak max cm from=5u to=10u
meas tran cm_end find cm at=4.9u
meas tran cm_late find cm at=15u
.endc
.end
