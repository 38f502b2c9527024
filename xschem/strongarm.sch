v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/schgen.py from xschem/gen/strongarm.cell; edit that file, not this one.} -400 -420 0 0 0.25 0.25 {}
T {The preamplifier's offset is stored on CCP/CCN in every trial, so the latch sees the gain times the input and only its own offset divided by the gain.} -400 -390 0 0 0.25 0.25 {}
T {armed is high from the second window to the end of the trial; connect is high in the hold period only.} -400 -360 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=out}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=chop}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=park}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=vcm}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCHN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=chop_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=chop}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {inverter, min size} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MCHP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 lab=chop_b}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=chop}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {inverter, min size} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MSEN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=set}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=chop_b}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {NOR, set in the chopped window} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MSEN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=set}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=park}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {NOR, min size} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MSEP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l17 lab=set_m}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=chop_b}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VDD}
T {NOR series pair, 2x} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MSEP2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l21 lab=set}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=park}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l23 lab=set_m}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=VDD}
T {NOR series pair, 2x} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=MARN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l25 lab=armed}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l26 lab=chop_b}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l28 lab=VSS}
T {NOR latch, cleared while chop is low} 2560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 0 {name=MARN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l29 lab=armed}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l30 lab=armed_b}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l32 lab=VSS}
T {NOR latch, min size} 2980 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MARP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 lab=armed_m}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=chop_b}
C {devices/lab_pin.sym} 20 210 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 1 {name=l36 lab=VDD}
T {NOR series pair, 2x} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 240 0 0 {name=MARP2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 270 0 1 {name=l37 lab=armed}
C {devices/lab_pin.sym} 400 240 0 0 {name=l38 lab=armed_b}
C {devices/lab_pin.sym} 440 210 0 1 {name=l39 lab=armed_m}
C {devices/lab_pin.sym} 440 240 0 1 {name=l40 lab=VDD}
T {NOR series pair, 2x} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=MABN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 210 0 1 {name=l41 lab=armed_b}
C {devices/lab_pin.sym} 820 240 0 0 {name=l42 lab=set}
C {devices/lab_pin.sym} 860 270 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 860 240 0 1 {name=l44 lab=VSS}
T {NOR latch, min size} 880 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 240 0 0 {name=MABN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l45 lab=armed_b}
C {devices/lab_pin.sym} 1240 240 0 0 {name=l46 lab=armed}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l48 lab=VSS}
T {NOR latch, min size} 1300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 240 0 0 {name=MABP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l49 lab=armed_bm}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l50 lab=set}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l52 lab=VDD}
T {NOR series pair, 2x} 1720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=MABP2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l53 lab=armed_b}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l54 lab=armed}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l55 lab=armed_bm}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l56 lab=VDD}
T {NOR series pair, 2x} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 240 0 0 {name=MCON1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 210 0 1 {name=l57 lab=connect_b}
C {devices/lab_pin.sym} 2500 240 0 0 {name=l58 lab=armed}
C {devices/lab_pin.sym} 2540 270 0 1 {name=l59 lab=connect_m}
C {devices/lab_pin.sym} 2540 240 0 1 {name=l60 lab=VSS}
T {NAND series pair, 2x} 2560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 240 0 0 {name=MCON2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 210 0 1 {name=l61 lab=connect_m}
C {devices/lab_pin.sym} 2920 240 0 0 {name=l62 lab=park}
C {devices/lab_pin.sym} 2960 270 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2960 240 0 1 {name=l64 lab=VSS}
T {NAND series pair, 2x} 2980 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MCOP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 510 0 1 {name=l65 lab=connect_b}
C {devices/lab_pin.sym} -20 480 0 0 {name=l66 lab=armed}
C {devices/lab_pin.sym} 20 450 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 1 {name=l68 lab=VDD}
T {NAND, min size} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 480 0 0 {name=MCOP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 510 0 1 {name=l69 lab=connect_b}
C {devices/lab_pin.sym} 400 480 0 0 {name=l70 lab=park}
C {devices/lab_pin.sym} 440 450 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 440 480 0 1 {name=l72 lab=VDD}
T {NAND, min size} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MCIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 450 0 1 {name=l73 lab=connect}
C {devices/lab_pin.sym} 820 480 0 0 {name=l74 lab=connect_b}
C {devices/lab_pin.sym} 860 510 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 860 480 0 1 {name=l76 lab=VSS}
T {inverter, one delay after connect_b, so vcm lets go first} 880 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 480 0 0 {name=MCIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l77 lab=connect}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l78 lab=connect_b}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l80 lab=VDD}
T {inverter, min size} 1300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MSIP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l81 lab=gp}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l82 lab=connect}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l83 lab=inp}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l84 lab=VSS}
T {onto C_R in the hold period only, min size for small injection} 1720 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MSIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l85 lab=gn}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l86 lab=connect}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l87 lab=inn}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l88 lab=VSS}
T {same as MSIP} 2140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 480 0 0 {name=MSZP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 450 0 1 {name=l89 lab=gp}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l90 lab=connect_b}
C {devices/lab_pin.sym} 2540 510 0 1 {name=l91 lab=vcm}
C {devices/lab_pin.sym} 2540 480 0 1 {name=l92 lab=VSS}
T {preamplifier inputs on vcm for the auto-zero} 2560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 480 0 0 {name=MSZN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 450 0 1 {name=l93 lab=gn}
C {devices/lab_pin.sym} 2920 480 0 0 {name=l94 lab=connect_b}
C {devices/lab_pin.sym} 2960 510 0 1 {name=l95 lab=vcm}
C {devices/lab_pin.sym} 2960 480 0 1 {name=l96 lab=VSS}
T {same as MSZP} 2980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=RT W=1.41 L=257 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 690 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 0 750 0 0 {name=l98 lab=tp}
C {devices/lab_pin.sym} -20 720 0 0 {name=l99 lab=VSS}
T {tail degeneration, 7/5 of a bias segment for five fingers} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 720 0 0 {name=MT1 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 750 0 1 {name=l100 lab=tail}
C {devices/lab_pin.sym} 400 720 0 0 {name=l101 lab=vbp}
C {devices/lab_pin.sym} 440 690 0 1 {name=l102 lab=tp}
C {devices/lab_pin.sym} 440 720 0 1 {name=l103 lab=VDD}
T {tail finger, copy of the gm_cell finger, 0.5 uA} 460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 720 0 0 {name=MT2 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 750 0 1 {name=l104 lab=tail}
C {devices/lab_pin.sym} 820 720 0 0 {name=l105 lab=vbp}
C {devices/lab_pin.sym} 860 690 0 1 {name=l106 lab=tp}
C {devices/lab_pin.sym} 860 720 0 1 {name=l107 lab=VDD}
T {tail finger} 880 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 720 0 0 {name=MT3 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l108 lab=tail}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l109 lab=vbp}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l110 lab=tp}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l111 lab=VDD}
T {tail finger} 1300 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 720 0 0 {name=MT4 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l112 lab=tail}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l113 lab=vbp}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l114 lab=tp}
C {devices/lab_pin.sym} 1700 720 0 1 {name=l115 lab=VDD}
T {tail finger} 1720 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 720 0 0 {name=MPAP L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l116 lab=om}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l117 lab=gp}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l118 lab=tail}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l119 lab=tail}
T {lvt for 0.6 V input, weak inversion for gain} 2140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 720 0 0 {name=MPAN L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 750 0 1 {name=l120 lab=op}
C {devices/lab_pin.sym} 2500 720 0 0 {name=l121 lab=gn}
C {devices/lab_pin.sym} 2540 690 0 1 {name=l122 lab=tail}
C {devices/lab_pin.sym} 2540 720 0 1 {name=l123 lab=tail}
T {same as MPAP} 2560 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 720 0 0 {name=RLP W=0.35 L=756 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2940 690 0 0 {name=l124 lab=om}
C {devices/lab_pin.sym} 2940 750 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 2920 720 0 0 {name=l126 lab=VSS}
T {load, 0.7 V at 1 uA, gain about 11} 2980 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=RLN W=0.35 L=756 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l127 lab=op}
C {devices/lab_pin.sym} 0 990 0 0 {name=l128 lab=VSS}
C {devices/lab_pin.sym} -20 960 0 0 {name=l129 lab=VSS}
T {same as RLP} 40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 960 0 0 {name=CCP model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l130 lab=op}
C {devices/lab_pin.sym} 420 990 0 0 {name=l131 lab=lp}
T {170 fF, three times the latch gate} 460 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 960 0 0 {name=CCN model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 930 0 0 {name=l132 lab=om}
C {devices/lab_pin.sym} 840 990 0 0 {name=l133 lab=lm}
T {same as CCP} 880 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 960 0 0 {name=MT5 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l134 lab=vlb}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l135 lab=vbp}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l136 lab=tp}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l137 lab=VDD}
T {fifth finger, 0.5 uA into the latch bias diode} 1300 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 960 0 0 {name=MBIN L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l138 lab=vlb}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l139 lab=vlb}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l141 lab=VSS}
T {latch input level, the iref diode unit, about 0.73 V} 1720 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MRNP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l142 lab=lp}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l143 lab=armed_b}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l144 lab=vlb}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l145 lab=VSS}
T {transmission gate, opens at the second window} 2140 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 960 0 0 {name=MRPP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 990 0 1 {name=l146 lab=lp}
C {devices/lab_pin.sym} 2500 960 0 0 {name=l147 lab=armed}
C {devices/lab_pin.sym} 2540 930 0 1 {name=l148 lab=vlb}
C {devices/lab_pin.sym} 2540 960 0 1 {name=l149 lab=VDD}
T {transmission gate, min size} 2560 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 960 0 0 {name=MRNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 930 0 1 {name=l150 lab=lm}
C {devices/lab_pin.sym} 2920 960 0 0 {name=l151 lab=armed_b}
C {devices/lab_pin.sym} 2960 990 0 1 {name=l152 lab=vlb}
C {devices/lab_pin.sym} 2960 960 0 1 {name=l153 lab=VSS}
T {same as MRNP} 2980 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MRPN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l154 lab=lm}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l155 lab=armed}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l156 lab=vlb}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l157 lab=VDD}
T {same as MRPP} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=MBN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l158 lab=clkb}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l159 lab=strobe}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l161 lab=VSS}
T {strobe buffer, small load on the pin} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=MBP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l162 lab=clkb}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l163 lab=strobe}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l164 lab=VDD}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l165 lab=VDD}
T {strobe buffer, 2x for equal edges} 880 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MBN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l166 lab=clk}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l167 lab=clkb}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l169 lab=VSS}
T {drives tail and four resets} 1300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=MBP2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l170 lab=clk}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l171 lab=clkb}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l172 lab=VDD}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l173 lab=VDD}
T {drives tail and four resets} 1720 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MTAIL L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l174 lab=stail}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l175 lab=clk}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l177 lab=VSS}
T {tail switch, L=0.5 for lower leakage} 2140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 1200 0 0 {name=MINP L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1170 0 1 {name=l178 lab=xp}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l179 lab=lp}
C {devices/lab_pin.sym} 2540 1230 0 1 {name=l180 lab=stail}
C {devices/lab_pin.sym} 2540 1200 0 1 {name=l181 lab=VSS}
T {lvt for 0.73 V input, its offset divided by the preamplifier gain} 2560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 1200 0 0 {name=MINN L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1170 0 1 {name=l182 lab=xn}
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l183 lab=lm}
C {devices/lab_pin.sym} 2960 1230 0 1 {name=l184 lab=stail}
C {devices/lab_pin.sym} 2960 1200 0 1 {name=l185 lab=VSS}
T {same as MINP} 2980 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MLN1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l186 lab=latm}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l187 lab=latp}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l188 lab=xp}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l189 lab=VSS}
T {latch nfet, L=1 to keep its offset small} 40 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1440 0 0 {name=MLN2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1410 0 1 {name=l190 lab=latp}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l191 lab=latm}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l192 lab=xn}
C {devices/lab_pin.sym} 440 1440 0 1 {name=l193 lab=VSS}
T {latch nfet, same as MLN1} 460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1440 0 0 {name=MLP1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l194 lab=latm}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l195 lab=latp}
C {devices/lab_pin.sym} 860 1410 0 1 {name=l196 lab=VDD}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l197 lab=VDD}
T {latch pfet, L=1 to keep its offset small} 880 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1440 0 0 {name=MLP2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l198 lab=latp}
C {devices/lab_pin.sym} 1240 1440 0 0 {name=l199 lab=latm}
C {devices/lab_pin.sym} 1280 1410 0 1 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 1280 1440 0 1 {name=l201 lab=VDD}
T {latch pfet, same as MLP1} 1300 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1440 0 0 {name=MRP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=l202 lab=latm}
C {devices/lab_pin.sym} 1660 1440 0 0 {name=l203 lab=clk}
C {devices/lab_pin.sym} 1700 1410 0 1 {name=l204 lab=VDD}
C {devices/lab_pin.sym} 1700 1440 0 1 {name=l205 lab=VDD}
T {reset, min L} 1720 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1440 0 0 {name=MRP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l206 lab=latp}
C {devices/lab_pin.sym} 2080 1440 0 0 {name=l207 lab=clk}
C {devices/lab_pin.sym} 2120 1410 0 1 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 2120 1440 0 1 {name=l209 lab=VDD}
T {reset, min L} 2140 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1440 0 0 {name=MRP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1470 0 1 {name=l210 lab=xp}
C {devices/lab_pin.sym} 2500 1440 0 0 {name=l211 lab=clk}
C {devices/lab_pin.sym} 2540 1410 0 1 {name=l212 lab=VDD}
C {devices/lab_pin.sym} 2540 1440 0 1 {name=l213 lab=VDD}
T {reset of input drain, min L} 2560 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1440 0 0 {name=MRP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1470 0 1 {name=l214 lab=xn}
C {devices/lab_pin.sym} 2920 1440 0 0 {name=l215 lab=clk}
C {devices/lab_pin.sym} 2960 1410 0 1 {name=l216 lab=VDD}
C {devices/lab_pin.sym} 2960 1440 0 1 {name=l217 lab=VDD}
T {reset of input drain, min L} 2980 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MIN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l218 lab=dm}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l219 lab=latm}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l220 lab=VSS}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l221 lab=VSS}
T {low trip point, strong nfet} 40 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1680 0 0 {name=MIP1 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1710 0 1 {name=l222 lab=dm}
C {devices/lab_pin.sym} 400 1680 0 0 {name=l223 lab=latm}
C {devices/lab_pin.sym} 440 1650 0 1 {name=l224 lab=VDD}
C {devices/lab_pin.sym} 440 1680 0 1 {name=l225 lab=VDD}
T {low trip point, weak long pfet} 460 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1680 0 0 {name=MIN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1650 0 1 {name=l226 lab=dp}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l227 lab=latp}
C {devices/lab_pin.sym} 860 1710 0 1 {name=l228 lab=VSS}
C {devices/lab_pin.sym} 860 1680 0 1 {name=l229 lab=VSS}
T {same as MIN1} 880 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1680 0 0 {name=MIP2 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1710 0 1 {name=l230 lab=dp}
C {devices/lab_pin.sym} 1240 1680 0 0 {name=l231 lab=latp}
C {devices/lab_pin.sym} 1280 1650 0 1 {name=l232 lab=VDD}
C {devices/lab_pin.sym} 1280 1680 0 1 {name=l233 lab=VDD}
T {same as MIP1} 1300 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1680 0 0 {name=MSN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1650 0 1 {name=l234 lab=qb}
C {devices/lab_pin.sym} 1660 1680 0 0 {name=l235 lab=dm}
C {devices/lab_pin.sym} 1700 1710 0 1 {name=l236 lab=VSS}
C {devices/lab_pin.sym} 1700 1680 0 1 {name=l237 lab=VSS}
T {NOR set side, min size} 1720 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1680 0 0 {name=MSN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1650 0 1 {name=l238 lab=qb}
C {devices/lab_pin.sym} 2080 1680 0 0 {name=l239 lab=q}
C {devices/lab_pin.sym} 2120 1710 0 1 {name=l240 lab=VSS}
C {devices/lab_pin.sym} 2120 1680 0 1 {name=l241 lab=VSS}
T {NOR set side, min size} 2140 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1680 0 0 {name=MSP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1710 0 1 {name=l242 lab=sp1}
C {devices/lab_pin.sym} 2500 1680 0 0 {name=l243 lab=dm}
C {devices/lab_pin.sym} 2540 1650 0 1 {name=l244 lab=VDD}
C {devices/lab_pin.sym} 2540 1680 0 1 {name=l245 lab=VDD}
T {NOR set side, 2x for series pair} 2560 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1680 0 0 {name=MSP2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1710 0 1 {name=l246 lab=qb}
C {devices/lab_pin.sym} 2920 1680 0 0 {name=l247 lab=q}
C {devices/lab_pin.sym} 2960 1650 0 1 {name=l248 lab=sp1}
C {devices/lab_pin.sym} 2960 1680 0 1 {name=l249 lab=VDD}
T {NOR set side, 2x for series pair} 2980 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MSN3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l250 lab=q}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l251 lab=dp}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l252 lab=VSS}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l253 lab=VSS}
T {NOR reset side, mirrors set side} 40 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1920 0 0 {name=MSN4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l254 lab=q}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l255 lab=qb}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l256 lab=VSS}
C {devices/lab_pin.sym} 440 1920 0 1 {name=l257 lab=VSS}
T {NOR reset side, mirrors set side} 460 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1920 0 0 {name=MSP3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l258 lab=sp2}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l259 lab=dp}
C {devices/lab_pin.sym} 860 1890 0 1 {name=l260 lab=VDD}
C {devices/lab_pin.sym} 860 1920 0 1 {name=l261 lab=VDD}
T {NOR reset side, mirrors set side} 880 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1920 0 0 {name=MSP4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l262 lab=q}
C {devices/lab_pin.sym} 1240 1920 0 0 {name=l263 lab=qb}
C {devices/lab_pin.sym} 1280 1890 0 1 {name=l264 lab=sp2}
C {devices/lab_pin.sym} 1280 1920 0 1 {name=l265 lab=VDD}
T {NOR reset side, mirrors set side} 1300 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1920 0 0 {name=MON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1890 0 1 {name=l266 lab=out}
C {devices/lab_pin.sym} 1660 1920 0 0 {name=l267 lab=qb}
C {devices/lab_pin.sym} 1700 1950 0 1 {name=l268 lab=VSS}
C {devices/lab_pin.sym} 1700 1920 0 1 {name=l269 lab=VSS}
T {output inverter} 1720 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1920 0 0 {name=MOP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1950 0 1 {name=l270 lab=out}
C {devices/lab_pin.sym} 2080 1920 0 0 {name=l271 lab=qb}
C {devices/lab_pin.sym} 2120 1890 0 1 {name=l272 lab=VDD}
C {devices/lab_pin.sym} 2120 1920 0 1 {name=l273 lab=VDD}
T {output inverter} 2140 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1920 0 0 {name=MDN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1890 0 1 {name=l274 lab=qd}
C {devices/lab_pin.sym} 2500 1920 0 0 {name=l275 lab=q}
C {devices/lab_pin.sym} 2540 1950 0 1 {name=l276 lab=VSS}
C {devices/lab_pin.sym} 2540 1920 0 1 {name=l277 lab=VSS}
T {dummy load, keeps q and qb equal} 2560 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1920 0 0 {name=MDP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1950 0 1 {name=l278 lab=qd}
C {devices/lab_pin.sym} 2920 1920 0 0 {name=l279 lab=q}
C {devices/lab_pin.sym} 2960 1890 0 1 {name=l280 lab=VDD}
C {devices/lab_pin.sym} 2960 1920 0 1 {name=l281 lab=VDD}
T {dummy load, keeps q and qb equal} 2980 1860 0 0 0.2 0.2 {}
