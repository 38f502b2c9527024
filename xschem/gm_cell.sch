v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_cell: degenerated PMOS transconductor with a constant-current input pair} -1500 -720 0 0 0.5 0.5 {}
T {The loop MP1 -> MN6 -> MN8 holds MP1 at I4, so the input appears across R1. MN10/MN11 divert part of the loop current, which sets F.
MN12 copies the loop current to the output. Each load unit carries the cell's own unit current through the copy diode MP22/MP24.
The n side (right) mirrors the p side (left). In the 100 kHz range (rng high) the units 2 to 4 join the output; else they are parked.} -1500 -670 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1700 -460 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1700 -430 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1700 -400 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -1700 -370 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -1700 -340 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -1700 -310 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -1700 -280 0 0 {name=p7 lab=vtune}
C {devices/ipin.sym} -1700 -250 0 0 {name=p8 lab=rng}
C {devices/ipin.sym} -1700 -220 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -1700 -190 0 0 {name=p10 lab=vbn}
C {devices/ipin.sym} -1700 -160 0 0 {name=p11 lab=vb8}
C {devices/ipin.sym} -1700 -130 0 0 {name=p12 lab=vbcp}

T {tail and input, p side} -690 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -600 -400 0 0 {name=RT1 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
N -600 -430 -600 -460 {lab=VDD}
C {devices/lab_pin.sym} -600 -460 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l2 lab=VSS}
T {degeneration, 1/7 of the bias unit} -580 -420 0 0 0.15 0.15 {}
N -600 -370 -600 -340 {lab=tp}
C {devices/lab_pin.sym} -600 -355 0 1 {name=l3 lab=tp}
C {sky130_fd_pr/pfet_01v8.sym} -620 -310 0 0 {name=MP20[7:1] L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -640 -310 0 0 {name=l4 lab=vbp}
C {devices/lab_pin.sym} -600 -310 0 1 {name=l5 lab=VDD}
T {7 fingers of 0.5 uA (I4 + I8); W=4 keeps 120 mV
above Vdsat at ss, 1.7 V, 0 C} -570 -335 0 0 0.15 0.15 {}
N -600 -280 -600 -250 {lab=sp}
N -600 -250 -400 -250 {lab=sp}
C {devices/lab_pin.sym} -500 -250 0 0 {name=l6 lab=sp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 -220 0 0 {name=MP1[2:1] L=1.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -640 -220 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} -600 -220 0 1 {name=l8 lab=sp}
T {lvt, two halves in a common centroid;
L=1.5 keeps sp's gate charge low (CM loop)} -570 -245 0 0 0.15 0.15 {}
N -600 -190 -600 -160 {lab=dp}
C {devices/lab_pin.sym} -600 -175 0 0 {name=l9 lab=dp}
C {sky130_fd_pr/nfet_01v8.sym} -620 -130 0 0 {name=MN4[2:1] L=20 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -640 -130 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} -600 -130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -600 -100 0 0 {name=l12 lab=VSS}
T {I4 = 1 uA in two bias units, for gm1 (sp pole)
and MP1's Vsd at ff; L=20 for flicker} -570 -150 0 0 0.15 0.15 {}

T {common gate and loop sinks} -470 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 -220 0 0 {name=MN8 L=4 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -440 -220 0 0 {name=l13 lab=vb8}
C {devices/lab_pin.sym} -400 -220 0 1 {name=l14 lab=VSS}
T {2.5 uA, weak inversion for gm8;
160 um2 for flicker} -370 -210 0 0 0.15 0.15 {}
N -400 -190 -400 -130 {lab=xp}
N -400 -130 -400 -100 {lab=xp}
N -400 -130 0 -130 {lab=xp}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l15 lab=xp}
C {sky130_fd_pr/nfet_01v8.sym} -420 -70 0 0 {name=MN6[8:1] L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -440 -70 0 0 {name=l16 lab=dp}
C {devices/lab_pin.sym} -400 -70 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -400 -40 0 0 {name=l18 lab=VSS}
T {8 loop units: k = 1/8; L=16 for match} -370 -90 0 0 0.15 0.15 {}

T {R1: six equal segments, 41.2 kohm each, interdigitated} -330 -320 0 0 0.2 0.2 {}
N -400 -250 -330 -250 {lab=sp}
C {sky130_fd_pr/res_high_po.sym} -300 -250 1 0 {name=R1_1 W=0.69 L=86.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l19 lab=VSS}
N -270 -250 -210 -250 {lab=r1}
C {sky130_fd_pr/res_high_po.sym} -180 -250 1 0 {name=R1_2 W=0.69 L=86.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l20 lab=VSS}
N -150 -250 -90 -250 {lab=r2}
C {sky130_fd_pr/res_high_po.sym} -60 -250 1 0 {name=R1_3 W=0.69 L=86.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -60 -270 0 0 {name=l21 lab=VSS}
N -30 -250 30 -250 {lab=r3}
C {sky130_fd_pr/res_high_po.sym} 60 -250 1 0 {name=R1_4 W=0.69 L=86.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 -270 0 0 {name=l22 lab=VSS}
N 90 -250 150 -250 {lab=r4}
C {sky130_fd_pr/res_high_po.sym} 180 -250 1 0 {name=R1_5 W=0.69 L=86.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -270 0 0 {name=l23 lab=VSS}
N 210 -250 270 -250 {lab=r5}
C {sky130_fd_pr/res_high_po.sym} 300 -250 1 0 {name=R1_6 W=0.69 L=86.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l24 lab=VSS}
N 330 -250 400 -250 {lab=sn}

T {triode divider} -20 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -100 0 0 {name=MN10 L=2 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.856 as=1.856 pd=13.38 ps=13.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l25 lab=vtune}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l26 lab=VSS}
T {L=2 as in the
tune_dac replica} 30 -120 0 0 0.15 0.15 {}
N 0 -70 0 -40 {lab=xm}
C {sky130_fd_pr/nfet_01v8.sym} -20 -10 0 0 {name=MN11 L=2 W=6.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.856 as=1.856 pd=13.38 ps=13.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -40 -10 0 0 {name=l27 lab=vtune}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l28 lab=VSS}
T {two in series
halve r10's sigma} 30 -30 0 0 0.15 0.15 {}
N 0 20 0 50 {lab=xn}
C {devices/lab_pin.sym} 0 50 0 0 {name=l29 lab=xn}

T {output, 25 kHz unit} -880 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -820 -400 0 0 {name=MP16[1] L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
N -800 -430 -800 -460 {lab=VDD}
C {devices/lab_pin.sym} -800 -460 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} -840 -400 0 0 {name=l31 lab=vbl}
C {devices/lab_pin.sym} -800 -400 0 1 {name=l32 lab=VDD}
T {load 0.375 uA} -770 -420 0 0 0.15 0.15 {}
N -800 -370 -800 -340 {lab=lp1}
C {devices/lab_pin.sym} -800 -355 0 1 {name=l33 lab=lp1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -820 -310 0 0 {name=MP18[1] L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -840 -310 0 0 {name=l34 lab=vbcp}
C {devices/lab_pin.sym} -800 -310 0 1 {name=l35 lab=VDD}
T {lvt cascode for headroom} -770 -330 0 0 0.15 0.15 {}
N -800 -280 -800 -220 {lab=outp}
C {devices/lab_pin.sym} -800 -250 0 1 {name=l36 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} -820 -190 0 0 {name=MN14[1] L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -840 -190 0 0 {name=l37 lab=vb8}
C {devices/lab_pin.sym} -800 -190 0 1 {name=l38 lab=VSS}
T {cascode at MN8's density,
so cp sits at X} -770 -210 0 0 0.15 0.15 {}
N -800 -160 -800 -130 {lab=cp1}
C {devices/lab_pin.sym} -800 -145 0 1 {name=l39 lab=cp1}
C {sky130_fd_pr/nfet_01v8.sym} -820 -100 0 0 {name=MN12[1] L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -840 -100 0 0 {name=l40 lab=dp}
C {devices/lab_pin.sym} -800 -100 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} -800 -70 0 0 {name=l42 lab=VSS}
T {output unit = loop unit} -770 -120 0 0 0.15 0.15 {}

T {output, units 2 to 4 (100 kHz range)} -1190 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1070 -400 0 0 {name=MP16[4:2] L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
N -1050 -430 -1050 -460 {lab=VDD}
C {devices/lab_pin.sym} -1050 -460 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} -1090 -400 0 0 {name=l44 lab=vbl}
C {devices/lab_pin.sym} -1050 -400 0 1 {name=l45 lab=VDD}
N -1050 -370 -1050 -340 {lab=lp[4:2]}
C {devices/lab_pin.sym} -1050 -355 0 1 {name=l46 lab=lp[4:2]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1070 -310 0 0 {name=MP18[4:2] L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1090 -310 0 0 {name=l47 lab=vbcp_sw}
C {devices/lab_pin.sym} -1050 -310 0 1 {name=l48 lab=VDD}
N -1050 -280 -1050 -220 {lab=outp}
C {devices/lab_pin.sym} -1050 -250 0 1 {name=l49 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} -1070 -190 0 0 {name=MN14[4:2] L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1090 -190 0 0 {name=l50 lab=vb8_sw}
C {devices/lab_pin.sym} -1050 -190 0 1 {name=l51 lab=VSS}
N -1050 -160 -1050 -130 {lab=cp[4:2]}
C {devices/lab_pin.sym} -1050 -145 0 1 {name=l52 lab=cp[4:2]}
C {sky130_fd_pr/nfet_01v8.sym} -1070 -100 0 0 {name=MN12[4:2] L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1090 -100 0 0 {name=l53 lab=dp}
C {devices/lab_pin.sym} -1050 -100 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} -1050 -70 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1070 0 0 0 {name=MN34[4:2] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1050 -30 0 1 {name=l56 lab=cp[4:2]}
C {devices/lab_pin.sym} -1090 0 0 0 {name=l57 lab=rng_b}
C {devices/lab_pin.sym} -1050 0 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} -1050 30 0 0 {name=l59 lab=VSS}
T {holds a parked unit's cascode source at VSS,
which only off devices hold in the supply ramp} -1020 10 0 0 0.15 0.15 {}

T {load copy} -1460 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1420 -400 0 0 {name=MP22 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
N -1400 -430 -1400 -460 {lab=VDD}
C {devices/lab_pin.sym} -1400 -460 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} -1440 -400 0 0 {name=l61 lab=vbl}
C {devices/lab_pin.sym} -1400 -400 0 1 {name=l62 lab=VDD}
T {copy diode = load unit} -1370 -420 0 0 0.15 0.15 {}
N -1400 -370 -1400 -340 {lab=ldp}
C {devices/lab_pin.sym} -1400 -355 0 1 {name=l63 lab=ldp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1420 -310 0 0 {name=MP23 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1440 -310 0 0 {name=l64 lab=vbcp}
C {devices/lab_pin.sym} -1400 -310 0 1 {name=l65 lab=VDD}
T {cascode, so the diode
sees the loads' Vds} -1370 -330 0 0 0.15 0.15 {}
N -1400 -280 -1400 -160 {lab=vbl}
C {devices/lab_pin.sym} -1400 -220 0 1 {name=l66 lab=vbl}
C {sky130_fd_pr/nfet_01v8.sym} -1420 -130 0 0 {name=MN16 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1440 -130 0 0 {name=l67 lab=dp}
C {devices/lab_pin.sym} -1400 -130 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} -1400 -100 0 0 {name=l69 lab=VSS}
T {copy unit = loop unit} -1370 -150 0 0 0.15 0.15 {}

T {tail and input, n side} 520 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 -400 0 1 {name=RT2 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
N 600 -430 600 -460 {lab=VDD}
C {devices/lab_pin.sym} 600 -460 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l102 lab=VSS}
T {as RT1} 640 -420 0 0 0.15 0.15 {}
N 600 -370 600 -340 {lab=tn}
C {devices/lab_pin.sym} 600 -355 0 0 {name=l103 lab=tn}
C {sky130_fd_pr/pfet_01v8.sym} 620 -310 0 1 {name=MP21[7:1] L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 -310 0 1 {name=l104 lab=vbp}
C {devices/lab_pin.sym} 600 -310 0 0 {name=l105 lab=VDD}
T {as MP20} 680 -330 0 0 0.15 0.15 {}
N 600 -280 600 -250 {lab=sn}
N 600 -250 400 -250 {lab=sn}
C {devices/lab_pin.sym} 500 -250 0 1 {name=l106 lab=sn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -220 0 1 {name=MP2[2:1] L=1.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 -220 0 1 {name=l107 lab=inn}
C {devices/lab_pin.sym} 600 -220 0 0 {name=l108 lab=sn}
T {as MP1} 680 -240 0 0 0.15 0.15 {}
N 600 -190 600 -160 {lab=dn}
C {devices/lab_pin.sym} 600 -175 0 1 {name=l109 lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 620 -130 0 1 {name=MN5[2:1] L=20 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 -130 0 1 {name=l110 lab=vbn}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l112 lab=VSS}
T {as MN4} 680 -150 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 420 -220 0 1 {name=MN9 L=4 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -220 0 1 {name=l113 lab=vb8}
C {devices/lab_pin.sym} 400 -220 0 0 {name=l114 lab=VSS}
T {as MN8} 460 -200 0 0 0.15 0.15 {}
N 400 -190 400 -100 {lab=xn}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l115 lab=xn}
C {sky130_fd_pr/nfet_01v8.sym} 420 -70 0 1 {name=MN7[8:1] L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -70 0 1 {name=l116 lab=dn}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 400 -40 0 1 {name=l118 lab=VSS}
T {as MN6} 460 -50 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 820 -400 0 1 {name=MP17[1] L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
N 800 -430 800 -460 {lab=VDD}
C {devices/lab_pin.sym} 800 -460 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l131 lab=vbl}
C {devices/lab_pin.sym} 800 -400 0 0 {name=l132 lab=VDD}
N 800 -370 800 -340 {lab=ln1}
C {devices/lab_pin.sym} 800 -355 0 0 {name=l133 lab=ln1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -310 0 1 {name=MP19[1] L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 -310 0 1 {name=l134 lab=vbcp}
C {devices/lab_pin.sym} 800 -310 0 0 {name=l135 lab=VDD}
N 800 -280 800 -220 {lab=outn}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l136 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 820 -190 0 1 {name=MN15[1] L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 -190 0 1 {name=l137 lab=vb8}
C {devices/lab_pin.sym} 800 -190 0 0 {name=l138 lab=VSS}
N 800 -160 800 -130 {lab=cn1}
C {devices/lab_pin.sym} 800 -145 0 0 {name=l139 lab=cn1}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 1 {name=MN13[1] L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l140 lab=dn}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l142 lab=VSS}
T {as MP16, MP18, MN14 and MN12} 860 -50 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1070 -400 0 1 {name=MP17[4:2] L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
N 1050 -430 1050 -460 {lab=VDD}
C {devices/lab_pin.sym} 1050 -460 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1090 -400 0 1 {name=l144 lab=vbl}
C {devices/lab_pin.sym} 1050 -400 0 0 {name=l145 lab=VDD}
N 1050 -370 1050 -340 {lab=ln[4:2]}
C {devices/lab_pin.sym} 1050 -355 0 0 {name=l146 lab=ln[4:2]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1070 -310 0 1 {name=MP19[4:2] L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1090 -310 0 1 {name=l147 lab=vbcp_sw}
C {devices/lab_pin.sym} 1050 -310 0 0 {name=l148 lab=VDD}
N 1050 -280 1050 -220 {lab=outn}
C {devices/lab_pin.sym} 1050 -250 0 0 {name=l149 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1070 -190 0 1 {name=MN15[4:2] L=1 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1090 -190 0 1 {name=l150 lab=vb8_sw}
C {devices/lab_pin.sym} 1050 -190 0 0 {name=l151 lab=VSS}
N 1050 -160 1050 -130 {lab=cn[4:2]}
C {devices/lab_pin.sym} 1050 -145 0 0 {name=l152 lab=cn[4:2]}
C {sky130_fd_pr/nfet_01v8.sym} 1070 -100 0 1 {name=MN13[4:2] L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1090 -100 0 1 {name=l153 lab=dn}
C {devices/lab_pin.sym} 1050 -100 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1050 -70 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1070 0 0 1 {name=MN35[4:2] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l156 lab=cn[4:2]}
C {devices/lab_pin.sym} 1090 0 0 1 {name=l157 lab=rng_b}
C {devices/lab_pin.sym} 1050 0 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1050 30 0 1 {name=l159 lab=VSS}
T {as MN34} 1110 10 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1420 -400 0 1 {name=MP24 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
N 1400 -430 1400 -460 {lab=VDD}
C {devices/lab_pin.sym} 1400 -460 0 1 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 1440 -400 0 1 {name=l161 lab=vbl}
C {devices/lab_pin.sym} 1400 -400 0 0 {name=l162 lab=VDD}
N 1400 -370 1400 -340 {lab=ldn}
C {devices/lab_pin.sym} 1400 -355 0 0 {name=l163 lab=ldn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -310 0 1 {name=MP25 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 -310 0 1 {name=l164 lab=vbcp}
C {devices/lab_pin.sym} 1400 -310 0 0 {name=l165 lab=VDD}
N 1400 -280 1400 -160 {lab=vbl}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l166 lab=vbl}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -130 0 1 {name=MN18 L=16 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 -130 0 1 {name=l167 lab=dn}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l168 lab=VSS}
C {devices/lab_pin.sym} 1400 -100 0 1 {name=l169 lab=VSS}
T {n side copy, so vbl carries
no differential signal} 1460 -150 0 0 0.15 0.15 {}

T {range switching} -480 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 200 0 0 {name=MP30 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -400 170 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} -400 200 0 1 {name=l202 lab=VDD}
N -440 200 -460 200 {lab=rng}
N -460 200 -460 290 {lab=rng}
N -460 290 -440 290 {lab=rng}
C {devices/lab_pin.sym} -460 245 0 0 {name=l203 lab=rng}
N -400 230 -400 260 {lab=rng_b}
C {devices/lab_pin.sym} -400 245 0 1 {name=l204 lab=rng_b}
C {sky130_fd_pr/nfet_01v8.sym} -420 290 0 0 {name=MN30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -400 290 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} -400 320 0 0 {name=l206 lab=VSS}
T {range inverter} -380 330 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} -120 200 0 0 {name=MN31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -140 200 0 0 {name=l207 lab=rng}
C {devices/lab_pin.sym} -100 200 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 80 200 0 0 {name=MP31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 60 200 0 0 {name=l209 lab=rng_b}
C {devices/lab_pin.sym} 100 200 0 1 {name=l210 lab=VDD}
N -100 170 100 170 {lab=vb8}
C {devices/lab_pin.sym} 0 170 0 0 {name=l211 lab=vb8}
N -100 230 100 230 {lab=vb8_sw}
N -100 230 -100 260 {lab=vb8_sw}
C {devices/lab_pin.sym} 0 230 0 0 {name=l212 lab=vb8_sw}
C {sky130_fd_pr/nfet_01v8.sym} -120 290 0 0 {name=MN32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -140 290 0 0 {name=l213 lab=rng_b}
C {devices/lab_pin.sym} -100 290 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} -100 320 0 0 {name=l215 lab=VSS}
T {vb8 to the switched cascodes, min L;
MN32 parks them off} -80 330 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=MN33 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 200 0 0 {name=l216 lab=rng}
C {devices/lab_pin.sym} 300 200 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MP33 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 200 0 0 {name=l218 lab=rng_b}
C {devices/lab_pin.sym} 500 200 0 1 {name=l219 lab=VDD}
N 300 170 500 170 {lab=vbcp}
C {devices/lab_pin.sym} 400 170 0 0 {name=l220 lab=vbcp}
N 300 230 700 230 {lab=vbcp_sw}
C {devices/lab_pin.sym} 400 230 0 0 {name=l221 lab=vbcp_sw}
C {sky130_fd_pr/pfet_01v8.sym} 680 200 0 0 {name=MP32 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 200 0 0 {name=l222 lab=rng}
C {devices/lab_pin.sym} 700 200 0 1 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 700 170 0 0 {name=l224 lab=VDD}
T {vbcp to the switched load cascodes, min L;
MP32 parks them off} 320 260 0 0 0.15 0.15 {}
