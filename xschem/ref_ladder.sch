v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen/schgen.py from xschem/gen/ref_ladder.cell; edit that file, not this one.} -400 -420 0 0 0.25 0.25 {}
T {Each string is 3 + 1 + 3 units. L of the middle unit near L of the others keeps the head share equal, so a holds over corners.} -400 -390 0 0 0.25 0.25 {}
T {Unit L is set for each string so that a matches the W=1.41 ladder, because the end resistance does not scale with L} -400 -360 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=refp}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=refn}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=tap25p}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=tap25n}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=tap100p}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=tap100n}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R25T1 W=2.85 L=384.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=refp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=r25t1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {upper unit, W=2.85 for 0.06% sigma} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=R25T2 W=2.85 L=384.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l4 lab=r25t1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=r25t2}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=VSS}
T {upper unit, W=2.85 for 0.06% sigma} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R25T3 W=2.85 L=384.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l7 lab=r25t2}
C {devices/lab_pin.sym} 840 30 0 0 {name=l8 lab=tap25p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 lab=VSS}
T {upper unit, W=2.85 for 0.06% sigma} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=R25M W=2.85 L=358.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l10 lab=tap25p}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l11 lab=tap25n}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l12 lab=VSS}
T {trim: a25 set by this L only, 0.01 um = 0.0025%} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R25B1 W=2.85 L=384.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l13 lab=tap25n}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l14 lab=r25b1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l15 lab=VSS}
T {lower unit, same as upper for symmetry} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R25B2 W=2.85 L=384.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l16 lab=r25b1}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l17 lab=r25b2}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l18 lab=VSS}
T {lower unit, same as upper for symmetry} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 0 0 0 {name=R25B3 W=2.85 L=384.10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l19 lab=r25b2}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l20 lab=refn}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l21 lab=VSS}
T {lower unit, same as upper for symmetry} 2560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2940 0 0 0 {name=R100T1 W=2.85 L=384.21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2940 -30 0 0 {name=l22 lab=refp}
C {devices/lab_pin.sym} 2940 30 0 0 {name=l23 lab=r100t1}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l24 lab=VSS}
T {upper unit, W=2.85 for 0.06% sigma} 2980 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R100T2 W=2.85 L=384.21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l25 lab=r100t1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l26 lab=r100t2}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 lab=VSS}
T {upper unit, W=2.85 for 0.06% sigma} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 240 0 0 {name=R100T3 W=2.85 L=384.21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 210 0 0 {name=l28 lab=r100t2}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=tap100p}
C {devices/lab_pin.sym} 400 240 0 0 {name=l30 lab=VSS}
T {upper unit, W=2.85 for 0.06% sigma} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 240 0 0 {name=R100M W=2.85 L=373.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 210 0 0 {name=l31 lab=tap100p}
C {devices/lab_pin.sym} 840 270 0 0 {name=l32 lab=tap100n}
C {devices/lab_pin.sym} 820 240 0 0 {name=l33 lab=VSS}
T {trim: a100 set by this L only, 0.01 um = 0.0025%} 880 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 240 0 0 {name=R100B1 W=2.85 L=384.21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 210 0 0 {name=l34 lab=tap100n}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l35 lab=r100b1}
C {devices/lab_pin.sym} 1240 240 0 0 {name=l36 lab=VSS}
T {lower unit, same as upper for symmetry} 1300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 240 0 0 {name=R100B2 W=2.85 L=384.21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l37 lab=r100b1}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l38 lab=r100b2}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l39 lab=VSS}
T {lower unit, same as upper for symmetry} 1720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 240 0 0 {name=R100B3 W=2.85 L=384.21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 210 0 0 {name=l40 lab=r100b2}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l41 lab=refn}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l42 lab=VSS}
T {lower unit, same as upper for symmetry} 2140 180 0 0 0.2 0.2 {}
