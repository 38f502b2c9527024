v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/schgen.py from xschem/gen/rep_switch.cell; edit that file, not this one.} -400 -420 0 0 0.25 0.25 {}
T {Switches of the replica integrator. The output switches alone open and close each integration window.} -400 -390 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=tap25p}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=tap25n}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=tap100p}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=tap100n}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=refp}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=refn}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=rep_rng}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=chop}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=preset}
C {devices/ipin.sym} -400 -80 0 0 {name=p12 lab=park}
C {devices/iopin.sym} -400 -60 0 0 {name=p13 lab=cinp}
C {devices/iopin.sym} -400 -40 0 0 {name=p14 lab=cinn}
C {devices/iopin.sym} -400 -20 0 0 {name=p15 lab=coutp}
C {devices/iopin.sym} -400 0 0 0 {name=p16 lab=coutn}
C {devices/iopin.sym} -400 20 0 0 {name=p17 lab=crp}
C {devices/iopin.sym} -400 40 0 0 {name=p18 lab=crn}
C {devices/iopin.sym} -400 60 0 0 {name=p19 lab=cr100p}
C {devices/iopin.sym} -400 80 0 0 {name=p20 lab=cr100n}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=rng_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=rep_rng}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {inverter, min size} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MIRP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 lab=rng_b}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=rep_rng}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {inverter, min size} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MICN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=chop_b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=chop}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {inverter, min size} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MICP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l13 lab=chop_b}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=chop}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {inverter, min size} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MSN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=win_s}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=park}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {NOR of park and chop, straight window} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MSN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=win_s}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=chop}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
T {NOR, min size} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MSP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l25 lab=win_s_m}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l26 lab=park}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l28 lab=VDD}
T {NOR series pair, 2x} 2560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 0 {name=MSP2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l29 lab=win_s}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l30 lab=chop}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l31 lab=win_s_m}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l32 lab=VDD}
T {NOR series pair, 2x} 2980 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MXN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 210 0 1 {name=l33 lab=win_x}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=park}
C {devices/lab_pin.sym} 20 270 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 240 0 1 {name=l36 lab=VSS}
T {NOR of park and chop_b, crossed window} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 240 0 0 {name=MXN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 210 0 1 {name=l37 lab=win_x}
C {devices/lab_pin.sym} 400 240 0 0 {name=l38 lab=chop_b}
C {devices/lab_pin.sym} 440 270 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 440 240 0 1 {name=l40 lab=VSS}
T {NOR, min size} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 0 {name=MXP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 270 0 1 {name=l41 lab=win_x_m}
C {devices/lab_pin.sym} 820 240 0 0 {name=l42 lab=park}
C {devices/lab_pin.sym} 860 210 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 860 240 0 1 {name=l44 lab=VDD}
T {NOR series pair, 2x} 880 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 240 0 0 {name=MXP2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l45 lab=win_x}
C {devices/lab_pin.sym} 1240 240 0 0 {name=l46 lab=chop_b}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l47 lab=win_x_m}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l48 lab=VDD}
T {NOR series pair, 2x} 1300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=MA1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l49 lab=tap25p}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l50 lab=rng_b}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l51 lab=ap}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l52 lab=VSS}
T {nfet only, taps sit 0.45 to 0.75 V} 1720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 240 0 0 {name=MA2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l53 lab=tap25n}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l54 lab=rng_b}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l55 lab=an}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l56 lab=VSS}
T {same as MA1} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 240 0 0 {name=MA3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 210 0 1 {name=l57 lab=tap100p}
C {devices/lab_pin.sym} 2500 240 0 0 {name=l58 lab=rep_rng}
C {devices/lab_pin.sym} 2540 270 0 1 {name=l59 lab=ap}
C {devices/lab_pin.sym} 2540 240 0 1 {name=l60 lab=VSS}
T {same as MA1} 2560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 240 0 0 {name=MA4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 210 0 1 {name=l61 lab=tap100n}
C {devices/lab_pin.sym} 2920 240 0 0 {name=l62 lab=rep_rng}
C {devices/lab_pin.sym} 2960 270 0 1 {name=l63 lab=an}
C {devices/lab_pin.sym} 2960 240 0 1 {name=l64 lab=VSS}
T {same as MA1} 2980 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l65 lab=ap}
C {devices/lab_pin.sym} -20 480 0 0 {name=l66 lab=chop_b}
C {devices/lab_pin.sym} 20 510 0 1 {name=l67 lab=cinp}
C {devices/lab_pin.sym} 20 480 0 1 {name=l68 lab=VSS}
T {gates only behind it, size is free} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=MI2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 450 0 1 {name=l69 lab=an}
C {devices/lab_pin.sym} 400 480 0 0 {name=l70 lab=chop_b}
C {devices/lab_pin.sym} 440 510 0 1 {name=l71 lab=cinn}
C {devices/lab_pin.sym} 440 480 0 1 {name=l72 lab=VSS}
T {same as MI1} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MI3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 450 0 1 {name=l73 lab=ap}
C {devices/lab_pin.sym} 820 480 0 0 {name=l74 lab=chop}
C {devices/lab_pin.sym} 860 510 0 1 {name=l75 lab=cinn}
C {devices/lab_pin.sym} 860 480 0 1 {name=l76 lab=VSS}
T {same as MI1} 880 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 480 0 0 {name=MI4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l77 lab=an}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l78 lab=chop}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l79 lab=cinp}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l80 lab=VSS}
T {same as MI1} 1300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MO1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l81 lab=coutp}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l82 lab=win_s}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l83 lab=crp}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l84 lab=VSS}
T {window switch, equal on both sides so injection cancels} 1720 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MO2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l85 lab=coutn}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l86 lab=win_s}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l87 lab=crn}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l88 lab=VSS}
T {same as MO1} 2140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 480 0 0 {name=MO3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 450 0 1 {name=l89 lab=coutp}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l90 lab=win_x}
C {devices/lab_pin.sym} 2540 510 0 1 {name=l91 lab=crn}
C {devices/lab_pin.sym} 2540 480 0 1 {name=l92 lab=VSS}
T {same as MO1} 2560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 480 0 0 {name=MO4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 450 0 1 {name=l93 lab=coutn}
C {devices/lab_pin.sym} 2920 480 0 0 {name=l94 lab=win_x}
C {devices/lab_pin.sym} 2960 510 0 1 {name=l95 lab=crp}
C {devices/lab_pin.sym} 2960 480 0 1 {name=l96 lab=VSS}
T {same as MO1} 2980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MK L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 1 {name=l97 lab=coutp}
C {devices/lab_pin.sym} -20 720 0 0 {name=l98 lab=park}
C {devices/lab_pin.sym} 20 750 0 1 {name=l99 lab=coutn}
C {devices/lab_pin.sym} 20 720 0 1 {name=l100 lab=VSS}
T {park: outputs shorted together, CMFB holds their level, no current into vcm} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 720 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 690 0 1 {name=l101 lab=crp}
C {devices/lab_pin.sym} 400 720 0 0 {name=l102 lab=preset}
C {devices/lab_pin.sym} 440 750 0 1 {name=l103 lab=refn}
C {devices/lab_pin.sym} 440 720 0 1 {name=l104 lab=VSS}
T {preset, settles 6 pF well inside a period} 460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 690 0 1 {name=l105 lab=crn}
C {devices/lab_pin.sym} 820 720 0 0 {name=l106 lab=preset}
C {devices/lab_pin.sym} 860 750 0 1 {name=l107 lab=refp}
C {devices/lab_pin.sym} 860 720 0 1 {name=l108 lab=VSS}
T {same as MP1, refp is the higher level} 880 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 720 0 0 {name=MR1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l109 lab=crp}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l110 lab=rep_rng}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l111 lab=cr100p}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l112 lab=VSS}
T {adds six units in the 100 kHz range} 1300 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=MR2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l113 lab=crn}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l114 lab=rep_rng}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l115 lab=cr100n}
C {devices/lab_pin.sym} 1700 720 0 1 {name=l116 lab=VSS}
T {same as MR1} 1720 660 0 0 0.2 0.2 {}
