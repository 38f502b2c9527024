v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/schgen.py from xschem/gen/tune_hold.cell; edit that file, not this one.} -400 -420 0 0 0.25 0.25 {}
T {Before cal_done MNH holds the filter's triode gates at VSS (F = 1), so the trial codes reach the replica alone.} -400 -390 0 0 0.25 0.25 {}
T {At cal_done MPS joins vfilter to vtune. Its on-resistance against CH and the eight triode gates of the four filter cells (about 3 pF) gives a time constant of 2 to 5 us, so no step of vtune reaches the filter's common modes fast.} -400 -360 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=done}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=vtune}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=vfilter}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=done_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=done}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {inverter, min size} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 lab=done_b}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=done}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {inverter, min size} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNH L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=vfilter}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=done_b}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {hold at VSS, L=1 for low leakage once open} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MPS L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l13 lab=vtune}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=done_b}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vfilter}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {slow switch, 0.7 to 1.5 Mohm at vtune 1.2 to 1.3 V over the corners; lvt keeps it on at the low codes} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=CH model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l17 lab=vfilter}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l18 lab=VSS}
T {1.8 pF, so the time constant does not hang on the triode gates' state} 1720 -60 0 0 0.2 0.2 {}
