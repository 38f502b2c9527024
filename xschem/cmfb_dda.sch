v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/schgen.py from xschem/gen/cmfb_dda.cell; edit that file, not this one.} -400 -420 0 0 0.25 0.25 {}
T {Bias: ibn 0.5 uA into five unit diodes, 0.1 uA per pair tail} -400 -390 0 0 0.25 0.25 {}
T {Sense pairs, outputs against vcm} -400 -360 0 0 0.25 0.25 {}
T {Mirror load, output at vcmfb} -400 -330 0 0 0.25 0.25 {}
T {PI compensation, zero below the 25 kHz range crossover} -400 -300 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=ibn}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=vcmfb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {ibn diode unit, L=8 for mirror match} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=ibn}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=ibn}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {unit copy} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN3 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=ibn}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=ibn}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {unit copy} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN4 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=ibn}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=ibn}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {unit copy} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MN5 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=ibn}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=ibn}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {unit copy} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN6 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=ibn}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
T {1:5 of ibn, 0.1 uA to PMOS ref} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MP1 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l28 lab=VDD}
T {PMOS ref diode, same W/L as tails} 2560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 0 {name=MP2 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l29 lab=tailp}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l32 lab=VDD}
T {tail 0.1 uA, L=8 for match} 2980 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MP3 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=tailn}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 20 210 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 1 {name=l36 lab=VDD}
T {tail 0.1 uA, L=8 for match} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 240 0 0 {name=MP4 L=10 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 270 0 1 {name=l37 lab=sum_out}
C {devices/lab_pin.sym} 400 240 0 0 {name=l38 lab=outp}
C {devices/lab_pin.sym} 440 210 0 1 {name=l39 lab=tailp}
C {devices/lab_pin.sym} 440 240 0 1 {name=l40 lab=tailp}
T {lvt for 0.6 V input; long L, It/gm=0.24 V for +-60 mV range} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 240 0 0 {name=MP5 L=10 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 270 0 1 {name=l41 lab=vcmfb}
C {devices/lab_pin.sym} 820 240 0 0 {name=l42 lab=vcm}
C {devices/lab_pin.sym} 860 210 0 1 {name=l43 lab=tailp}
C {devices/lab_pin.sym} 860 240 0 1 {name=l44 lab=tailp}
T {matches MP4} 880 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 240 0 0 {name=MP6 L=10 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l45 lab=sum_out}
C {devices/lab_pin.sym} 1240 240 0 0 {name=l46 lab=outn}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l47 lab=tailn}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l48 lab=tailn}
T {matches MP4} 1300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 240 0 0 {name=MP7 L=10 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l49 lab=vcmfb}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l50 lab=vcm}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l51 lab=tailn}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l52 lab=tailn}
T {matches MP4} 1720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 240 0 0 {name=MN7 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l53 lab=sum_out}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l54 lab=sum_out}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l56 lab=VSS}
T {long channel, low offset from Vds skew} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 240 0 0 {name=MN8 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 210 0 1 {name=l57 lab=vcmfb}
C {devices/lab_pin.sym} 2500 240 0 0 {name=l58 lab=sum_out}
C {devices/lab_pin.sym} 2540 270 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2540 240 0 1 {name=l60 lab=VSS}
T {matches MN7} 2560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 240 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2940 210 0 0 {name=l61 lab=vcmfb}
C {devices/lab_pin.sym} 2940 270 0 0 {name=l62 lab=rz1}
C {devices/lab_pin.sym} 2920 240 0 0 {name=l63 lab=VSS}
T {Rz segment, sets crossover} 2980 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l64 lab=rz1}
C {devices/lab_pin.sym} 0 510 0 0 {name=l65 lab=rz2}
C {devices/lab_pin.sym} -20 480 0 0 {name=l66 lab=VSS}
T {Rz segment} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 480 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 450 0 0 {name=l67 lab=rz2}
C {devices/lab_pin.sym} 420 510 0 0 {name=l68 lab=rz3}
C {devices/lab_pin.sym} 400 480 0 0 {name=l69 lab=VSS}
T {Rz segment} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 480 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 450 0 0 {name=l70 lab=rz3}
C {devices/lab_pin.sym} 840 510 0 0 {name=l71 lab=zc}
C {devices/lab_pin.sym} 820 480 0 0 {name=l72 lab=VSS}
T {Rz segment} 880 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 480 0 0 {name=C1 model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 450 0 0 {name=l73 lab=zc}
C {devices/lab_pin.sym} 1260 510 0 0 {name=l74 lab=VDD}
T {Cc, bottom plate on VDD so vcmfb follows the supply} 1300 420 0 0 0.2 0.2 {}
