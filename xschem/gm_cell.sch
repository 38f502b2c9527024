v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 0 60 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 0 80 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 0 100 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 0 120 0 0 {name=p7 lab=vtune}
C {devices/ipin.sym} 0 140 0 0 {name=p8 lab=rng}
C {devices/ipin.sym} 0 160 0 0 {name=p9 lab=vcmfb}
C {devices/ipin.sym} 0 180 0 0 {name=p10 lab=vbp}
C {devices/ipin.sym} 0 200 0 0 {name=p11 lab=vbn}
C {devices/ipin.sym} 0 220 0 0 {name=p12 lab=vb8}
C {devices/ipin.sym} 0 240 0 0 {name=p13 lab=vbcp}
T {Degenerated PMOS transconductor with a constant-current input pair. The loop through MN6/MN8 holds MP1/MP2 at I4, so the input appears across R1, and MN10/MN11 divert part of the loop current to set F.} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RT1 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 400 30 0 0 {name=l15 lab=tp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l16 lab=VSS}
T {tail degeneration, one segment of the bias unit for 7:1} 430 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP20_1 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l17 lab=tp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 lab=sp}
C {devices/lab_pin.sym} 420 200 0 1 {name=l20 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 450 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP20_2 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l21 lab=tp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 420 430 0 1 {name=l23 lab=sp}
C {devices/lab_pin.sym} 420 400 0 1 {name=l24 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 450 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP20_3 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l25 lab=tp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 420 630 0 1 {name=l27 lab=sp}
C {devices/lab_pin.sym} 420 600 0 1 {name=l28 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 450 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MP20_4 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l29 lab=tp}
C {devices/lab_pin.sym} 380 800 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 420 830 0 1 {name=l31 lab=sp}
C {devices/lab_pin.sym} 420 800 0 1 {name=l32 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 450 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MP20_5 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l33 lab=tp}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l35 lab=sp}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l36 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 450 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MP20_6 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l37 lab=tp}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l39 lab=sp}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l40 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 450 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MP20_7 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l41 lab=tp}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l43 lab=sp}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l44 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 450 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l45 lab=sp}
C {devices/lab_pin.sym} 740 0 0 0 {name=l46 lab=inp}
C {devices/lab_pin.sym} 780 30 0 1 {name=l47 lab=dp}
C {devices/lab_pin.sym} 780 0 0 1 {name=l48 lab=sp}
T {lvt input at 0.6 V CM, weak inversion keeps Vsg low} 810 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MN4 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 170 0 1 {name=l49 lab=dp}
C {devices/lab_pin.sym} 740 200 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 780 230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 780 200 0 1 {name=l52 lab=VSS}
T {I4 sink 0.5 uA, copy of the iref diode unit} 810 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 400 0 0 {name=MN8 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 370 0 1 {name=l53 lab=sp}
C {devices/lab_pin.sym} 740 400 0 0 {name=l54 lab=vb8}
C {devices/lab_pin.sym} 780 430 0 1 {name=l55 lab=xp}
C {devices/lab_pin.sym} 780 400 0 1 {name=l56 lab=VSS}
T {common gate at 3 uA, weak inversion for high gm8} 810 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 600 0 0 {name=MN6_1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 570 0 1 {name=l57 lab=xp}
C {devices/lab_pin.sym} 740 600 0 0 {name=l58 lab=dp}
C {devices/lab_pin.sym} 780 630 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 780 600 0 1 {name=l60 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 810 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 800 0 0 {name=MN6_2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 770 0 1 {name=l61 lab=xp}
C {devices/lab_pin.sym} 740 800 0 0 {name=l62 lab=dp}
C {devices/lab_pin.sym} 780 830 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 780 800 0 1 {name=l64 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 810 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1000 0 0 {name=MN6_3 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 970 0 1 {name=l65 lab=xp}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l66 lab=dp}
C {devices/lab_pin.sym} 780 1030 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l68 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 810 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1200 0 0 {name=MN6_4 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1170 0 1 {name=l69 lab=xp}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l70 lab=dp}
C {devices/lab_pin.sym} 780 1230 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l72 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 810 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1400 0 0 {name=MN6_5 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1370 0 1 {name=l73 lab=xp}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l74 lab=dp}
C {devices/lab_pin.sym} 780 1430 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 780 1400 0 1 {name=l76 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 810 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MN6_6 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l77 lab=xp}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l78 lab=dp}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l80 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 1170 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=MN6_7 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 170 0 1 {name=l81 lab=xp}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l82 lab=dp}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l84 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 1170 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 400 0 0 {name=MN6_8 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 370 0 1 {name=l85 lab=xp}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l86 lab=dp}
C {devices/lab_pin.sym} 1140 430 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1140 400 0 1 {name=l88 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 1170 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 600 0 0 {name=MN12_1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l89 lab=cp1}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l90 lab=dp}
C {devices/lab_pin.sym} 1140 630 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1140 600 0 1 {name=l92 lab=VSS}
T {output unit, same as loop unit} 1170 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 800 0 0 {name=MN14_1 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 770 0 1 {name=l93 lab=outp}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l94 lab=vb8}
C {devices/lab_pin.sym} 1140 830 0 1 {name=l95 lab=cp1}
C {devices/lab_pin.sym} 1140 800 0 1 {name=l96 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 1170 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1000 0 0 {name=MP16_1 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 970 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l98 lab=vcmfb}
C {devices/lab_pin.sym} 1140 1030 0 1 {name=l99 lab=lp1}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=l100 lab=VDD}
T {CMFB load unit, 0.375 uA, gm/Id 5} 1170 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1200 0 0 {name=MP18_1 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 1170 0 1 {name=l101 lab=lp1}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l102 lab=vbcp}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=l103 lab=outp}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=l104 lab=VDD}
T {load cascode, lvt for headroom} 1170 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1400 0 0 {name=MN12_2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 1370 0 1 {name=l105 lab=cp2}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=l106 lab=dp}
C {devices/lab_pin.sym} 1140 1430 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1140 1400 0 1 {name=l108 lab=VSS}
T {output unit, same as loop unit} 1170 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MN14_2 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l109 lab=outp}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l110 lab=vb8_sw}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l111 lab=cp2}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l112 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 1530 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 200 0 0 {name=MP16_2 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l114 lab=vcmfb}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l115 lab=lp2}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l116 lab=VDD}
T {CMFB load unit, 0.375 uA, gm/Id 5} 1530 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 400 0 0 {name=MP18_2 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l117 lab=lp2}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l118 lab=vbcp_sw}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l119 lab=outp}
C {devices/lab_pin.sym} 1500 400 0 1 {name=l120 lab=VDD}
T {load cascode, lvt for headroom} 1530 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 600 0 0 {name=MN12_3 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l121 lab=cp3}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l122 lab=dp}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1500 600 0 1 {name=l124 lab=VSS}
T {output unit, same as loop unit} 1530 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 800 0 0 {name=MN14_3 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l125 lab=outp}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l126 lab=vb8_sw}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l127 lab=cp3}
C {devices/lab_pin.sym} 1500 800 0 1 {name=l128 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 1530 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1000 0 0 {name=MP16_3 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l130 lab=vcmfb}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l131 lab=lp3}
C {devices/lab_pin.sym} 1500 1000 0 1 {name=l132 lab=VDD}
T {CMFB load unit, 0.375 uA, gm/Id 5} 1530 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 1200 0 0 {name=MP18_3 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l133 lab=lp3}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l134 lab=vbcp_sw}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l135 lab=outp}
C {devices/lab_pin.sym} 1500 1200 0 1 {name=l136 lab=VDD}
T {load cascode, lvt for headroom} 1530 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1400 0 0 {name=MN12_4 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 1370 0 1 {name=l137 lab=cp4}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l138 lab=dp}
C {devices/lab_pin.sym} 1500 1430 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1500 1400 0 1 {name=l140 lab=VSS}
T {output unit, same as loop unit} 1530 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 0 0 0 {name=MN14_4 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 -30 0 1 {name=l141 lab=outp}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l142 lab=vb8_sw}
C {devices/lab_pin.sym} 1860 30 0 1 {name=l143 lab=cp4}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l144 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 1890 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 200 0 0 {name=MP16_4 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 170 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l146 lab=vcmfb}
C {devices/lab_pin.sym} 1860 230 0 1 {name=l147 lab=lp4}
C {devices/lab_pin.sym} 1860 200 0 1 {name=l148 lab=VDD}
T {CMFB load unit, 0.375 uA, gm/Id 5} 1890 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 400 0 0 {name=MP18_4 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 370 0 1 {name=l149 lab=lp4}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l150 lab=vbcp_sw}
C {devices/lab_pin.sym} 1860 430 0 1 {name=l151 lab=outp}
C {devices/lab_pin.sym} 1860 400 0 1 {name=l152 lab=VDD}
T {load cascode, lvt for headroom} 1890 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 600 0 0 {name=RT2 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l154 lab=tn}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l155 lab=VSS}
T {tail degeneration, one segment of the bias unit for 7:1} 1870 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 800 0 0 {name=MP21_1 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 770 0 1 {name=l156 lab=tn}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l157 lab=vbp}
C {devices/lab_pin.sym} 1860 830 0 1 {name=l158 lab=sn}
C {devices/lab_pin.sym} 1860 800 0 1 {name=l159 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 1890 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1000 0 0 {name=MP21_2 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 970 0 1 {name=l160 lab=tn}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l161 lab=vbp}
C {devices/lab_pin.sym} 1860 1030 0 1 {name=l162 lab=sn}
C {devices/lab_pin.sym} 1860 1000 0 1 {name=l163 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 1890 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1200 0 0 {name=MP21_3 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 1170 0 1 {name=l164 lab=tn}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l165 lab=vbp}
C {devices/lab_pin.sym} 1860 1230 0 1 {name=l166 lab=sn}
C {devices/lab_pin.sym} 1860 1200 0 1 {name=l167 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 1890 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1400 0 0 {name=MP21_4 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 1370 0 1 {name=l168 lab=tn}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l169 lab=vbp}
C {devices/lab_pin.sym} 1860 1430 0 1 {name=l170 lab=sn}
C {devices/lab_pin.sym} 1860 1400 0 1 {name=l171 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 1890 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MP21_5 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l172 lab=tn}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l173 lab=vbp}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l174 lab=sn}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l175 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 2250 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MP21_6 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l176 lab=tn}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l177 lab=vbp}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l178 lab=sn}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l179 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 2250 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MP21_7 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l180 lab=tn}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l181 lab=vbp}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l182 lab=sn}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l183 lab=VDD}
T {tail finger, 0.5 uA, gm/Id 5, L=6 for match} 2250 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 600 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l184 lab=sn}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l185 lab=inn}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l186 lab=dn}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l187 lab=sn}
T {lvt input at 0.6 V CM, weak inversion keeps Vsg low} 2250 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MN5 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l188 lab=dn}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l189 lab=vbn}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l191 lab=VSS}
T {I4 sink 0.5 uA, copy of the iref diode unit} 2250 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=MN9 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l192 lab=sn}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l193 lab=vb8}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l194 lab=xn}
C {devices/lab_pin.sym} 2220 1000 0 1 {name=l195 lab=VSS}
T {common gate at 3 uA, weak inversion for high gm8} 2250 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=MN7_1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l196 lab=xn}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l197 lab=dn}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l199 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2250 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=MN7_2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 1370 0 1 {name=l200 lab=xn}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l201 lab=dn}
C {devices/lab_pin.sym} 2220 1430 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 2220 1400 0 1 {name=l203 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2250 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=MN7_3 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l204 lab=xn}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l205 lab=dn}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l207 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2610 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 200 0 0 {name=MN7_4 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 170 0 1 {name=l208 lab=xn}
C {devices/lab_pin.sym} 2540 200 0 0 {name=l209 lab=dn}
C {devices/lab_pin.sym} 2580 230 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 2580 200 0 1 {name=l211 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2610 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 400 0 0 {name=MN7_5 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 370 0 1 {name=l212 lab=xn}
C {devices/lab_pin.sym} 2540 400 0 0 {name=l213 lab=dn}
C {devices/lab_pin.sym} 2580 430 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 2580 400 0 1 {name=l215 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2610 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 600 0 0 {name=MN7_6 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 570 0 1 {name=l216 lab=xn}
C {devices/lab_pin.sym} 2540 600 0 0 {name=l217 lab=dn}
C {devices/lab_pin.sym} 2580 630 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 2580 600 0 1 {name=l219 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2610 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 800 0 0 {name=MN7_7 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 770 0 1 {name=l220 lab=xn}
C {devices/lab_pin.sym} 2540 800 0 0 {name=l221 lab=dn}
C {devices/lab_pin.sym} 2580 830 0 1 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 2580 800 0 1 {name=l223 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2610 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1000 0 0 {name=MN7_8 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 970 0 1 {name=l224 lab=xn}
C {devices/lab_pin.sym} 2540 1000 0 0 {name=l225 lab=dn}
C {devices/lab_pin.sym} 2580 1030 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 2580 1000 0 1 {name=l227 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2610 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1200 0 0 {name=MN13_1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 1170 0 1 {name=l228 lab=cn1}
C {devices/lab_pin.sym} 2540 1200 0 0 {name=l229 lab=dn}
C {devices/lab_pin.sym} 2580 1230 0 1 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 2580 1200 0 1 {name=l231 lab=VSS}
T {output unit, same as loop unit} 2610 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1400 0 0 {name=MN15_1 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 1370 0 1 {name=l232 lab=outn}
C {devices/lab_pin.sym} 2540 1400 0 0 {name=l233 lab=vb8}
C {devices/lab_pin.sym} 2580 1430 0 1 {name=l234 lab=cn1}
C {devices/lab_pin.sym} 2580 1400 0 1 {name=l235 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 2610 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 0 0 0 {name=MP17_1 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 -30 0 1 {name=l236 lab=VDD}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l237 lab=vcmfb}
C {devices/lab_pin.sym} 2940 30 0 1 {name=l238 lab=ln1}
C {devices/lab_pin.sym} 2940 0 0 1 {name=l239 lab=VDD}
T {CMFB load unit, 0.375 uA, gm/Id 5} 2970 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 200 0 0 {name=MP19_1 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 170 0 1 {name=l240 lab=ln1}
C {devices/lab_pin.sym} 2900 200 0 0 {name=l241 lab=vbcp}
C {devices/lab_pin.sym} 2940 230 0 1 {name=l242 lab=outn}
C {devices/lab_pin.sym} 2940 200 0 1 {name=l243 lab=VDD}
T {load cascode, lvt for headroom} 2970 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 400 0 0 {name=MN13_2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 370 0 1 {name=l244 lab=cn2}
C {devices/lab_pin.sym} 2900 400 0 0 {name=l245 lab=dn}
C {devices/lab_pin.sym} 2940 430 0 1 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 2940 400 0 1 {name=l247 lab=VSS}
T {output unit, same as loop unit} 2970 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 600 0 0 {name=MN15_2 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 570 0 1 {name=l248 lab=outn}
C {devices/lab_pin.sym} 2900 600 0 0 {name=l249 lab=vb8_sw}
C {devices/lab_pin.sym} 2940 630 0 1 {name=l250 lab=cn2}
C {devices/lab_pin.sym} 2940 600 0 1 {name=l251 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 2970 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 800 0 0 {name=MP17_2 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 770 0 1 {name=l252 lab=VDD}
C {devices/lab_pin.sym} 2900 800 0 0 {name=l253 lab=vcmfb}
C {devices/lab_pin.sym} 2940 830 0 1 {name=l254 lab=ln2}
C {devices/lab_pin.sym} 2940 800 0 1 {name=l255 lab=VDD}
T {CMFB load unit, 0.375 uA, gm/Id 5} 2970 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 1000 0 0 {name=MP19_2 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 970 0 1 {name=l256 lab=ln2}
C {devices/lab_pin.sym} 2900 1000 0 0 {name=l257 lab=vbcp_sw}
C {devices/lab_pin.sym} 2940 1030 0 1 {name=l258 lab=outn}
C {devices/lab_pin.sym} 2940 1000 0 1 {name=l259 lab=VDD}
T {load cascode, lvt for headroom} 2970 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 1200 0 0 {name=MN13_3 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 1170 0 1 {name=l260 lab=cn3}
C {devices/lab_pin.sym} 2900 1200 0 0 {name=l261 lab=dn}
C {devices/lab_pin.sym} 2940 1230 0 1 {name=l262 lab=VSS}
C {devices/lab_pin.sym} 2940 1200 0 1 {name=l263 lab=VSS}
T {output unit, same as loop unit} 2970 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 1400 0 0 {name=MN15_3 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 1370 0 1 {name=l264 lab=outn}
C {devices/lab_pin.sym} 2900 1400 0 0 {name=l265 lab=vb8_sw}
C {devices/lab_pin.sym} 2940 1430 0 1 {name=l266 lab=cn3}
C {devices/lab_pin.sym} 2940 1400 0 1 {name=l267 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 2970 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 0 0 0 {name=MP17_3 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 -30 0 1 {name=l268 lab=VDD}
C {devices/lab_pin.sym} 3260 0 0 0 {name=l269 lab=vcmfb}
C {devices/lab_pin.sym} 3300 30 0 1 {name=l270 lab=ln3}
C {devices/lab_pin.sym} 3300 0 0 1 {name=l271 lab=VDD}
T {CMFB load unit, 0.375 uA, gm/Id 5} 3330 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3280 200 0 0 {name=MP19_3 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 170 0 1 {name=l272 lab=ln3}
C {devices/lab_pin.sym} 3260 200 0 0 {name=l273 lab=vbcp_sw}
C {devices/lab_pin.sym} 3300 230 0 1 {name=l274 lab=outn}
C {devices/lab_pin.sym} 3300 200 0 1 {name=l275 lab=VDD}
T {load cascode, lvt for headroom} 3330 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 400 0 0 {name=MN13_4 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 370 0 1 {name=l276 lab=cn4}
C {devices/lab_pin.sym} 3260 400 0 0 {name=l277 lab=dn}
C {devices/lab_pin.sym} 3300 430 0 1 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 3300 400 0 1 {name=l279 lab=VSS}
T {output unit, same as loop unit} 3330 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 600 0 0 {name=MN15_4 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 570 0 1 {name=l280 lab=outn}
C {devices/lab_pin.sym} 3260 600 0 0 {name=l281 lab=vb8_sw}
C {devices/lab_pin.sym} 3300 630 0 1 {name=l282 lab=cn4}
C {devices/lab_pin.sym} 3300 600 0 1 {name=l283 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 3330 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 800 0 0 {name=MP17_4 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 770 0 1 {name=l284 lab=VDD}
C {devices/lab_pin.sym} 3260 800 0 0 {name=l285 lab=vcmfb}
C {devices/lab_pin.sym} 3300 830 0 1 {name=l286 lab=ln4}
C {devices/lab_pin.sym} 3300 800 0 1 {name=l287 lab=VDD}
T {CMFB load unit, 0.375 uA, gm/Id 5} 3330 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3280 1000 0 0 {name=MP19_4 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 970 0 1 {name=l288 lab=ln4}
C {devices/lab_pin.sym} 3260 1000 0 0 {name=l289 lab=vbcp_sw}
C {devices/lab_pin.sym} 3300 1030 0 1 {name=l290 lab=outn}
C {devices/lab_pin.sym} 3300 1000 0 1 {name=l291 lab=VDD}
T {load cascode, lvt for headroom} 3330 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3280 1200 0 0 {name=R1_1 W=1 L=157.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3280 1170 0 0 {name=l292 lab=sp}
C {devices/lab_pin.sym} 3280 1230 0 0 {name=l293 lab=r1}
C {devices/lab_pin.sym} 3260 1200 0 0 {name=l294 lab=VSS}
T {R1 segment, W=1 for 0.1% match} 3310 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3280 1400 0 0 {name=R1_2 W=1 L=157.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3280 1370 0 0 {name=l295 lab=r1}
C {devices/lab_pin.sym} 3280 1430 0 0 {name=l296 lab=r2}
C {devices/lab_pin.sym} 3260 1400 0 0 {name=l297 lab=VSS}
T {R1 segment, W=1 for 0.1% match} 3310 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 0 0 0 {name=R1_3 W=1 L=157.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3640 -30 0 0 {name=l298 lab=r2}
C {devices/lab_pin.sym} 3640 30 0 0 {name=l299 lab=r3}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l300 lab=VSS}
T {R1 segment, W=1 for 0.1% match} 3670 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 200 0 0 {name=R1_4 W=1 L=157.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3640 170 0 0 {name=l301 lab=r3}
C {devices/lab_pin.sym} 3640 230 0 0 {name=l302 lab=sn}
C {devices/lab_pin.sym} 3620 200 0 0 {name=l303 lab=VSS}
T {R1 segment, W=1 for 0.1% match} 3670 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 400 0 0 {name=MN10 L=2 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.856 as=1.856 pd=13.38 ps=13.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3660 370 0 1 {name=l304 lab=xp}
C {devices/lab_pin.sym} 3620 400 0 0 {name=l305 lab=vtune}
C {devices/lab_pin.sym} 3660 430 0 1 {name=l306 lab=xm}
C {devices/lab_pin.sym} 3660 400 0 1 {name=l307 lab=VSS}
T {triode half, L=2 fixed by the tune_dac replica} 3690 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 600 0 0 {name=MN11 L=2 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.856 as=1.856 pd=13.38 ps=13.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3660 570 0 1 {name=l308 lab=xm}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l309 lab=vtune}
C {devices/lab_pin.sym} 3660 630 0 1 {name=l310 lab=xn}
C {devices/lab_pin.sym} 3660 600 0 1 {name=l311 lab=VSS}
T {triode half, two in series halve sigma of r10} 3690 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 800 0 0 {name=MP30 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3660 770 0 1 {name=l312 lab=VDD}
C {devices/lab_pin.sym} 3620 800 0 0 {name=l313 lab=rng}
C {devices/lab_pin.sym} 3660 830 0 1 {name=l314 lab=rng_b}
C {devices/lab_pin.sym} 3660 800 0 1 {name=l315 lab=VDD}
T {range inverter} 3690 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 1000 0 0 {name=MN30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3660 970 0 1 {name=l316 lab=rng_b}
C {devices/lab_pin.sym} 3620 1000 0 0 {name=l317 lab=rng}
C {devices/lab_pin.sym} 3660 1030 0 1 {name=l318 lab=VSS}
C {devices/lab_pin.sym} 3660 1000 0 1 {name=l319 lab=VSS}
T {range inverter} 3690 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 1200 0 0 {name=MN31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3660 1170 0 1 {name=l320 lab=vb8}
C {devices/lab_pin.sym} 3620 1200 0 0 {name=l321 lab=rng}
C {devices/lab_pin.sym} 3660 1230 0 1 {name=l322 lab=vb8_sw}
C {devices/lab_pin.sym} 3660 1200 0 1 {name=l323 lab=VSS}
T {cascode gate switch, min L} 3690 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 1400 0 0 {name=MP31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3660 1370 0 1 {name=l324 lab=vb8}
C {devices/lab_pin.sym} 3620 1400 0 0 {name=l325 lab=rng_b}
C {devices/lab_pin.sym} 3660 1430 0 1 {name=l326 lab=vb8_sw}
C {devices/lab_pin.sym} 3660 1400 0 1 {name=l327 lab=VDD}
T {cascode gate switch, min L} 3690 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MN32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l328 lab=vb8_sw}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l329 lab=rng_b}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l330 lab=VSS}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l331 lab=VSS}
T {parks the switched NMOS cascodes off} 4050 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MN33 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 170 0 1 {name=l332 lab=vbcp}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l333 lab=rng}
C {devices/lab_pin.sym} 4020 230 0 1 {name=l334 lab=vbcp_sw}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l335 lab=VSS}
T {cascode gate switch, min L} 4050 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=MP33 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 370 0 1 {name=l336 lab=vbcp}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l337 lab=rng_b}
C {devices/lab_pin.sym} 4020 430 0 1 {name=l338 lab=vbcp_sw}
C {devices/lab_pin.sym} 4020 400 0 1 {name=l339 lab=VDD}
T {cascode gate switch, min L} 4050 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 600 0 0 {name=MP32 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l340 lab=VDD}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l341 lab=rng}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l342 lab=vbcp_sw}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l343 lab=VDD}
T {parks the switched PMOS cascodes off} 4050 555 0 0 0.2 0.2 {}
