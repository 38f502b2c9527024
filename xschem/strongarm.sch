v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=strobe}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 lab=VSS}
T {strobe buffer, small load on the pin} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MBP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 400 0 0 0 {name=l12 lab=strobe}
C {devices/lab_pin.sym} 440 30 0 1 {name=l13 lab=clkb}
C {devices/lab_pin.sym} 440 0 0 1 {name=l14 lab=VDD}
T {strobe buffer, 2x for equal edges} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MBN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l15 lab=clk}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=clkb}
C {devices/lab_pin.sym} 860 30 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l18 lab=VSS}
T {drives tail and four resets} 930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MBP2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l20 lab=clkb}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l21 lab=clk}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l22 lab=VDD}
T {drives tail and four resets} 1350 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MTAIL L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l24 lab=clk}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l26 lab=VSS}
T {tail switch, L=0.5 for lower leakage} 1770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MINP L=4.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l27 lab=xp}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l28 lab=inp}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l30 lab=VSS}
T {input, lvt for CM 0.45 V at ss, area for offset} 2190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=MINN L=4.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l31 lab=xn}
C {devices/lab_pin.sym} -20 220 0 0 {name=l32 lab=inn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 20 220 0 1 {name=l34 lab=VSS}
T {input, same as MINP} 90 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MLN1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 190 0 1 {name=l35 lab=latm}
C {devices/lab_pin.sym} 400 220 0 0 {name=l36 lab=latp}
C {devices/lab_pin.sym} 440 250 0 1 {name=l37 lab=xp}
C {devices/lab_pin.sym} 440 220 0 1 {name=l38 lab=VSS}
T {latch nfet, L=1 to keep its offset small} 510 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MLN2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 190 0 1 {name=l39 lab=latp}
C {devices/lab_pin.sym} 820 220 0 0 {name=l40 lab=latm}
C {devices/lab_pin.sym} 860 250 0 1 {name=l41 lab=xn}
C {devices/lab_pin.sym} 860 220 0 1 {name=l42 lab=VSS}
T {latch nfet, same as MLN1} 930 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MLP1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l44 lab=latp}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l45 lab=latm}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l46 lab=VDD}
T {latch pfet, L=1 to keep its offset small} 1350 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 220 0 0 {name=MLP2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l48 lab=latm}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l49 lab=latp}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l50 lab=VDD}
T {latch pfet, same as MLP1} 1770 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=MRP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l52 lab=clk}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l53 lab=latm}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l54 lab=VDD}
T {reset, min L} 2190 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MRP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} -20 440 0 0 {name=l56 lab=clk}
C {devices/lab_pin.sym} 20 470 0 1 {name=l57 lab=latp}
C {devices/lab_pin.sym} 20 440 0 1 {name=l58 lab=VDD}
T {reset, min L} 90 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 440 0 0 {name=MRP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 410 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 400 440 0 0 {name=l60 lab=clk}
C {devices/lab_pin.sym} 440 470 0 1 {name=l61 lab=xp}
C {devices/lab_pin.sym} 440 440 0 1 {name=l62 lab=VDD}
T {reset of input drain, min L} 510 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 440 0 0 {name=MRP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 410 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 820 440 0 0 {name=l64 lab=clk}
C {devices/lab_pin.sym} 860 470 0 1 {name=l65 lab=xn}
C {devices/lab_pin.sym} 860 440 0 1 {name=l66 lab=VDD}
T {reset of input drain, min L} 930 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MIN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l67 lab=dm}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l68 lab=latm}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l70 lab=VSS}
T {low trip point, strong nfet} 1350 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 440 0 0 {name=MIP1 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l72 lab=latm}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l73 lab=dm}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l74 lab=VDD}
T {low trip point, weak long pfet} 1770 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MIN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l75 lab=dp}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l76 lab=latp}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l78 lab=VSS}
T {same as MIN1} 2190 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MIP2 L=0.6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} -20 660 0 0 {name=l80 lab=latp}
C {devices/lab_pin.sym} 20 690 0 1 {name=l81 lab=dp}
C {devices/lab_pin.sym} 20 660 0 1 {name=l82 lab=VDD}
T {same as MIP1} 90 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MSN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 630 0 1 {name=l83 lab=qb}
C {devices/lab_pin.sym} 400 660 0 0 {name=l84 lab=dm}
C {devices/lab_pin.sym} 440 690 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 440 660 0 1 {name=l86 lab=VSS}
T {NOR set side, min size} 510 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MSN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 630 0 1 {name=l87 lab=qb}
C {devices/lab_pin.sym} 820 660 0 0 {name=l88 lab=q}
C {devices/lab_pin.sym} 860 690 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 860 660 0 1 {name=l90 lab=VSS}
T {NOR set side, min size} 930 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 660 0 0 {name=MSP1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l92 lab=dm}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l93 lab=sp1}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l94 lab=VDD}
T {NOR set side, 2x for series pair} 1350 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 660 0 0 {name=MSP2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l95 lab=sp1}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l96 lab=q}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l97 lab=qb}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l98 lab=VDD}
T {NOR set side, 2x for series pair} 1770 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=MSN3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l99 lab=q}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l100 lab=dp}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l102 lab=VSS}
T {NOR reset side, mirrors set side} 2190 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MSN4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 850 0 1 {name=l103 lab=q}
C {devices/lab_pin.sym} -20 880 0 0 {name=l104 lab=qb}
C {devices/lab_pin.sym} 20 910 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l106 lab=VSS}
T {NOR reset side, mirrors set side} 90 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 880 0 0 {name=MSP3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 850 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 400 880 0 0 {name=l108 lab=dp}
C {devices/lab_pin.sym} 440 910 0 1 {name=l109 lab=sp2}
C {devices/lab_pin.sym} 440 880 0 1 {name=l110 lab=VDD}
T {NOR reset side, mirrors set side} 510 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 880 0 0 {name=MSP4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 850 0 1 {name=l111 lab=sp2}
C {devices/lab_pin.sym} 820 880 0 0 {name=l112 lab=qb}
C {devices/lab_pin.sym} 860 910 0 1 {name=l113 lab=q}
C {devices/lab_pin.sym} 860 880 0 1 {name=l114 lab=VDD}
T {NOR reset side, mirrors set side} 930 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=MON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l115 lab=out}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l116 lab=qb}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l118 lab=VSS}
T {output inverter} 1350 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 880 0 0 {name=MOP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l120 lab=qb}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l121 lab=out}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l122 lab=VDD}
T {output inverter} 1770 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=MDN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l123 lab=qd}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l124 lab=q}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l126 lab=VSS}
T {dummy load, keeps q and qb equal} 2190 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MDP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l128 lab=q}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l129 lab=qd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l130 lab=VDD}
T {dummy load, keeps q and qb equal} 90 1080 0 0 0.2 0.2 {}
