v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=l1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=l2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=l3 lab=outp}
C {devices/ipin.sym} -400 -540 0 0 {name=l4 lab=outn}
C {devices/ipin.sym} -400 -520 0 0 {name=l5 lab=vcm}
C {devices/ipin.sym} -400 -500 0 0 {name=l6 lab=ibn}
C {devices/opin.sym} -400 -480 0 0 {name=l7 lab=vcmfb}
T {Bias: ibn 0.5 uA into five unit diodes, 0.1 uA per pair tail} -400 -800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l8 lab=ibn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l9 lab=ibn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l11 lab=VSS}
T {ibn diode unit, L=8 for mirror match} 60 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 570 0 1 {name=l12 lab=ibn}
C {devices/lab_pin.sym} 180 600 0 0 {name=l13 lab=ibn}
C {devices/lab_pin.sym} 220 630 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l15 lab=VSS}
T {unit copy} 260 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN3 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l16 lab=ibn}
C {devices/lab_pin.sym} 380 600 0 0 {name=l17 lab=ibn}
C {devices/lab_pin.sym} 420 630 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l19 lab=VSS}
T {unit copy} 460 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN4 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 1 {name=l20 lab=ibn}
C {devices/lab_pin.sym} 580 600 0 0 {name=l21 lab=ibn}
C {devices/lab_pin.sym} 620 630 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l23 lab=VSS}
T {unit copy} 660 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN5 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l24 lab=ibn}
C {devices/lab_pin.sym} 780 600 0 0 {name=l25 lab=ibn}
C {devices/lab_pin.sym} 820 630 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l27 lab=VSS}
T {unit copy} 860 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN6 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l28 lab=pbias}
C {devices/lab_pin.sym} 980 600 0 0 {name=l29 lab=ibn}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l31 lab=VSS}
T {1:5 of ibn, 0.1 uA to PMOS ref} 1060 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MP1 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 980 400 0 0 {name=l33 lab=pbias}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l35 lab=VDD}
T {PMOS ref diode, same W/L as tails} 1060 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP2 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l38 lab=tailp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l39 lab=VDD}
T {tail 0.1 uA, L=8 for match} 60 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP3 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 620 30 0 1 {name=l42 lab=tailn}
C {devices/lab_pin.sym} 620 0 0 1 {name=l43 lab=VDD}
T {tail 0.1 uA, L=8 for match} 660 -20 0 0 0.15 0.15 {}
T {Sense pairs, outputs against vcm} -400 -780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 150 0 0 {name=MP4 L=10 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 120 0 1 {name=l44 lab=tailp}
C {devices/lab_pin.sym} -120 150 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} -80 180 0 1 {name=l46 lab=sum_out}
C {devices/lab_pin.sym} -80 150 0 1 {name=l47 lab=tailp}
T {lvt for 0.6 V input; long L, It/gm=0.24 V for +-60 mV range} -40 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 150 0 0 {name=MP5 L=10 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 120 0 1 {name=l48 lab=tailp}
C {devices/lab_pin.sym} 180 150 0 0 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 220 180 0 1 {name=l50 lab=vcmfb}
C {devices/lab_pin.sym} 220 150 0 1 {name=l51 lab=tailp}
T {matches MP4} 260 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 150 0 0 {name=MP6 L=10 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 120 0 1 {name=l52 lab=tailn}
C {devices/lab_pin.sym} 480 150 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 520 180 0 1 {name=l54 lab=sum_out}
C {devices/lab_pin.sym} 520 150 0 1 {name=l55 lab=tailn}
T {matches MP4} 560 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 150 0 0 {name=MP7 L=10 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 120 0 1 {name=l56 lab=tailn}
C {devices/lab_pin.sym} 780 150 0 0 {name=l57 lab=vcm}
C {devices/lab_pin.sym} 820 180 0 1 {name=l58 lab=vcmfb}
C {devices/lab_pin.sym} 820 150 0 1 {name=l59 lab=tailn}
T {matches MP4} 860 130 0 0 0.15 0.15 {}
T {Mirror load, output at vcmfb} -400 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MN7 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 320 0 1 {name=l60 lab=sum_out}
C {devices/lab_pin.sym} -20 350 0 0 {name=l61 lab=sum_out}
C {devices/lab_pin.sym} 20 380 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 20 350 0 1 {name=l63 lab=VSS}
T {L=8, low offset from Vds skew} 60 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MN8 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 320 0 1 {name=l64 lab=vcmfb}
C {devices/lab_pin.sym} 580 350 0 0 {name=l65 lab=sum_out}
C {devices/lab_pin.sym} 620 380 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 620 350 0 1 {name=l67 lab=VSS}
T {matches MN7} 660 330 0 0 0.15 0.15 {}
T {PI compensation, zero below the 25 kHz range crossover} -400 -740 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 100 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l68 lab=vcmfb}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l69 lab=rz1}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l70 lab=VSS}
T {Rz segment, sets crossover} 1330 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1450 100 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1450 70 0 0 {name=l71 lab=rz1}
C {devices/lab_pin.sym} 1450 130 0 0 {name=l72 lab=rz2}
C {devices/lab_pin.sym} 1430 100 0 0 {name=l73 lab=VSS}
T {Rz segment} 1480 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 100 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l74 lab=rz2}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l75 lab=rz3}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l76 lab=VSS}
T {Rz segment} 1630 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1750 100 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1750 70 0 0 {name=l77 lab=rz3}
C {devices/lab_pin.sym} 1750 130 0 0 {name=l78 lab=zc}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l79 lab=VSS}
T {Rz segment} 1780 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=C1 model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l80 lab=zc}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l81 lab=VDD}
T {Cc, bottom plate on VDD so vcmfb follows the supply} 1330 380 0 0 0.15 0.15 {}
