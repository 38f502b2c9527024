v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} 0 60 0 0 {name=p4 lab=pd_rep}
C {devices/opin.sym} 0 80 0 0 {name=p5 lab=ibn_cmfb1}
C {devices/opin.sym} 0 100 0 0 {name=p6 lab=ibn_cmfb2}
C {devices/opin.sym} 0 120 0 0 {name=p7 lab=ibn_cmfbr}
C {devices/opin.sym} 0 140 0 0 {name=p8 lab=ibn_dac}
C {devices/opin.sym} 0 160 0 0 {name=p9 lab=vxref}
C {devices/opin.sym} 0 180 0 0 {name=p10 lab=vbp_f}
C {devices/opin.sym} 0 200 0 0 {name=p11 lab=vbn_f}
C {devices/opin.sym} 0 220 0 0 {name=p12 lab=vb8_f}
C {devices/opin.sym} 0 240 0 0 {name=p13 lab=vbcp_f}
C {devices/opin.sym} 0 260 0 0 {name=p14 lab=vbp_r}
C {devices/opin.sym} 0 280 0 0 {name=p15 lab=vbn_r}
C {devices/opin.sym} 0 300 0 0 {name=p16 lab=vb8_r}
C {devices/opin.sym} 0 320 0 0 {name=p17 lab=vbcp_r}
T {Every bias comes from iref through plain mirrors. The replica set is the filter set passed through switches, so both see the same voltages while pd_rep is low.} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1_1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l18 lab=iref}
C {devices/lab_pin.sym} 380 0 0 0 {name=l19 lab=vbn_f}
C {devices/lab_pin.sym} 420 30 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l21 lab=VSS}
T {iref diode, two MN4 units for 1 uA} 450 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN1_2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l22 lab=iref}
C {devices/lab_pin.sym} 380 200 0 0 {name=l23 lab=vbn_f}
C {devices/lab_pin.sym} 420 230 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l25 lab=VSS}
T {iref diode, two MN4 units for 1 uA} 450 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R1 W=1 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 400 430 0 0 {name=l27 lab=vbn_f}
C {devices/lab_pin.sym} 380 400 0 0 {name=l28 lab=VSS}
T {gate-only RC filter on vbn_f} 430 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l29 lab=vbp_f}
C {devices/lab_pin.sym} 380 600 0 0 {name=l30 lab=vbn_f}
C {devices/lab_pin.sym} 420 630 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l32 lab=VSS}
T {0.5 uA into the vbp diode} 450 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=RP2_1 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 770 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 400 830 0 0 {name=l34 lab=p2_1}
C {devices/lab_pin.sym} 380 800 0 0 {name=l35 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 430 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=RP2_2 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 970 0 0 {name=l36 lab=p2_1}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l37 lab=p2_2}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l38 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 430 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RP2_3 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l39 lab=p2_2}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l40 lab=p2_3}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l41 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 430 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1400 0 0 {name=RP2_4 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l42 lab=p2_3}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l43 lab=p2_4}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l44 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 430 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 0 0 0 {name=RP2_5 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l45 lab=p2_4}
C {devices/lab_pin.sym} 760 30 0 0 {name=l46 lab=p2_5}
C {devices/lab_pin.sym} 740 0 0 0 {name=l47 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 790 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 200 0 0 {name=RP2_6 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 170 0 0 {name=l48 lab=p2_5}
C {devices/lab_pin.sym} 760 230 0 0 {name=l49 lab=p2_6}
C {devices/lab_pin.sym} 740 200 0 0 {name=l50 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 790 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 400 0 0 {name=RP2_7 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 370 0 0 {name=l51 lab=p2_6}
C {devices/lab_pin.sym} 760 430 0 0 {name=l52 lab=p2_s}
C {devices/lab_pin.sym} 740 400 0 0 {name=l53 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 790 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 600 0 0 {name=MP2 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 570 0 1 {name=l54 lab=p2_s}
C {devices/lab_pin.sym} 740 600 0 0 {name=l55 lab=vbp_f}
C {devices/lab_pin.sym} 780 630 0 1 {name=l56 lab=vbp_f}
C {devices/lab_pin.sym} 780 600 0 1 {name=l57 lab=VDD}
T {vbp diode, same unit as a tail finger} 810 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 800 0 0 {name=RP3_1 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 770 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 760 830 0 0 {name=l59 lab=p3_1}
C {devices/lab_pin.sym} 740 800 0 0 {name=l60 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 790 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 1000 0 0 {name=RP3_2 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 970 0 0 {name=l61 lab=p3_1}
C {devices/lab_pin.sym} 760 1030 0 0 {name=l62 lab=p3_2}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l63 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 790 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 1200 0 0 {name=RP3_3 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 1170 0 0 {name=l64 lab=p3_2}
C {devices/lab_pin.sym} 760 1230 0 0 {name=l65 lab=p3_3}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l66 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 790 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 1400 0 0 {name=RP3_4 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 1370 0 0 {name=l67 lab=p3_3}
C {devices/lab_pin.sym} 760 1430 0 0 {name=l68 lab=p3_4}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l69 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 790 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 0 0 0 {name=RP3_5 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l70 lab=p3_4}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l71 lab=p3_5}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l72 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1150 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 200 0 0 {name=RP3_6 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l73 lab=p3_5}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l74 lab=p3_6}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l75 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1150 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 400 0 0 {name=RP3_7 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l76 lab=p3_6}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l77 lab=p3_s}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l78 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1150 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 600 0 0 {name=MP3 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l79 lab=p3_s}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l80 lab=vbp_f}
C {devices/lab_pin.sym} 1140 630 0 1 {name=l81 lab=vb8_f}
C {devices/lab_pin.sym} 1140 600 0 1 {name=l82 lab=VDD}
T {0.5 uA into the vb8 stack} 1170 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 800 0 0 {name=MN3 L=1 W=1.6667 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.4833 as=0.4833 pd=3.9133 ps=3.9133 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 770 0 1 {name=l83 lab=vb8_f}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l84 lab=vb8_f}
C {devices/lab_pin.sym} 1140 830 0 1 {name=l85 lab=vxref}
C {devices/lab_pin.sym} 1140 800 0 1 {name=l86 lab=VSS}
T {MN8 copy at the same current density} 1170 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 1000 0 0 {name=MN4 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 970 0 1 {name=l87 lab=vxref}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l88 lab=vxref}
C {devices/lab_pin.sym} 1140 1030 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=l90 lab=VSS}
T {sets the X level near 0.4 V} 1170 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 0 0 {name=MN5 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 1170 0 1 {name=l91 lab=vbcp_f}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l92 lab=vbn_f}
C {devices/lab_pin.sym} 1140 1230 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1140 1200 0 1 {name=l94 lab=VSS}
T {0.5 uA for vbcp} 1170 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1400 0 0 {name=MP5 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1140 1370 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=l96 lab=vbcp_f}
C {devices/lab_pin.sym} 1140 1430 0 1 {name=l97 lab=vbcp_f}
C {devices/lab_pin.sym} 1140 1400 0 1 {name=l98 lab=VDD}
T {wide diode, leaves 0.5 V across the loads} 1170 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 0 0 0 {name=RP6_1 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l100 lab=p6_1}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l101 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1510 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 200 0 0 {name=RP6_2 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l102 lab=p6_1}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l103 lab=p6_2}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l104 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1510 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 400 0 0 {name=RP6_3 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 370 0 0 {name=l105 lab=p6_2}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l106 lab=p6_3}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l107 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1510 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 600 0 0 {name=RP6_4 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 570 0 0 {name=l108 lab=p6_3}
C {devices/lab_pin.sym} 1480 630 0 0 {name=l109 lab=p6_4}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l110 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1510 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 800 0 0 {name=RP6_5 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 770 0 0 {name=l111 lab=p6_4}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l112 lab=p6_5}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l113 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1510 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 1000 0 0 {name=RP6_6 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 970 0 0 {name=l114 lab=p6_5}
C {devices/lab_pin.sym} 1480 1030 0 0 {name=l115 lab=p6_6}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l116 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1510 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 1200 0 0 {name=RP6_7 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 1170 0 0 {name=l117 lab=p6_6}
C {devices/lab_pin.sym} 1480 1230 0 0 {name=l118 lab=p6_s}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l119 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1510 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1400 0 0 {name=MP6 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1500 1370 0 1 {name=l120 lab=p6_s}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l121 lab=vbp_f}
C {devices/lab_pin.sym} 1500 1430 0 1 {name=l122 lab=ibn_cmfb1}
C {devices/lab_pin.sym} 1500 1400 0 1 {name=l123 lab=VDD}
T {0.5 uA out to CMFB1} 1530 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 0 0 0 {name=RP7_1 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l125 lab=p7_1}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l126 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1870 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 200 0 0 {name=RP7_2 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l127 lab=p7_1}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l128 lab=p7_2}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l129 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1870 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 400 0 0 {name=RP7_3 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 370 0 0 {name=l130 lab=p7_2}
C {devices/lab_pin.sym} 1840 430 0 0 {name=l131 lab=p7_3}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l132 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1870 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 600 0 0 {name=RP7_4 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l133 lab=p7_3}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l134 lab=p7_4}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l135 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1870 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 800 0 0 {name=RP7_5 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 770 0 0 {name=l136 lab=p7_4}
C {devices/lab_pin.sym} 1840 830 0 0 {name=l137 lab=p7_5}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l138 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1870 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 1000 0 0 {name=RP7_6 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 970 0 0 {name=l139 lab=p7_5}
C {devices/lab_pin.sym} 1840 1030 0 0 {name=l140 lab=p7_6}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l141 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1870 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 1200 0 0 {name=RP7_7 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 1170 0 0 {name=l142 lab=p7_6}
C {devices/lab_pin.sym} 1840 1230 0 0 {name=l143 lab=p7_s}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l144 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 1870 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1400 0 0 {name=MP7 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 1370 0 1 {name=l145 lab=p7_s}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l146 lab=vbp_f}
C {devices/lab_pin.sym} 1860 1430 0 1 {name=l147 lab=ibn_cmfb2}
C {devices/lab_pin.sym} 1860 1400 0 1 {name=l148 lab=VDD}
T {0.5 uA out to CMFB2} 1890 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=RP8_1 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l150 lab=p8_1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l151 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2230 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=RP8_2 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l152 lab=p8_1}
C {devices/lab_pin.sym} 2200 230 0 0 {name=l153 lab=p8_2}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l154 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2230 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 400 0 0 {name=RP8_3 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 370 0 0 {name=l155 lab=p8_2}
C {devices/lab_pin.sym} 2200 430 0 0 {name=l156 lab=p8_3}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l157 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2230 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 600 0 0 {name=RP8_4 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l158 lab=p8_3}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l159 lab=p8_4}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l160 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2230 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 800 0 0 {name=RP8_5 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 770 0 0 {name=l161 lab=p8_4}
C {devices/lab_pin.sym} 2200 830 0 0 {name=l162 lab=p8_5}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l163 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2230 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1000 0 0 {name=RP8_6 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 970 0 0 {name=l164 lab=p8_5}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=l165 lab=p8_6}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l166 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2230 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1200 0 0 {name=RP8_7 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l167 lab=p8_6}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l168 lab=p8_s}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l169 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2230 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1400 0 0 {name=MP8 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 1370 0 1 {name=l170 lab=p8_s}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l171 lab=vbp_f}
C {devices/lab_pin.sym} 2220 1430 0 1 {name=l172 lab=ibn_dac}
C {devices/lab_pin.sym} 2220 1400 0 1 {name=l173 lab=VDD}
T {0.5 uA out to tune_dac} 2250 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2560 0 0 0 {name=RP9_1 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 -30 0 0 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 2560 30 0 0 {name=l175 lab=p9_1}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l176 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2590 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2560 200 0 0 {name=RP9_2 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 170 0 0 {name=l177 lab=p9_1}
C {devices/lab_pin.sym} 2560 230 0 0 {name=l178 lab=p9_2}
C {devices/lab_pin.sym} 2540 200 0 0 {name=l179 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2590 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2560 400 0 0 {name=RP9_3 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 370 0 0 {name=l180 lab=p9_2}
C {devices/lab_pin.sym} 2560 430 0 0 {name=l181 lab=p9_3}
C {devices/lab_pin.sym} 2540 400 0 0 {name=l182 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2590 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2560 600 0 0 {name=RP9_4 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 570 0 0 {name=l183 lab=p9_3}
C {devices/lab_pin.sym} 2560 630 0 0 {name=l184 lab=p9_4}
C {devices/lab_pin.sym} 2540 600 0 0 {name=l185 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2590 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2560 800 0 0 {name=RP9_5 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 770 0 0 {name=l186 lab=p9_4}
C {devices/lab_pin.sym} 2560 830 0 0 {name=l187 lab=p9_5}
C {devices/lab_pin.sym} 2540 800 0 0 {name=l188 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2590 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2560 1000 0 0 {name=RP9_6 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 970 0 0 {name=l189 lab=p9_5}
C {devices/lab_pin.sym} 2560 1030 0 0 {name=l190 lab=p9_6}
C {devices/lab_pin.sym} 2540 1000 0 0 {name=l191 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2590 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2560 1200 0 0 {name=RP9_7 W=1 L=130.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 1170 0 0 {name=l192 lab=p9_6}
C {devices/lab_pin.sym} 2560 1230 0 0 {name=l193 lab=p9_s}
C {devices/lab_pin.sym} 2540 1200 0 0 {name=l194 lab=VSS}
T {seven tail segments in series, so unit:tail is 1:7} 2590 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 1400 0 0 {name=MP9 L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 1370 0 1 {name=l195 lab=p9_s}
C {devices/lab_pin.sym} 2540 1400 0 0 {name=l196 lab=vbp_f}
C {devices/lab_pin.sym} 2580 1430 0 1 {name=l197 lab=ibn_sw}
C {devices/lab_pin.sym} 2580 1400 0 1 {name=l198 lab=VDD}
T {0.5 uA for the replica CMFB} 2610 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 0 0 0 {name=MP10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 -30 0 1 {name=l199 lab=ibn_sw}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l200 lab=pd_rep}
C {devices/lab_pin.sym} 2940 30 0 1 {name=l201 lab=ibn_cmfbr}
C {devices/lab_pin.sym} 2940 0 0 1 {name=l202 lab=VDD}
T {series switch, opens with pd_rep} 2970 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 200 0 0 {name=MP11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 170 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 2900 200 0 0 {name=l204 lab=pd_rep}
C {devices/lab_pin.sym} 2940 230 0 1 {name=l205 lab=pd_rep_b}
C {devices/lab_pin.sym} 2940 200 0 1 {name=l206 lab=VDD}
T {pd_rep inverter} 2970 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 400 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 370 0 1 {name=l207 lab=pd_rep_b}
C {devices/lab_pin.sym} 2900 400 0 0 {name=l208 lab=pd_rep}
C {devices/lab_pin.sym} 2940 430 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 2940 400 0 1 {name=l210 lab=VSS}
T {pd_rep inverter} 2970 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 600 0 0 {name=MN_vbp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 570 0 1 {name=l211 lab=vbp_f}
C {devices/lab_pin.sym} 2900 600 0 0 {name=l212 lab=pd_rep_b}
C {devices/lab_pin.sym} 2940 630 0 1 {name=l213 lab=vbp_r}
C {devices/lab_pin.sym} 2940 600 0 1 {name=l214 lab=VSS}
T {pass gate, min L} 2970 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 800 0 0 {name=MP_vbp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 770 0 1 {name=l215 lab=vbp_f}
C {devices/lab_pin.sym} 2900 800 0 0 {name=l216 lab=pd_rep}
C {devices/lab_pin.sym} 2940 830 0 1 {name=l217 lab=vbp_r}
C {devices/lab_pin.sym} 2940 800 0 1 {name=l218 lab=VDD}
T {pass gate, min L} 2970 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 1000 0 0 {name=MP_vbp_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 970 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 2900 1000 0 0 {name=l220 lab=pd_rep_b}
C {devices/lab_pin.sym} 2940 1030 0 1 {name=l221 lab=vbp_r}
C {devices/lab_pin.sym} 2940 1000 0 1 {name=l222 lab=VDD}
T {parks the line at VDD} 2970 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 1200 0 0 {name=MN_vbn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 1170 0 1 {name=l223 lab=vbn_f}
C {devices/lab_pin.sym} 2900 1200 0 0 {name=l224 lab=pd_rep_b}
C {devices/lab_pin.sym} 2940 1230 0 1 {name=l225 lab=vbn_r}
C {devices/lab_pin.sym} 2940 1200 0 1 {name=l226 lab=VSS}
T {pass gate, min L} 2970 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 1400 0 0 {name=MP_vbn L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2940 1370 0 1 {name=l227 lab=vbn_f}
C {devices/lab_pin.sym} 2900 1400 0 0 {name=l228 lab=pd_rep}
C {devices/lab_pin.sym} 2940 1430 0 1 {name=l229 lab=vbn_r}
C {devices/lab_pin.sym} 2940 1400 0 1 {name=l230 lab=VDD}
T {pass gate, min L} 2970 1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 0 0 0 {name=MN_vbn_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 -30 0 1 {name=l231 lab=vbn_r}
C {devices/lab_pin.sym} 3260 0 0 0 {name=l232 lab=pd_rep}
C {devices/lab_pin.sym} 3300 30 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 3300 0 0 1 {name=l234 lab=VSS}
T {parks the line at VSS} 3330 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 200 0 0 {name=MN_vb8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 170 0 1 {name=l235 lab=vb8_f}
C {devices/lab_pin.sym} 3260 200 0 0 {name=l236 lab=pd_rep_b}
C {devices/lab_pin.sym} 3300 230 0 1 {name=l237 lab=vb8_r}
C {devices/lab_pin.sym} 3300 200 0 1 {name=l238 lab=VSS}
T {pass gate, min L} 3330 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 400 0 0 {name=MP_vb8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 370 0 1 {name=l239 lab=vb8_f}
C {devices/lab_pin.sym} 3260 400 0 0 {name=l240 lab=pd_rep}
C {devices/lab_pin.sym} 3300 430 0 1 {name=l241 lab=vb8_r}
C {devices/lab_pin.sym} 3300 400 0 1 {name=l242 lab=VDD}
T {pass gate, min L} 3330 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 600 0 0 {name=MN_vb8_off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 570 0 1 {name=l243 lab=vb8_r}
C {devices/lab_pin.sym} 3260 600 0 0 {name=l244 lab=pd_rep}
C {devices/lab_pin.sym} 3300 630 0 1 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 3300 600 0 1 {name=l246 lab=VSS}
T {parks the line at VSS} 3330 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3280 800 0 0 {name=MN_vbcp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 770 0 1 {name=l247 lab=vbcp_f}
C {devices/lab_pin.sym} 3260 800 0 0 {name=l248 lab=pd_rep_b}
C {devices/lab_pin.sym} 3300 830 0 1 {name=l249 lab=vbcp_r}
C {devices/lab_pin.sym} 3300 800 0 1 {name=l250 lab=VSS}
T {pass gate, min L} 3330 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 1000 0 0 {name=MP_vbcp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 970 0 1 {name=l251 lab=vbcp_f}
C {devices/lab_pin.sym} 3260 1000 0 0 {name=l252 lab=pd_rep}
C {devices/lab_pin.sym} 3300 1030 0 1 {name=l253 lab=vbcp_r}
C {devices/lab_pin.sym} 3300 1000 0 1 {name=l254 lab=VDD}
T {pass gate, min L} 3330 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 1200 0 0 {name=MP_vbcp_off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3300 1170 0 1 {name=l255 lab=VDD}
C {devices/lab_pin.sym} 3260 1200 0 0 {name=l256 lab=pd_rep_b}
C {devices/lab_pin.sym} 3300 1230 0 1 {name=l257 lab=vbcp_r}
C {devices/lab_pin.sym} 3300 1200 0 1 {name=l258 lab=VDD}
T {parks the line at VDD} 3330 1155 0 0 0.2 0.2 {}
