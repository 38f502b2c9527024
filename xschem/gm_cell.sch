v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/schgen.py from xschem/gen/gm_cell.cell; edit that file, not this one.} -400 -420 0 0 0.25 0.25 {}
T {Degenerated PMOS transconductor with a constant-current input pair. The loop through MN6/MN8 holds MP1/MP2 at I4, so the input appears across R1, and MN10/MN11 divert part of the loop current to set F.} -400 -390 0 0 0.25 0.25 {}
T {Loads: one copy unit a side feeds the cascoded diode vbl, so each load unit carries the cell's own unit current and the output common mode does not follow the input's} -400 -360 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=vtune}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=rng}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=vbn}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=vb8}
C {devices/ipin.sym} -400 -80 0 0 {name=p12 lab=vbcp}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RT1 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=tp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {tail degeneration, one segment of the bias unit for 7:1, drawn width} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP20_1 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 30 0 1 {name=l4 lab=sp}
C {devices/lab_pin.sym} 400 0 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l6 lab=tp}
C {devices/lab_pin.sym} 440 0 0 1 {name=l7 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MP20_2 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 30 0 1 {name=l8 lab=sp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l10 lab=tp}
C {devices/lab_pin.sym} 860 0 0 1 {name=l11 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MP20_3 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l12 lab=sp}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l14 lab=tp}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l15 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP20_4 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l16 lab=sp}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l18 lab=tp}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l19 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP20_5 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l20 lab=sp}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l22 lab=tp}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l23 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MP20_6 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l24 lab=sp}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l26 lab=tp}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l27 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 2560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 0 {name=MP20_7 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l28 lab=sp}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l30 lab=tp}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l31 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 2980 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=MP1_1 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l32 lab=dp}
C {devices/lab_pin.sym} -20 240 0 0 {name=l33 lab=inp}
C {devices/lab_pin.sym} 20 210 0 1 {name=l34 lab=sp}
C {devices/lab_pin.sym} 20 240 0 1 {name=l35 lab=sp}
T {lvt input at 0.6 V CM, weak inversion; L=4 with W=4 halves keeps MP1's Vsd at ff, where W=2 halves of L=2 left THD at -45 dB} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 240 0 0 {name=MP1_2 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 270 0 1 {name=l36 lab=dp}
C {devices/lab_pin.sym} 400 240 0 0 {name=l37 lab=inp}
C {devices/lab_pin.sym} 440 210 0 1 {name=l38 lab=sp}
C {devices/lab_pin.sym} 440 240 0 1 {name=l39 lab=sp}
T {second half, drawn A B B A with MP2's for a common centroid} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=MN4 L=20 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 210 0 1 {name=l40 lab=dp}
C {devices/lab_pin.sym} 820 240 0 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 860 270 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 860 240 0 1 {name=l43 lab=VSS}
T {I4 sink 0.5 uA, copy of the iref diode unit; L=20, the models' longest, for low flicker noise into dp} 880 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 240 0 0 {name=MN8 L=4 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l44 lab=sp}
C {devices/lab_pin.sym} 1240 240 0 0 {name=l45 lab=vb8}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l46 lab=xp}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l47 lab=VSS}
T {common gate at 3 uA, weak inversion for high gm8; 160 um2 so its flicker noise, which X passes to the output through the triode divider, is a quarter of W=10 L=1's} 1300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=MN6_1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l48 lab=xp}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l49 lab=dp}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l51 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 1720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 240 0 0 {name=MN6_2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l52 lab=xp}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l53 lab=dp}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2120 240 0 1 {name=l55 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 240 0 0 {name=MN6_3 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 210 0 1 {name=l56 lab=xp}
C {devices/lab_pin.sym} 2500 240 0 0 {name=l57 lab=dp}
C {devices/lab_pin.sym} 2540 270 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 2540 240 0 1 {name=l59 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 240 0 0 {name=MN6_4 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 210 0 1 {name=l60 lab=xp}
C {devices/lab_pin.sym} 2920 240 0 0 {name=l61 lab=dp}
C {devices/lab_pin.sym} 2960 270 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2960 240 0 1 {name=l63 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2980 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN6_5 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l64 lab=xp}
C {devices/lab_pin.sym} -20 480 0 0 {name=l65 lab=dp}
C {devices/lab_pin.sym} 20 510 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 1 {name=l67 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=MN6_6 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 450 0 1 {name=l68 lab=xp}
C {devices/lab_pin.sym} 400 480 0 0 {name=l69 lab=dp}
C {devices/lab_pin.sym} 440 510 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 440 480 0 1 {name=l71 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MN6_7 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 450 0 1 {name=l72 lab=xp}
C {devices/lab_pin.sym} 820 480 0 0 {name=l73 lab=dp}
C {devices/lab_pin.sym} 860 510 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 860 480 0 1 {name=l75 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 880 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 480 0 0 {name=MN6_8 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l76 lab=xp}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l77 lab=dp}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l79 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 1300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MN12_1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l80 lab=cp1}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l81 lab=dp}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l83 lab=VSS}
T {output unit, same as loop unit} 1720 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MN14_1 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l84 lab=outp}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l85 lab=vb8}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l86 lab=cp1}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l87 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 2140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 480 0 0 {name=MP16_1 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 510 0 1 {name=l88 lab=lp1}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l89 lab=vbl}
C {devices/lab_pin.sym} 2540 450 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 2540 480 0 1 {name=l91 lab=VDD}
T {load unit, 0.375 uA, gm/Id 5, gate on the copy diode} 2560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 480 0 0 {name=MP18_1 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 510 0 1 {name=l92 lab=outp}
C {devices/lab_pin.sym} 2920 480 0 0 {name=l93 lab=vbcp}
C {devices/lab_pin.sym} 2960 450 0 1 {name=l94 lab=lp1}
C {devices/lab_pin.sym} 2960 480 0 1 {name=l95 lab=VDD}
T {load cascode, lvt for headroom} 2980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN12_2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 1 {name=l96 lab=cp2}
C {devices/lab_pin.sym} -20 720 0 0 {name=l97 lab=dp}
C {devices/lab_pin.sym} 20 750 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 20 720 0 1 {name=l99 lab=VSS}
T {output unit, same as loop unit} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 720 0 0 {name=MN14_2 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 690 0 1 {name=l100 lab=outp}
C {devices/lab_pin.sym} 400 720 0 0 {name=l101 lab=vb8_sw}
C {devices/lab_pin.sym} 440 750 0 1 {name=l102 lab=cp2}
C {devices/lab_pin.sym} 440 720 0 1 {name=l103 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 720 0 0 {name=MP16_2 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 750 0 1 {name=l104 lab=lp2}
C {devices/lab_pin.sym} 820 720 0 0 {name=l105 lab=vbl}
C {devices/lab_pin.sym} 860 690 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 860 720 0 1 {name=l107 lab=VDD}
T {load unit, 0.375 uA, gm/Id 5, gate on the copy diode} 880 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 720 0 0 {name=MP18_2 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l108 lab=outp}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l109 lab=vbcp_sw}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l110 lab=lp2}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l111 lab=VDD}
T {load cascode, lvt for headroom} 1300 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=MN12_3 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l112 lab=cp3}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l113 lab=dp}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1700 720 0 1 {name=l115 lab=VSS}
T {output unit, same as loop unit} 1720 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 720 0 0 {name=MN14_3 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l116 lab=outp}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l117 lab=vb8_sw}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l118 lab=cp3}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l119 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 2140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 720 0 0 {name=MP16_3 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 750 0 1 {name=l120 lab=lp3}
C {devices/lab_pin.sym} 2500 720 0 0 {name=l121 lab=vbl}
C {devices/lab_pin.sym} 2540 690 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 2540 720 0 1 {name=l123 lab=VDD}
T {load unit, 0.375 uA, gm/Id 5, gate on the copy diode} 2560 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 720 0 0 {name=MP18_3 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 750 0 1 {name=l124 lab=outp}
C {devices/lab_pin.sym} 2920 720 0 0 {name=l125 lab=vbcp_sw}
C {devices/lab_pin.sym} 2960 690 0 1 {name=l126 lab=lp3}
C {devices/lab_pin.sym} 2960 720 0 1 {name=l127 lab=VDD}
T {load cascode, lvt for headroom} 2980 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN12_4 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 1 {name=l128 lab=cp4}
C {devices/lab_pin.sym} -20 960 0 0 {name=l129 lab=dp}
C {devices/lab_pin.sym} 20 990 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 20 960 0 1 {name=l131 lab=VSS}
T {output unit, same as loop unit} 40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 960 0 0 {name=MN14_4 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 930 0 1 {name=l132 lab=outp}
C {devices/lab_pin.sym} 400 960 0 0 {name=l133 lab=vb8_sw}
C {devices/lab_pin.sym} 440 990 0 1 {name=l134 lab=cp4}
C {devices/lab_pin.sym} 440 960 0 1 {name=l135 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 460 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 960 0 0 {name=MP16_4 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 990 0 1 {name=l136 lab=lp4}
C {devices/lab_pin.sym} 820 960 0 0 {name=l137 lab=vbl}
C {devices/lab_pin.sym} 860 930 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 860 960 0 1 {name=l139 lab=VDD}
T {load unit, 0.375 uA, gm/Id 5, gate on the copy diode} 880 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 960 0 0 {name=MP18_4 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l140 lab=outp}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l141 lab=vbcp_sw}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l142 lab=lp4}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l143 lab=VDD}
T {load cascode, lvt for headroom} 1300 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 960 0 0 {name=RT2 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 930 0 0 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 1680 990 0 0 {name=l145 lab=tn}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l146 lab=VSS}
T {tail degeneration, one segment of the bias unit for 7:1, drawn width} 1720 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 960 0 0 {name=MP21_1 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l147 lab=sn}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l148 lab=vbp}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l149 lab=tn}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l150 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 2140 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 960 0 0 {name=MP21_2 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 990 0 1 {name=l151 lab=sn}
C {devices/lab_pin.sym} 2500 960 0 0 {name=l152 lab=vbp}
C {devices/lab_pin.sym} 2540 930 0 1 {name=l153 lab=tn}
C {devices/lab_pin.sym} 2540 960 0 1 {name=l154 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 2560 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 960 0 0 {name=MP21_3 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 990 0 1 {name=l155 lab=sn}
C {devices/lab_pin.sym} 2920 960 0 0 {name=l156 lab=vbp}
C {devices/lab_pin.sym} 2960 930 0 1 {name=l157 lab=tn}
C {devices/lab_pin.sym} 2960 960 0 1 {name=l158 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 2980 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP21_4 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l159 lab=sn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l160 lab=vbp}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l161 lab=tn}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l162 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=MP21_5 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l163 lab=sn}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l164 lab=vbp}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l165 lab=tn}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l166 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=MP21_6 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l167 lab=sn}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l168 lab=vbp}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l169 lab=tn}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l170 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 880 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1200 0 0 {name=MP21_7 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l171 lab=sn}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l172 lab=vbp}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l173 lab=tn}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l174 lab=VDD}
T {tail finger, 0.5 uA; W=4 for a Vdsat of 0.14 V, 120 mV inside saturation at ss, 1.7 V, 0 C, where W=1 sat at the edge; L=6 for match} 1300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1200 0 0 {name=MP2_1 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l175 lab=dn}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l176 lab=inn}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l177 lab=sn}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l178 lab=sn}
T {as MP1_1} 1720 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=MP2_2 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l179 lab=dn}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l180 lab=inn}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l181 lab=sn}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l182 lab=sn}
T {as MP1_2} 2140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1200 0 0 {name=MN5 L=20 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1170 0 1 {name=l183 lab=dn}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l184 lab=vbn}
C {devices/lab_pin.sym} 2540 1230 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 2540 1200 0 1 {name=l186 lab=VSS}
T {I4 sink 0.5 uA, copy of the iref diode unit, as MN4} 2560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1200 0 0 {name=MN9 L=4 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1170 0 1 {name=l187 lab=sn}
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l188 lab=vb8}
C {devices/lab_pin.sym} 2960 1230 0 1 {name=l189 lab=xn}
C {devices/lab_pin.sym} 2960 1200 0 1 {name=l190 lab=VSS}
T {common gate at 3 uA, as MN8} 2980 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MN7_1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l191 lab=xn}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l192 lab=dn}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l194 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 40 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1440 0 0 {name=MN7_2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1410 0 1 {name=l195 lab=xn}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l196 lab=dn}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 440 1440 0 1 {name=l198 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1440 0 0 {name=MN7_3 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1410 0 1 {name=l199 lab=xn}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l200 lab=dn}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l202 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 880 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1440 0 0 {name=MN7_4 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1410 0 1 {name=l203 lab=xn}
C {devices/lab_pin.sym} 1240 1440 0 0 {name=l204 lab=dn}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 1280 1440 0 1 {name=l206 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 1300 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1440 0 0 {name=MN7_5 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1410 0 1 {name=l207 lab=xn}
C {devices/lab_pin.sym} 1660 1440 0 0 {name=l208 lab=dn}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 1700 1440 0 1 {name=l210 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 1720 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1440 0 0 {name=MN7_6 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1410 0 1 {name=l211 lab=xn}
C {devices/lab_pin.sym} 2080 1440 0 0 {name=l212 lab=dn}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 2120 1440 0 1 {name=l214 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2140 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1440 0 0 {name=MN7_7 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1410 0 1 {name=l215 lab=xn}
C {devices/lab_pin.sym} 2500 1440 0 0 {name=l216 lab=dn}
C {devices/lab_pin.sym} 2540 1470 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 2540 1440 0 1 {name=l218 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2560 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1440 0 0 {name=MN7_8 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1410 0 1 {name=l219 lab=xn}
C {devices/lab_pin.sym} 2920 1440 0 0 {name=l220 lab=dn}
C {devices/lab_pin.sym} 2960 1470 0 1 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 2960 1440 0 1 {name=l222 lab=VSS}
T {loop sink unit, 8 units for k=1/8, L=16 for match} 2980 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MN13_1 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l223 lab=cn1}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l224 lab=dn}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l226 lab=VSS}
T {output unit, same as loop unit} 40 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1680 0 0 {name=MN15_1 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1650 0 1 {name=l227 lab=outn}
C {devices/lab_pin.sym} 400 1680 0 0 {name=l228 lab=vb8}
C {devices/lab_pin.sym} 440 1710 0 1 {name=l229 lab=cn1}
C {devices/lab_pin.sym} 440 1680 0 1 {name=l230 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 460 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1680 0 0 {name=MP17_1 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1710 0 1 {name=l231 lab=ln1}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l232 lab=vbl}
C {devices/lab_pin.sym} 860 1650 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 860 1680 0 1 {name=l234 lab=VDD}
T {load unit, 0.375 uA, gm/Id 5, gate on the copy diode} 880 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1680 0 0 {name=MP19_1 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1710 0 1 {name=l235 lab=outn}
C {devices/lab_pin.sym} 1240 1680 0 0 {name=l236 lab=vbcp}
C {devices/lab_pin.sym} 1280 1650 0 1 {name=l237 lab=ln1}
C {devices/lab_pin.sym} 1280 1680 0 1 {name=l238 lab=VDD}
T {load cascode, lvt for headroom} 1300 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1680 0 0 {name=MN13_2 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1650 0 1 {name=l239 lab=cn2}
C {devices/lab_pin.sym} 1660 1680 0 0 {name=l240 lab=dn}
C {devices/lab_pin.sym} 1700 1710 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 1700 1680 0 1 {name=l242 lab=VSS}
T {output unit, same as loop unit} 1720 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1680 0 0 {name=MN15_2 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1650 0 1 {name=l243 lab=outn}
C {devices/lab_pin.sym} 2080 1680 0 0 {name=l244 lab=vb8_sw}
C {devices/lab_pin.sym} 2120 1710 0 1 {name=l245 lab=cn2}
C {devices/lab_pin.sym} 2120 1680 0 1 {name=l246 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 2140 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1680 0 0 {name=MP17_2 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1710 0 1 {name=l247 lab=ln2}
C {devices/lab_pin.sym} 2500 1680 0 0 {name=l248 lab=vbl}
C {devices/lab_pin.sym} 2540 1650 0 1 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 2540 1680 0 1 {name=l250 lab=VDD}
T {load unit, 0.375 uA, gm/Id 5, gate on the copy diode} 2560 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 1680 0 0 {name=MP19_2 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1710 0 1 {name=l251 lab=outn}
C {devices/lab_pin.sym} 2920 1680 0 0 {name=l252 lab=vbcp_sw}
C {devices/lab_pin.sym} 2960 1650 0 1 {name=l253 lab=ln2}
C {devices/lab_pin.sym} 2960 1680 0 1 {name=l254 lab=VDD}
T {load cascode, lvt for headroom} 2980 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MN13_3 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l255 lab=cn3}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l256 lab=dn}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l258 lab=VSS}
T {output unit, same as loop unit} 40 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1920 0 0 {name=MN15_3 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l259 lab=outn}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l260 lab=vb8_sw}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l261 lab=cn3}
C {devices/lab_pin.sym} 440 1920 0 1 {name=l262 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 460 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1920 0 0 {name=MP17_3 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l263 lab=ln3}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l264 lab=vbl}
C {devices/lab_pin.sym} 860 1890 0 1 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 860 1920 0 1 {name=l266 lab=VDD}
T {load unit, 0.375 uA, gm/Id 5, gate on the copy diode} 880 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1920 0 0 {name=MP19_3 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l267 lab=outn}
C {devices/lab_pin.sym} 1240 1920 0 0 {name=l268 lab=vbcp_sw}
C {devices/lab_pin.sym} 1280 1890 0 1 {name=l269 lab=ln3}
C {devices/lab_pin.sym} 1280 1920 0 1 {name=l270 lab=VDD}
T {load cascode, lvt for headroom} 1300 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1920 0 0 {name=MN13_4 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1890 0 1 {name=l271 lab=cn4}
C {devices/lab_pin.sym} 1660 1920 0 0 {name=l272 lab=dn}
C {devices/lab_pin.sym} 1700 1950 0 1 {name=l273 lab=VSS}
C {devices/lab_pin.sym} 1700 1920 0 1 {name=l274 lab=VSS}
T {output unit, same as loop unit} 1720 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1920 0 0 {name=MN15_4 L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1890 0 1 {name=l275 lab=outn}
C {devices/lab_pin.sym} 2080 1920 0 0 {name=l276 lab=vb8_sw}
C {devices/lab_pin.sym} 2120 1950 0 1 {name=l277 lab=cn4}
C {devices/lab_pin.sym} 2120 1920 0 1 {name=l278 lab=VSS}
T {cascode at MN8 density, so the unit drain sits at X} 2140 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1920 0 0 {name=MP17_4 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1950 0 1 {name=l279 lab=ln4}
C {devices/lab_pin.sym} 2500 1920 0 0 {name=l280 lab=vbl}
C {devices/lab_pin.sym} 2540 1890 0 1 {name=l281 lab=VDD}
C {devices/lab_pin.sym} 2540 1920 0 1 {name=l282 lab=VDD}
T {load unit, 0.375 uA, gm/Id 5, gate on the copy diode} 2560 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 1920 0 0 {name=MP19_4 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1950 0 1 {name=l283 lab=outn}
C {devices/lab_pin.sym} 2920 1920 0 0 {name=l284 lab=vbcp_sw}
C {devices/lab_pin.sym} 2960 1890 0 1 {name=l285 lab=ln4}
C {devices/lab_pin.sym} 2960 1920 0 1 {name=l286 lab=VDD}
T {load cascode, lvt for headroom} 2980 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2160 0 0 {name=R1_1 W=0.69 L=86.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l287 lab=sp}
C {devices/lab_pin.sym} 0 2190 0 0 {name=l288 lab=r1}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l289 lab=VSS}
T {R1 segment, 41.2 kohm, six equal for interdigitation, narrow so its substrate capacitance stays small} 40 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 2160 0 0 {name=R1_2 W=0.69 L=86.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l290 lab=r1}
C {devices/lab_pin.sym} 420 2190 0 0 {name=l291 lab=r2}
C {devices/lab_pin.sym} 400 2160 0 0 {name=l292 lab=VSS}
T {R1 segment} 460 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2160 0 0 {name=R1_3 W=0.69 L=86.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2130 0 0 {name=l293 lab=r2}
C {devices/lab_pin.sym} 840 2190 0 0 {name=l294 lab=r3}
C {devices/lab_pin.sym} 820 2160 0 0 {name=l295 lab=VSS}
T {R1 segment} 880 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 2160 0 0 {name=R1_4 W=0.69 L=86.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 2130 0 0 {name=l296 lab=r3}
C {devices/lab_pin.sym} 1260 2190 0 0 {name=l297 lab=r4}
C {devices/lab_pin.sym} 1240 2160 0 0 {name=l298 lab=VSS}
T {R1 segment} 1300 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 2160 0 0 {name=R1_5 W=0.69 L=86.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 2130 0 0 {name=l299 lab=r4}
C {devices/lab_pin.sym} 1680 2190 0 0 {name=l300 lab=r5}
C {devices/lab_pin.sym} 1660 2160 0 0 {name=l301 lab=VSS}
T {R1 segment} 1720 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 2160 0 0 {name=R1_6 W=0.69 L=86.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 2130 0 0 {name=l302 lab=r5}
C {devices/lab_pin.sym} 2100 2190 0 0 {name=l303 lab=sn}
C {devices/lab_pin.sym} 2080 2160 0 0 {name=l304 lab=VSS}
T {R1 segment} 2140 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2160 0 0 {name=MN16 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 2130 0 1 {name=l305 lab=vbl}
C {devices/lab_pin.sym} 2500 2160 0 0 {name=l306 lab=dp}
C {devices/lab_pin.sym} 2540 2190 0 1 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 2540 2160 0 1 {name=l308 lab=VSS}
T {load copy unit, same as loop unit, drain at vbl near the units' 0.45 V} 2560 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2160 0 0 {name=MN18 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 2130 0 1 {name=l309 lab=vbl}
C {devices/lab_pin.sym} 2920 2160 0 0 {name=l310 lab=dn}
C {devices/lab_pin.sym} 2960 2190 0 1 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 2960 2160 0 1 {name=l312 lab=VSS}
T {load copy unit, n side, so vbl carries no differential signal} 2980 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MP22 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l313 lab=ldp}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l314 lab=vbl}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l316 lab=VDD}
T {copy diode unit, same as a load unit} 40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2400 0 0 {name=MP23 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 2430 0 1 {name=l317 lab=vbl}
C {devices/lab_pin.sym} 400 2400 0 0 {name=l318 lab=vbcp}
C {devices/lab_pin.sym} 440 2370 0 1 {name=l319 lab=ldp}
C {devices/lab_pin.sym} 440 2400 0 1 {name=l320 lab=VDD}
T {diode cascode, so the diode unit sees the loads' Vds} 460 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2400 0 0 {name=MP24 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2430 0 1 {name=l321 lab=ldn}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l322 lab=vbl}
C {devices/lab_pin.sym} 860 2370 0 1 {name=l323 lab=VDD}
C {devices/lab_pin.sym} 860 2400 0 1 {name=l324 lab=VDD}
T {copy diode unit, same as a load unit} 880 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 2400 0 0 {name=MP25 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 2430 0 1 {name=l325 lab=vbl}
C {devices/lab_pin.sym} 1240 2400 0 0 {name=l326 lab=vbcp}
C {devices/lab_pin.sym} 1280 2370 0 1 {name=l327 lab=ldn}
C {devices/lab_pin.sym} 1280 2400 0 1 {name=l328 lab=VDD}
T {diode cascode} 1300 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2400 0 0 {name=MN10 L=2 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.856 as=1.856 pd=13.38 ps=13.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 2370 0 1 {name=l329 lab=xp}
C {devices/lab_pin.sym} 1660 2400 0 0 {name=l330 lab=vtune}
C {devices/lab_pin.sym} 1700 2430 0 1 {name=l331 lab=xm}
C {devices/lab_pin.sym} 1700 2400 0 1 {name=l332 lab=VSS}
T {triode half, L=2 fixed by the tune_dac replica} 1720 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2400 0 0 {name=MN11 L=2 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.856 as=1.856 pd=13.38 ps=13.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l333 lab=xm}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l334 lab=vtune}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=l335 lab=xn}
C {devices/lab_pin.sym} 2120 2400 0 1 {name=l336 lab=VSS}
T {triode half, two in series halve sigma of r10} 2140 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 2400 0 0 {name=MP30 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 2430 0 1 {name=l337 lab=rng_b}
C {devices/lab_pin.sym} 2500 2400 0 0 {name=l338 lab=rng}
C {devices/lab_pin.sym} 2540 2370 0 1 {name=l339 lab=VDD}
C {devices/lab_pin.sym} 2540 2400 0 1 {name=l340 lab=VDD}
T {range inverter} 2560 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2400 0 0 {name=MN30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 2370 0 1 {name=l341 lab=rng_b}
C {devices/lab_pin.sym} 2920 2400 0 0 {name=l342 lab=rng}
C {devices/lab_pin.sym} 2960 2430 0 1 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 2960 2400 0 1 {name=l344 lab=VSS}
T {range inverter} 2980 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2640 0 0 {name=MN31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l345 lab=vb8}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l346 lab=rng}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l347 lab=vb8_sw}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l348 lab=VSS}
T {cascode gate switch, min L} 40 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2640 0 0 {name=MP31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 2670 0 1 {name=l349 lab=vb8_sw}
C {devices/lab_pin.sym} 400 2640 0 0 {name=l350 lab=rng_b}
C {devices/lab_pin.sym} 440 2610 0 1 {name=l351 lab=vb8}
C {devices/lab_pin.sym} 440 2640 0 1 {name=l352 lab=VDD}
T {cascode gate switch, min L} 460 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2640 0 0 {name=MN32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2610 0 1 {name=l353 lab=vb8_sw}
C {devices/lab_pin.sym} 820 2640 0 0 {name=l354 lab=rng_b}
C {devices/lab_pin.sym} 860 2670 0 1 {name=l355 lab=VSS}
C {devices/lab_pin.sym} 860 2640 0 1 {name=l356 lab=VSS}
T {parks the switched NMOS cascodes off} 880 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2640 0 0 {name=MN33 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 2610 0 1 {name=l357 lab=vbcp}
C {devices/lab_pin.sym} 1240 2640 0 0 {name=l358 lab=rng}
C {devices/lab_pin.sym} 1280 2670 0 1 {name=l359 lab=vbcp_sw}
C {devices/lab_pin.sym} 1280 2640 0 1 {name=l360 lab=VSS}
T {cascode gate switch, min L} 1300 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2640 0 0 {name=MP33 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 2670 0 1 {name=l361 lab=vbcp_sw}
C {devices/lab_pin.sym} 1660 2640 0 0 {name=l362 lab=rng_b}
C {devices/lab_pin.sym} 1700 2610 0 1 {name=l363 lab=vbcp}
C {devices/lab_pin.sym} 1700 2640 0 1 {name=l364 lab=VDD}
T {cascode gate switch, min L} 1720 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2640 0 0 {name=MP32 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 2670 0 1 {name=l365 lab=vbcp_sw}
C {devices/lab_pin.sym} 2080 2640 0 0 {name=l366 lab=rng}
C {devices/lab_pin.sym} 2120 2610 0 1 {name=l367 lab=VDD}
C {devices/lab_pin.sym} 2120 2640 0 1 {name=l368 lab=VDD}
T {parks the switched PMOS cascodes off} 2140 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2640 0 0 {name=MN34_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 2610 0 1 {name=l369 lab=cp2}
C {devices/lab_pin.sym} 2500 2640 0 0 {name=l370 lab=rng_b}
C {devices/lab_pin.sym} 2540 2670 0 1 {name=l371 lab=VSS}
C {devices/lab_pin.sym} 2540 2640 0 1 {name=l372 lab=VSS}
T {ties the parked unit's cascode source to VSS, which only off devices hold during the supply ramp} 2560 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2640 0 0 {name=MN34_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 2610 0 1 {name=l373 lab=cp3}
C {devices/lab_pin.sym} 2920 2640 0 0 {name=l374 lab=rng_b}
C {devices/lab_pin.sym} 2960 2670 0 1 {name=l375 lab=VSS}
C {devices/lab_pin.sym} 2960 2640 0 1 {name=l376 lab=VSS}
T {ties the parked unit's cascode source to VSS, which only off devices hold during the supply ramp} 2980 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MN34_4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l377 lab=cp4}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l378 lab=rng_b}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l379 lab=VSS}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l380 lab=VSS}
T {ties the parked unit's cascode source to VSS, which only off devices hold during the supply ramp} 40 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2880 0 0 {name=MN35_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 2850 0 1 {name=l381 lab=cn2}
C {devices/lab_pin.sym} 400 2880 0 0 {name=l382 lab=rng_b}
C {devices/lab_pin.sym} 440 2910 0 1 {name=l383 lab=VSS}
C {devices/lab_pin.sym} 440 2880 0 1 {name=l384 lab=VSS}
T {ties the parked unit's cascode source to VSS, n side, as MN34} 460 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2880 0 0 {name=MN35_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 2850 0 1 {name=l385 lab=cn3}
C {devices/lab_pin.sym} 820 2880 0 0 {name=l386 lab=rng_b}
C {devices/lab_pin.sym} 860 2910 0 1 {name=l387 lab=VSS}
C {devices/lab_pin.sym} 860 2880 0 1 {name=l388 lab=VSS}
T {ties the parked unit's cascode source to VSS, n side, as MN34} 880 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2880 0 0 {name=MN35_4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 2850 0 1 {name=l389 lab=cn4}
C {devices/lab_pin.sym} 1240 2880 0 0 {name=l390 lab=rng_b}
C {devices/lab_pin.sym} 1280 2910 0 1 {name=l391 lab=VSS}
C {devices/lab_pin.sym} 1280 2880 0 1 {name=l392 lab=VSS}
T {ties the parked unit's cascode source to VSS, n side, as MN34} 1300 2820 0 0 0.2 0.2 {}
