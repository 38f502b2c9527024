v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/schgen.py from xschem/gen/cmfb_dda.cell; edit that file, not this one.} -400 -420 0 0 0.25 0.25 {}
T {Bias: ibn 0.5 uA into five unit diodes, 0.2 uA to the PMOS reference} -400 -390 0 0 0.25 0.25 {}
T {Sense pairs, outputs against vcm; the vcm halves sum into the diode vcmfb} -400 -360 0 0 0.25 0.25 {}
T {Trim: a copy of the vcm-side current sinks from each output against a fixed PMOS source of the same nominal current} -400 -330 0 0 0.25 0.25 {}
T {Injection devices are cascoded at vcm so they do not lower the integrators' output resistance} -400 -300 0 0 0.25 0.25 {}
T {Slow trim: vint integrates the vcm-side current against the dump-side current and drives a second sink a side, so the common mode settles on vcm whatever the cells' load error} -400 -270 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=outn}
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN6_1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=ibn}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
T {0.1 uA unit to the PMOS reference} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=MN6_2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l26 lab=ibn}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l28 lab=VSS}
T {0.1 uA unit to the PMOS reference} 2560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 0 {name=MP1_1 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l29 lab=pbias}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l32 lab=VDD}
T {PMOS reference diode unit, 0.1 uA} 2980 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MP1_2 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=pbias}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 20 210 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 1 {name=l36 lab=VDD}
T {PMOS reference diode unit} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 240 0 0 {name=MP2 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 270 0 1 {name=l37 lab=tailp}
C {devices/lab_pin.sym} 400 240 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 440 210 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 440 240 0 1 {name=l40 lab=VDD}
T {tail 0.1 uA, one reference unit} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 0 {name=MP3 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 270 0 1 {name=l41 lab=tailn}
C {devices/lab_pin.sym} 820 240 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 860 210 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 860 240 0 1 {name=l44 lab=VDD}
T {tail 0.1 uA, one reference unit} 880 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 240 0 0 {name=MP4 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l45 lab=sum_out}
C {devices/lab_pin.sym} 1240 240 0 0 {name=l46 lab=outp}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l47 lab=tailp}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l48 lab=tailp}
T {lvt for the 0.6 V input, weak inversion for gm, 16 um2 for offset} 1300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 240 0 0 {name=MP5 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l49 lab=vcmfb}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l50 lab=vcm}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l51 lab=tailp}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l52 lab=tailp}
T {matches MP4} 1720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 240 0 0 {name=MP6 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l53 lab=sum_out}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l54 lab=outn}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l55 lab=tailn}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l56 lab=tailn}
T {matches MP4} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 240 0 0 {name=MP7 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 270 0 1 {name=l57 lab=vcmfb}
C {devices/lab_pin.sym} 2500 240 0 0 {name=l58 lab=vcm}
C {devices/lab_pin.sym} 2540 210 0 1 {name=l59 lab=tailn}
C {devices/lab_pin.sym} 2540 240 0 1 {name=l60 lab=tailn}
T {matches MP4} 2560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 240 0 0 {name=MN7 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 210 0 1 {name=l61 lab=sum_out}
C {devices/lab_pin.sym} 2920 240 0 0 {name=l62 lab=sum_out}
C {devices/lab_pin.sym} 2960 270 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2960 240 0 1 {name=l64 lab=VSS}
T {dump diode, same Vds as the vcm side} 2980 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN8 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l65 lab=vcmfb}
C {devices/lab_pin.sym} -20 480 0 0 {name=l66 lab=vcmfb}
C {devices/lab_pin.sym} 20 510 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 1 {name=l68 lab=VSS}
T {vcm-side diode, 0.1 uA, short so its pole sits far above the crossover} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=MN9 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 450 0 1 {name=l69 lab=tsp}
C {devices/lab_pin.sym} 400 480 0 0 {name=l70 lab=vcmfb}
C {devices/lab_pin.sym} 440 510 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 440 480 0 1 {name=l72 lab=VSS}
T {trim sink, copy of MN8} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 480 0 0 {name=MN11 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 450 0 1 {name=l73 lab=outp}
C {devices/lab_pin.sym} 820 480 0 0 {name=l74 lab=vcm}
C {devices/lab_pin.sym} 860 510 0 1 {name=l75 lab=tsp}
C {devices/lab_pin.sym} 860 480 0 1 {name=l76 lab=VSS}
T {sink cascode at vcm, lvt and wide so MN9 keeps 0.2 V} 880 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 480 0 0 {name=MP8 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l77 lab=fsp}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l78 lab=pbias}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l80 lab=VDD}
T {fixed source, one reference unit, nominal trim current} 1300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 480 0 0 {name=MP10 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l81 lab=outp}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l82 lab=vcm}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l83 lab=fsp}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l84 lab=VDD}
T {source cascode at vcm, lvt so MP8 keeps headroom at 1.7 V} 1720 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MN10 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l85 lab=tsn}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l86 lab=vcmfb}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l88 lab=VSS}
T {trim sink, copy of MN8} 2140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 480 0 0 {name=MN12 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 450 0 1 {name=l89 lab=outn}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l90 lab=vcm}
C {devices/lab_pin.sym} 2540 510 0 1 {name=l91 lab=tsn}
C {devices/lab_pin.sym} 2540 480 0 1 {name=l92 lab=VSS}
T {sink cascode at vcm, as MN11} 2560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 480 0 0 {name=MP9 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 510 0 1 {name=l93 lab=fsn}
C {devices/lab_pin.sym} 2920 480 0 0 {name=l94 lab=pbias}
C {devices/lab_pin.sym} 2960 450 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2960 480 0 1 {name=l96 lab=VDD}
T {fixed source, one reference unit} 2980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=MP11 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 750 0 1 {name=l97 lab=outn}
C {devices/lab_pin.sym} -20 720 0 0 {name=l98 lab=vcm}
C {devices/lab_pin.sym} 20 690 0 1 {name=l99 lab=fsn}
C {devices/lab_pin.sym} 20 720 0 1 {name=l100 lab=VDD}
T {source cascode at vcm, as MP10} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 720 0 0 {name=MN13 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 690 0 1 {name=l101 lab=icc}
C {devices/lab_pin.sym} 400 720 0 0 {name=l102 lab=vcmfb}
C {devices/lab_pin.sym} 440 750 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 440 720 0 1 {name=l104 lab=VSS}
T {integrator copy of the vcm-side current, same as MN8} 460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 720 0 0 {name=MN17 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 690 0 1 {name=l105 lab=icp}
C {devices/lab_pin.sym} 820 720 0 0 {name=l106 lab=vcm}
C {devices/lab_pin.sym} 860 750 0 1 {name=l107 lab=icc}
C {devices/lab_pin.sym} 860 720 0 1 {name=l108 lab=VSS}
T {cascode at vcm, keeps MN13 near MN8's Vds} 880 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 720 0 0 {name=MP12 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l109 lab=icp}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l110 lab=icp}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l112 lab=VDD}
T {diode of the copy, one reference unit} 1300 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 720 0 0 {name=MP13 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l113 lab=vint}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l114 lab=icp}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1700 720 0 1 {name=l116 lab=VDD}
T {sources the copy into vint} 1720 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 720 0 0 {name=MN14 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l117 lab=isc}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l118 lab=sum_out}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l120 lab=VSS}
T {copy of the dump-side current, same as MN7, so both copies carry the same Vds error} 2140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 720 0 0 {name=MN18 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 690 0 1 {name=l121 lab=vint}
C {devices/lab_pin.sym} 2500 720 0 0 {name=l122 lab=vcm}
C {devices/lab_pin.sym} 2540 750 0 1 {name=l123 lab=isc}
C {devices/lab_pin.sym} 2540 720 0 1 {name=l124 lab=VSS}
T {cascode at vcm, as MN17} 2560 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 720 0 0 {name=MC1_1 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 690 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 2920 720 0 0 {name=l126 lab=vint}
C {devices/lab_pin.sym} 2960 750 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2960 720 0 1 {name=l128 lab=VSS}
T {integrator gate cap, six of these make about 5 pF and put the slow path's zero near 50 kHz} 2980 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MC1_2 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} -20 960 0 0 {name=l130 lab=vint}
C {devices/lab_pin.sym} 20 990 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 960 0 1 {name=l132 lab=VSS}
T {integrator gate cap} 40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 960 0 0 {name=MC1_3 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 930 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 400 960 0 0 {name=l134 lab=vint}
C {devices/lab_pin.sym} 440 990 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 440 960 0 1 {name=l136 lab=VSS}
T {integrator gate cap} 460 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=MC1_4 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 930 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 820 960 0 0 {name=l138 lab=vint}
C {devices/lab_pin.sym} 860 990 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 860 960 0 1 {name=l140 lab=VSS}
T {integrator gate cap} 880 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 960 0 0 {name=MC1_5 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l142 lab=vint}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l144 lab=VSS}
T {integrator gate cap} 1300 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 960 0 0 {name=MC1_6 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l146 lab=vint}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l148 lab=VSS}
T {integrator gate cap} 1720 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MN15 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l149 lab=tsp}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l150 lab=vint}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l152 lab=VSS}
T {slow trim sink, long so its gm and noise stay low} 2140 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 960 0 0 {name=MP14_1 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 990 0 1 {name=l153 lab=fsp}
C {devices/lab_pin.sym} 2500 960 0 0 {name=l154 lab=pbias}
C {devices/lab_pin.sym} 2540 930 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 2540 960 0 1 {name=l156 lab=VDD}
T {slow trim fixed source, 0.2 uA in two reference units} 2560 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 960 0 0 {name=MP14_2 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 990 0 1 {name=l157 lab=fsp}
C {devices/lab_pin.sym} 2920 960 0 0 {name=l158 lab=pbias}
C {devices/lab_pin.sym} 2960 930 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 2960 960 0 1 {name=l160 lab=VDD}
T {slow trim fixed source} 2980 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN16 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l161 lab=tsn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l162 lab=vint}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l164 lab=VSS}
T {slow trim sink, as MN15} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=MP15_1 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l165 lab=fsn}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l166 lab=pbias}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l168 lab=VDD}
T {slow trim fixed source} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=MP15_2 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l169 lab=fsn}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l170 lab=pbias}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l172 lab=VDD}
T {slow trim fixed source} 880 1140 0 0 0.2 0.2 {}
