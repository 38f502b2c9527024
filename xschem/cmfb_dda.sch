v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_dda: common-mode feedback of one node, a difference-difference amplifier with a fast and a slow trim} -1300 -560 0 0 0.5 0.5 {}
T {Sense pairs compare outp and outn with vcm; the vcm halves sum into the diode vcmfb, the output halves into the dump diode sum_out.
Each output gets a trim sink (a copy of the vcm-side current) against a fixed PMOS source of the same nominal current, cascoded at vcm.
The slow path integrates the vcm-side current against the dump-side current on vint and drives a second sink a side.} -1300 -510 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1450 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1450 -350 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -1450 -320 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -1450 -290 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -1450 -260 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -1450 -230 0 0 {name=p6 lab=ibn}
C {devices/opin.sym} -1450 -200 0 0 {name=p7 lab=vcmfb}

T {bias: ibn 0.5 uA into five unit diodes} -1280 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -1220 100 0 0 {name=MN1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -1140 100 0 0 {name=MN2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -1060 100 0 0 {name=MN3 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -980 100 0 0 {name=MN4 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -900 100 0 0 {name=MN5 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
N -1200 70 -1200 40 {lab=ibn}
N -1120 70 -1120 40 {lab=ibn}
N -1040 70 -1040 40 {lab=ibn}
N -960 70 -960 40 {lab=ibn}
N -880 70 -880 40 {lab=ibn}
N -1260 40 -1200 40 {lab=ibn}
N -1200 40 -1120 40 {lab=ibn}
N -1120 40 -1040 40 {lab=ibn}
N -1040 40 -960 40 {lab=ibn}
N -960 40 -880 40 {lab=ibn}
C {devices/lab_pin.sym} -1260 40 0 0 {name=l1 lab=ibn}
C {devices/lab_pin.sym} -1240 100 0 0 {name=l2 lab=ibn}
C {devices/lab_pin.sym} -1160 100 0 0 {name=l3 lab=ibn}
C {devices/lab_pin.sym} -1080 100 0 0 {name=l4 lab=ibn}
C {devices/lab_pin.sym} -1000 100 0 0 {name=l5 lab=ibn}
C {devices/lab_pin.sym} -920 100 0 0 {name=l6 lab=ibn}
C {devices/lab_pin.sym} -1200 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -1120 130 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -1040 130 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} -960 130 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -880 130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -1200 100 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} -1120 100 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} -1040 100 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -960 100 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -880 100 0 1 {name=l16 lab=VSS}
T {units, L=8 for mirror match} -1240 150 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} -720 -300 0 0 {name=MP1[2:1] L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -700 -330 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -700 -300 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -740 -300 0 0 {name=l19 lab=pbias}
T {PMOS reference diode, 0.1 uA a unit} -690 -360 0 0 0.15 0.15 {}
N -700 -270 -700 70 {lab=pbias}
C {devices/lab_pin.sym} -700 -100 0 0 {name=l20 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} -720 100 0 0 {name=MN6[2:1] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -740 100 0 0 {name=l21 lab=ibn}
C {devices/lab_pin.sym} -700 100 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -700 130 0 0 {name=l23 lab=VSS}
T {0.1 uA units to the reference} -690 150 0 0 0.15 0.15 {}

T {sense pairs} -560 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -520 -300 0 0 {name=MP2 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -500 -330 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} -500 -300 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -540 -300 0 0 {name=l26 lab=pbias}
T {tail 0.1 uA} -480 -320 0 0 0.15 0.15 {}
N -500 -270 -500 -240 {lab=tailp}
N -600 -240 -500 -240 {lab=tailp}
N -500 -240 -400 -240 {lab=tailp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 -210 0 0 {name=MP4 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -640 -210 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} -600 -210 0 1 {name=l28 lab=tailp}
T {lvt for 0.6 V, weak inversion;
16 um2 for offset} -700 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 -210 0 1 {name=MP5 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -360 -210 0 1 {name=l29 lab=vcm}
C {devices/lab_pin.sym} -400 -210 0 0 {name=l30 lab=tailp}
C {sky130_fd_pr/pfet_01v8.sym} -120 -300 0 0 {name=MP3 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -100 -330 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} -100 -300 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} -140 -300 0 0 {name=l33 lab=pbias}
N -100 -270 -100 -240 {lab=tailn}
N -200 -240 -100 -240 {lab=tailn}
N -100 -240 0 -240 {lab=tailn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -210 0 0 {name=MP6 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -240 -210 0 0 {name=l34 lab=outn}
C {devices/lab_pin.sym} -200 -210 0 1 {name=l35 lab=tailn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -210 0 1 {name=MP7 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 40 -210 0 1 {name=l36 lab=vcm}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l37 lab=tailn}
T {MP5 to MP7 match MP4} -180 -170 0 0 0.15 0.15 {}
N -600 -180 -600 -120 {lab=sum_out}
N -200 -180 -200 -120 {lab=sum_out}
N -600 -120 -200 -120 {lab=sum_out}
N -600 -120 -600 -90 {lab=sum_out}
C {devices/lab_pin.sym} -400 -120 0 0 {name=l38 lab=sum_out}
N -400 -180 -400 -150 {lab=vcmfb}
N 0 -180 0 -150 {lab=vcmfb}
N -400 -150 0 -150 {lab=vcmfb}
N 0 -150 100 -150 {lab=vcmfb}
N 100 -150 100 -90 {lab=vcmfb}
C {devices/lab_pin.sym} -300 -150 0 0 {name=l39 lab=vcmfb}
C {sky130_fd_pr/nfet_01v8.sym} -620 -60 0 0 {name=MN7 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -640 -60 0 0 {name=l40 lab=sum_out}
C {devices/lab_pin.sym} -600 -60 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} -600 -30 0 0 {name=l42 lab=VSS}
T {dump diode, same Vds as the vcm side} -580 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -60 0 0 {name=MN8 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 60 -60 0 0 {name=l43 lab=vcmfb}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l45 lab=VSS}
T {vcm-side diode, 0.1 uA; short,
so its pole sits far above the crossover} 120 -80 0 0 0.15 0.15 {}

T {trim, outp} 360 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -330 0 0 {name=MP8 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 -360 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 360 -330 0 0 {name=l48 lab=pbias}
T {fixed source, nominal trim current} 300 -400 0 0 0.15 0.15 {}
N 400 -300 400 -285 {lab=fsp}
N 400 -285 400 -270 {lab=fsp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -240 0 0 {name=MP10 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 360 -240 0 0 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 400 -240 0 1 {name=l50 lab=VDD}
T {source cascode at vcm, lvt
so MP8 keeps headroom at 1.7 V} 230 -200 0 0 0.15 0.15 {}
N 400 -210 400 -150 {lab=outp}
C {devices/lab_pin.sym} 400 -180 0 1 {name=l51 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -120 0 0 {name=MN11 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l52 lab=vcm}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l53 lab=VSS}
N 400 -90 400 -75 {lab=tsp}
N 400 -75 400 -60 {lab=tsp}
C {sky130_fd_pr/nfet_01v8.sym} 380 -30 0 0 {name=MN9 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l54 lab=vcmfb}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 400 0 0 0 {name=l56 lab=VSS}
T {trim sink, copy of MN8; MN11 is its
cascode at vcm, lvt and wide for 0.2 V} 240 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -330 0 1 {name=MP14[2:1] L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -360 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l59 lab=pbias}
N 500 -300 500 -285 {lab=fsp}
N 500 -285 400 -285 {lab=fsp}
T {slow trim source, 0.2 uA} 560 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -30 0 1 {name=MN15 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l60 lab=vint}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 500 0 0 1 {name=l62 lab=VSS}
N 500 -60 500 -75 {lab=tsp}
N 500 -75 400 -75 {lab=tsp}
T {slow trim sink, long
for low gm and noise} 560 -10 0 0 0.15 0.15 {}

T {trim, outn} 760 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -330 0 0 {name=MP9 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 -360 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l65 lab=pbias}
N 800 -300 800 -285 {lab=fsn}
N 800 -285 800 -270 {lab=fsn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -240 0 0 {name=MP11 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 -240 0 0 {name=l66 lab=vcm}
C {devices/lab_pin.sym} 800 -240 0 1 {name=l67 lab=VDD}
N 800 -210 800 -150 {lab=outn}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l68 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -120 0 0 {name=MN12 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 -120 0 0 {name=l69 lab=vcm}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l70 lab=VSS}
N 800 -90 800 -75 {lab=tsn}
N 800 -75 800 -60 {lab=tsn}
C {sky130_fd_pr/nfet_01v8.sym} 780 -30 0 0 {name=MN10 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l71 lab=vcmfb}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 -330 0 1 {name=MP15[2:1] L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 -360 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 940 -330 0 1 {name=l76 lab=pbias}
N 900 -300 900 -285 {lab=fsn}
N 900 -285 800 -285 {lab=fsn}
C {sky130_fd_pr/nfet_01v8.sym} 920 -30 0 1 {name=MN16 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l77 lab=vint}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 900 0 0 1 {name=l79 lab=VSS}
N 900 -60 900 -75 {lab=tsn}
N 900 -75 800 -75 {lab=tsn}
T {as the outp side} 960 -10 0 0 0.15 0.15 {}

T {slow trim integrator} -380 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -320 130 0 0 {name=MP12 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -300 100 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} -300 130 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -340 130 0 0 {name=l82 lab=icp}
T {diode of the copy} -460 160 0 0 0.15 0.15 {}
N -300 160 -300 190 {lab=icp}
C {devices/lab_pin.sym} -300 175 0 1 {name=l83 lab=icp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 220 0 0 {name=MN17 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -340 220 0 0 {name=l84 lab=vcm}
C {devices/lab_pin.sym} -300 220 0 1 {name=l85 lab=VSS}
N -300 250 -300 280 {lab=icc}
C {sky130_fd_pr/nfet_01v8.sym} -320 310 0 0 {name=MN13 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -340 310 0 0 {name=l86 lab=vcmfb}
C {devices/lab_pin.sym} -300 310 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} -300 340 0 0 {name=l88 lab=VSS}
T {copy of the vcm-side current, as MN8;
MN17 holds it near MN8's Vds} -460 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 130 0 0 {name=MP13 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -100 100 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} -100 130 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} -140 130 0 0 {name=l91 lab=icp}
N -100 160 -100 175 {lab=vint}
N -100 175 -100 190 {lab=vint}
N -100 175 40 175 {lab=vint}
N 40 175 40 220 {lab=vint}
N 40 220 60 220 {lab=vint}
C {devices/lab_pin.sym} 0 175 0 0 {name=l92 lab=vint}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 220 0 0 {name=MN18 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -140 220 0 0 {name=l93 lab=vcm}
C {devices/lab_pin.sym} -100 220 0 1 {name=l94 lab=VSS}
N -100 250 -100 280 {lab=isc}
C {sky130_fd_pr/nfet_01v8.sym} -120 310 0 0 {name=MN14 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -140 310 0 0 {name=l95 lab=sum_out}
C {devices/lab_pin.sym} -100 310 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} -100 340 0 0 {name=l97 lab=VSS}
T {copy of the dump-side current, as MN7,
so both copies carry the same Vds error} -100 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 220 0 0 {name=MC1[6:1] L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 100 190 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 100 220 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 100 250 0 1 {name=l100 lab=VSS}
T {gate capacitors, about 5 pF in all;
the slow path's zero near 50 kHz} 140 200 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -550 -240 0 0 {name=l101 lab=tailp}
C {devices/lab_pin.sym} -150 -240 0 0 {name=l102 lab=tailn}
C {devices/lab_pin.sym} 450 -285 0 0 {name=l103 lab=fsp}
C {devices/lab_pin.sym} 450 -75 0 0 {name=l104 lab=tsp}
C {devices/lab_pin.sym} 850 -285 0 0 {name=l105 lab=fsn}
C {devices/lab_pin.sym} 850 -75 0 0 {name=l106 lab=tsn}
C {devices/lab_pin.sym} -300 265 0 1 {name=l107 lab=icc}
C {devices/lab_pin.sym} -100 265 0 1 {name=l108 lab=isc}
