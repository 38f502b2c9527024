v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/schgen.py from xschem/gen/bias_gen.cell; edit that file, not this one.} -400 -420 0 0 0.25 0.25 {}
T {Every bias comes from iref through plain mirrors. The replica set is the filter set passed through switches, so both see the same voltages while pd_rep is low.} -400 -390 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=pd_rep}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=ibn_cmfb1}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=ibn_cmfb2}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=ibn_cmfbr}
C {devices/opin.sym} -400 -160 0 0 {name=p8 lab=ibn_dac}
C {devices/opin.sym} -400 -140 0 0 {name=p9 lab=vxref}
C {devices/opin.sym} -400 -120 0 0 {name=p10 lab=vbp_f}
C {devices/opin.sym} -400 -100 0 0 {name=p11 lab=vbn_f}
C {devices/opin.sym} -400 -80 0 0 {name=p12 lab=vb8_f}
C {devices/opin.sym} -400 -60 0 0 {name=p13 lab=vbcp_f}
C {devices/opin.sym} -400 -40 0 0 {name=p14 lab=vbp_r}
C {devices/opin.sym} -400 -20 0 0 {name=p15 lab=vbn_r}
C {devices/opin.sym} -400 0 0 0 {name=p16 lab=vb8_r}
C {devices/opin.sym} -400 20 0 0 {name=p17 lab=vbcp_r}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1_1 L=20 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn_f}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {iref diode, two of gm_cell's I4 sink units for 1 uA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN1_2 L=20 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=iref}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=vbn_f}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {iref diode, two of gm_cell's I4 sink units for 1 uA} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R1 W=0.69 L=34.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l9 lab=iref}
C {devices/lab_pin.sym} 840 30 0 0 {name=l10 lab=vbn_f}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 lab=VSS}
T {gate-only RC filter on vbn_f} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2 L=20 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l12 lab=vbp_f}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 lab=vbn_f}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l15 lab=VSS}
T {0.5 uA into the vbp diode} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RP2_1 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l17 lab=p2_1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RP2_2 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l19 lab=p2_1}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l20 lab=p2_2}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l21 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 0 0 0 {name=RP2_3 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l22 lab=p2_2}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l23 lab=p2_3}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l24 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 0 0 0 {name=RP2_4 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2940 -30 0 0 {name=l25 lab=p2_3}
C {devices/lab_pin.sym} 2940 30 0 0 {name=l26 lab=p2_4}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l27 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2980 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=RP2_5 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l28 lab=p2_4}
C {devices/lab_pin.sym} 0 270 0 0 {name=l29 lab=p2_5}
C {devices/lab_pin.sym} -20 240 0 0 {name=l30 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 240 0 0 {name=RP2_6 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 210 0 0 {name=l31 lab=p2_5}
C {devices/lab_pin.sym} 420 270 0 0 {name=l32 lab=p2_6}
C {devices/lab_pin.sym} 400 240 0 0 {name=l33 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 240 0 0 {name=RP2_7 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 210 0 0 {name=l34 lab=p2_6}
C {devices/lab_pin.sym} 840 270 0 0 {name=l35 lab=p2_s}
C {devices/lab_pin.sym} 820 240 0 0 {name=l36 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 880 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 240 0 0 {name=MP2 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l37 lab=vbp_f}
C {devices/lab_pin.sym} 1240 240 0 0 {name=l38 lab=vbp_f}
C {devices/lab_pin.sym} 1280 210 0 1 {name=l39 lab=p2_s}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l40 lab=VDD}
T {vbp diode, same unit as a tail finger} 1300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 240 0 0 {name=RP3_1 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l42 lab=p3_1}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l43 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 240 0 0 {name=RP3_2 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 210 0 0 {name=l44 lab=p3_1}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l45 lab=p3_2}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l46 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 240 0 0 {name=RP3_3 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 210 0 0 {name=l47 lab=p3_2}
C {devices/lab_pin.sym} 2520 270 0 0 {name=l48 lab=p3_3}
C {devices/lab_pin.sym} 2500 240 0 0 {name=l49 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 240 0 0 {name=RP3_4 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2940 210 0 0 {name=l50 lab=p3_3}
C {devices/lab_pin.sym} 2940 270 0 0 {name=l51 lab=p3_4}
C {devices/lab_pin.sym} 2920 240 0 0 {name=l52 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2980 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=RP3_5 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l53 lab=p3_4}
C {devices/lab_pin.sym} 0 510 0 0 {name=l54 lab=p3_5}
C {devices/lab_pin.sym} -20 480 0 0 {name=l55 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 480 0 0 {name=RP3_6 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 450 0 0 {name=l56 lab=p3_5}
C {devices/lab_pin.sym} 420 510 0 0 {name=l57 lab=p3_6}
C {devices/lab_pin.sym} 400 480 0 0 {name=l58 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 480 0 0 {name=RP3_7 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 450 0 0 {name=l59 lab=p3_6}
C {devices/lab_pin.sym} 840 510 0 0 {name=l60 lab=p3_s}
C {devices/lab_pin.sym} 820 480 0 0 {name=l61 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 880 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 480 0 0 {name=MP3 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l62 lab=vb8_f}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l63 lab=vbp_f}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l64 lab=p3_s}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l65 lab=VDD}
T {0.5 uA into the vb8 stack} 1300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MN3 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l66 lab=vb8_f}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l67 lab=vb8_f}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l68 lab=vxref}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l69 lab=VSS}
T {copy of gm_cell's MN8 at 0.5 of its 2.5 uA, same L and current density} 1720 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 480 0 0 {name=MN4 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l70 lab=vxref}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l71 lab=vxref}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l73 lab=VSS}
T {sets the X level near 0.4 V} 2140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 480 0 0 {name=MN5 L=20 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 450 0 1 {name=l74 lab=vbcp_f}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l75 lab=vbn_f}
C {devices/lab_pin.sym} 2540 510 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 2540 480 0 1 {name=l77 lab=VSS}
T {0.5 uA for vbcp} 2560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 480 0 0 {name=MP5 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 510 0 1 {name=l78 lab=vbcp_f}
C {devices/lab_pin.sym} 2920 480 0 0 {name=l79 lab=vbcp_f}
C {devices/lab_pin.sym} 2960 450 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 2960 480 0 1 {name=l81 lab=VDD}
T {wide diode, leaves 0.5 V across the loads} 2980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=RP6_1 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 690 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 0 750 0 0 {name=l83 lab=p6_1}
C {devices/lab_pin.sym} -20 720 0 0 {name=l84 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 720 0 0 {name=RP6_2 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 690 0 0 {name=l85 lab=p6_1}
C {devices/lab_pin.sym} 420 750 0 0 {name=l86 lab=p6_2}
C {devices/lab_pin.sym} 400 720 0 0 {name=l87 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 720 0 0 {name=RP6_3 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 690 0 0 {name=l88 lab=p6_2}
C {devices/lab_pin.sym} 840 750 0 0 {name=l89 lab=p6_3}
C {devices/lab_pin.sym} 820 720 0 0 {name=l90 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 880 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 720 0 0 {name=RP6_4 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 690 0 0 {name=l91 lab=p6_3}
C {devices/lab_pin.sym} 1260 750 0 0 {name=l92 lab=p6_4}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l93 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1300 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 720 0 0 {name=RP6_5 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 690 0 0 {name=l94 lab=p6_4}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l95 lab=p6_5}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l96 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1720 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 720 0 0 {name=RP6_6 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 690 0 0 {name=l97 lab=p6_5}
C {devices/lab_pin.sym} 2100 750 0 0 {name=l98 lab=p6_6}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l99 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 720 0 0 {name=RP6_7 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 690 0 0 {name=l100 lab=p6_6}
C {devices/lab_pin.sym} 2520 750 0 0 {name=l101 lab=p6_s}
C {devices/lab_pin.sym} 2500 720 0 0 {name=l102 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2560 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 720 0 0 {name=MP6 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 750 0 1 {name=l103 lab=ibn_cmfb1}
C {devices/lab_pin.sym} 2920 720 0 0 {name=l104 lab=vbp_f}
C {devices/lab_pin.sym} 2960 690 0 1 {name=l105 lab=p6_s}
C {devices/lab_pin.sym} 2960 720 0 1 {name=l106 lab=VDD}
T {0.5 uA out to CMFB1} 2980 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=RP7_1 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 0 990 0 0 {name=l108 lab=p7_1}
C {devices/lab_pin.sym} -20 960 0 0 {name=l109 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 960 0 0 {name=RP7_2 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 930 0 0 {name=l110 lab=p7_1}
C {devices/lab_pin.sym} 420 990 0 0 {name=l111 lab=p7_2}
C {devices/lab_pin.sym} 400 960 0 0 {name=l112 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 460 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 960 0 0 {name=RP7_3 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 930 0 0 {name=l113 lab=p7_2}
C {devices/lab_pin.sym} 840 990 0 0 {name=l114 lab=p7_3}
C {devices/lab_pin.sym} 820 960 0 0 {name=l115 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 880 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 960 0 0 {name=RP7_4 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 930 0 0 {name=l116 lab=p7_3}
C {devices/lab_pin.sym} 1260 990 0 0 {name=l117 lab=p7_4}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l118 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1300 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 960 0 0 {name=RP7_5 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 930 0 0 {name=l119 lab=p7_4}
C {devices/lab_pin.sym} 1680 990 0 0 {name=l120 lab=p7_5}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l121 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1720 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 960 0 0 {name=RP7_6 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 930 0 0 {name=l122 lab=p7_5}
C {devices/lab_pin.sym} 2100 990 0 0 {name=l123 lab=p7_6}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l124 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2140 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 960 0 0 {name=RP7_7 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 930 0 0 {name=l125 lab=p7_6}
C {devices/lab_pin.sym} 2520 990 0 0 {name=l126 lab=p7_s}
C {devices/lab_pin.sym} 2500 960 0 0 {name=l127 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2560 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 960 0 0 {name=MP7 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 990 0 1 {name=l128 lab=ibn_cmfb2}
C {devices/lab_pin.sym} 2920 960 0 0 {name=l129 lab=vbp_f}
C {devices/lab_pin.sym} 2960 930 0 1 {name=l130 lab=p7_s}
C {devices/lab_pin.sym} 2960 960 0 1 {name=l131 lab=VDD}
T {0.5 uA out to CMFB2} 2980 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RP8_1 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l133 lab=p8_1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l134 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1200 0 0 {name=RP8_2 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l135 lab=p8_1}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l136 lab=p8_2}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l137 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1200 0 0 {name=RP8_3 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l138 lab=p8_2}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l139 lab=p8_3}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l140 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 880 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1200 0 0 {name=RP8_4 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1170 0 0 {name=l141 lab=p8_3}
C {devices/lab_pin.sym} 1260 1230 0 0 {name=l142 lab=p8_4}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l143 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1200 0 0 {name=RP8_5 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1170 0 0 {name=l144 lab=p8_4}
C {devices/lab_pin.sym} 1680 1230 0 0 {name=l145 lab=p8_5}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l146 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1720 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1200 0 0 {name=RP8_6 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l147 lab=p8_5}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l148 lab=p8_6}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l149 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 1200 0 0 {name=RP8_7 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 1170 0 0 {name=l150 lab=p8_6}
C {devices/lab_pin.sym} 2520 1230 0 0 {name=l151 lab=p8_s}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l152 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1200 0 0 {name=MP8 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1230 0 1 {name=l153 lab=ibn_dac}
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l154 lab=vbp_f}
C {devices/lab_pin.sym} 2960 1170 0 1 {name=l155 lab=p8_s}
C {devices/lab_pin.sym} 2960 1200 0 1 {name=l156 lab=VDD}
T {0.5 uA out to tune_dac} 2980 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=RP9_1 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l158 lab=p9_1}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l159 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 40 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1440 0 0 {name=RP9_2 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l160 lab=p9_1}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l161 lab=p9_2}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l162 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1440 0 0 {name=RP9_3 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1410 0 0 {name=l163 lab=p9_2}
C {devices/lab_pin.sym} 840 1470 0 0 {name=l164 lab=p9_3}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l165 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 880 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1440 0 0 {name=RP9_4 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1410 0 0 {name=l166 lab=p9_3}
C {devices/lab_pin.sym} 1260 1470 0 0 {name=l167 lab=p9_4}
C {devices/lab_pin.sym} 1240 1440 0 0 {name=l168 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1300 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1440 0 0 {name=RP9_5 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1410 0 0 {name=l169 lab=p9_4}
C {devices/lab_pin.sym} 1680 1470 0 0 {name=l170 lab=p9_5}
C {devices/lab_pin.sym} 1660 1440 0 0 {name=l171 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1720 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1440 0 0 {name=RP9_6 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1410 0 0 {name=l172 lab=p9_5}
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l173 lab=p9_6}
C {devices/lab_pin.sym} 2080 1440 0 0 {name=l174 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2140 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 1440 0 0 {name=RP9_7 W=0.69 L=89.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 1410 0 0 {name=l175 lab=p9_6}
C {devices/lab_pin.sym} 2520 1470 0 0 {name=l176 lab=p9_s}
C {devices/lab_pin.sym} 2500 1440 0 0 {name=l177 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2560 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1440 0 0 {name=MP9 L=6 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1470 0 1 {name=l178 lab=ibn_sw}
C {devices/lab_pin.sym} 2920 1440 0 0 {name=l179 lab=vbp_f}
C {devices/lab_pin.sym} 2960 1410 0 1 {name=l180 lab=p9_s}
C {devices/lab_pin.sym} 2960 1440 0 1 {name=l181 lab=VDD}
T {0.5 uA for the replica CMFB} 2980 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MP10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l182 lab=ibn_cmfbr}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l183 lab=pd_rep}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l184 lab=ibn_sw}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l185 lab=VDD}
T {series switch, opens with pd_rep} 40 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1680 0 0 {name=MP12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1710 0 1 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 400 1680 0 0 {name=l187 lab=pd_rep_b}
C {devices/lab_pin.sym} 440 1650 0 1 {name=l188 lab=ibn_sw}
C {devices/lab_pin.sym} 440 1680 0 1 {name=l189 lab=VDD}
T {takes MP9's current once pd_rep is high, so MP9 stays saturated and its gate charge does not kick vbp_f} 460 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1680 0 0 {name=MP11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1710 0 1 {name=l190 lab=pd_rep_b}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l191 lab=pd_rep}
C {devices/lab_pin.sym} 860 1650 0 1 {name=l192 lab=VDD}
C {devices/lab_pin.sym} 860 1680 0 1 {name=l193 lab=VDD}
T {pd_rep inverter} 880 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1680 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1650 0 1 {name=l194 lab=pd_rep_b}
C {devices/lab_pin.sym} 1240 1680 0 0 {name=l195 lab=pd_rep}
C {devices/lab_pin.sym} 1280 1710 0 1 {name=l196 lab=VSS}
C {devices/lab_pin.sym} 1280 1680 0 1 {name=l197 lab=VSS}
T {pd_rep inverter} 1300 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1680 0 0 {name=MN_vbp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1650 0 1 {name=l198 lab=vbp_f}
C {devices/lab_pin.sym} 1660 1680 0 0 {name=l199 lab=pd_rep_b}
C {devices/lab_pin.sym} 1700 1710 0 1 {name=l200 lab=vbp_r}
C {devices/lab_pin.sym} 1700 1680 0 1 {name=l201 lab=VSS}
T {pass gate, min L} 1720 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1680 0 0 {name=MP_vbp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1710 0 1 {name=l202 lab=vbp_r}
C {devices/lab_pin.sym} 2080 1680 0 0 {name=l203 lab=pd_rep}
C {devices/lab_pin.sym} 2120 1650 0 1 {name=l204 lab=vbp_f}
C {devices/lab_pin.sym} 2120 1680 0 1 {name=l205 lab=VDD}
T {pass gate, min L} 2140 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1680 0 0 {name=MP_vbp_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1710 0 1 {name=l206 lab=vbp_r}
C {devices/lab_pin.sym} 2500 1680 0 0 {name=l207 lab=pd_rep_b}
C {devices/lab_pin.sym} 2540 1650 0 1 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 2540 1680 0 1 {name=l209 lab=VDD}
T {parks the line at VDD} 2560 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1680 0 0 {name=MN_vbn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1650 0 1 {name=l210 lab=vbn_f}
C {devices/lab_pin.sym} 2920 1680 0 0 {name=l211 lab=pd_rep_b}
C {devices/lab_pin.sym} 2960 1710 0 1 {name=l212 lab=vbn_r}
C {devices/lab_pin.sym} 2960 1680 0 1 {name=l213 lab=VSS}
T {pass gate, min L} 2980 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MP_vbn L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l214 lab=vbn_r}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l215 lab=pd_rep}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l216 lab=vbn_f}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l217 lab=VDD}
T {pass gate, min L} 40 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1920 0 0 {name=MN_vbn_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l218 lab=vbn_r}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l219 lab=pd_rep}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l220 lab=VSS}
C {devices/lab_pin.sym} 440 1920 0 1 {name=l221 lab=VSS}
T {parks the line at VSS} 460 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1920 0 0 {name=MN_vb8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1890 0 1 {name=l222 lab=vb8_f}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l223 lab=pd_rep_b}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l224 lab=vb8_r}
C {devices/lab_pin.sym} 860 1920 0 1 {name=l225 lab=VSS}
T {pass gate, min L} 880 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1920 0 0 {name=MP_vb8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l226 lab=vb8_r}
C {devices/lab_pin.sym} 1240 1920 0 0 {name=l227 lab=pd_rep}
C {devices/lab_pin.sym} 1280 1890 0 1 {name=l228 lab=vb8_f}
C {devices/lab_pin.sym} 1280 1920 0 1 {name=l229 lab=VDD}
T {pass gate, min L} 1300 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1920 0 0 {name=MN_vb8_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1890 0 1 {name=l230 lab=vb8_r}
C {devices/lab_pin.sym} 1660 1920 0 0 {name=l231 lab=pd_rep}
C {devices/lab_pin.sym} 1700 1950 0 1 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 1700 1920 0 1 {name=l233 lab=VSS}
T {parks the line at VSS} 1720 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1920 0 0 {name=MN_vbcp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1890 0 1 {name=l234 lab=vbcp_f}
C {devices/lab_pin.sym} 2080 1920 0 0 {name=l235 lab=pd_rep_b}
C {devices/lab_pin.sym} 2120 1950 0 1 {name=l236 lab=vbcp_r}
C {devices/lab_pin.sym} 2120 1920 0 1 {name=l237 lab=VSS}
T {pass gate, min L} 2140 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1920 0 0 {name=MP_vbcp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 1950 0 1 {name=l238 lab=vbcp_r}
C {devices/lab_pin.sym} 2500 1920 0 0 {name=l239 lab=pd_rep}
C {devices/lab_pin.sym} 2540 1890 0 1 {name=l240 lab=vbcp_f}
C {devices/lab_pin.sym} 2540 1920 0 1 {name=l241 lab=VDD}
T {pass gate, min L} 2560 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1920 0 0 {name=MP_vbcp_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2960 1950 0 1 {name=l242 lab=vbcp_r}
C {devices/lab_pin.sym} 2920 1920 0 0 {name=l243 lab=pd_rep_b}
C {devices/lab_pin.sym} 2960 1890 0 1 {name=l244 lab=VDD}
C {devices/lab_pin.sym} 2960 1920 0 1 {name=l245 lab=VDD}
T {parks the line at VDD} 2980 1860 0 0 0.2 0.2 {}
