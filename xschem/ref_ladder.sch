v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=refp}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=refn}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=tap25p}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=tap25n}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=tap100p}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=tap100n}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R25T1 W=1.41 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l8 lab=refp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l9 lab=r25t1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=VSS}
T {upper unit, fixed, W=1.41 for 0.07%% sigma} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=R25T2 W=1.41 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=r25t1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l12 lab=r25t2}
C {devices/lab_pin.sym} 400 0 0 0 {name=l13 lab=VSS}
T {upper unit, fixed, W=1.41 for 0.07%% sigma} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R25T3 W=1.41 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l14 lab=r25t2}
C {devices/lab_pin.sym} 840 30 0 0 {name=l15 lab=tap25p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=VSS}
T {upper unit, fixed, W=1.41 for 0.07%% sigma} 880 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=R25M W=1.41 L=186.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l17 lab=tap25p}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l18 lab=tap25n}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l19 lab=VSS}
T {trim: a25 set by this L only, 0.01 um = 0.005%} 1300 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R25B1 W=1.41 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l20 lab=tap25n}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l21 lab=r25b1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l22 lab=VSS}
T {lower unit, same as upper for symmetry} 1720 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R25B2 W=1.41 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l23 lab=r25b1}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l24 lab=r25b2}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l25 lab=VSS}
T {lower unit, same as upper for symmetry} 2140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 0 0 0 {name=R25B3 W=1.41 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l26 lab=r25b2}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l27 lab=refn}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l28 lab=VSS}
T {lower unit, same as upper for symmetry} 2560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=R100T1 W=1.41 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l29 lab=refp}
C {devices/lab_pin.sym} 0 250 0 0 {name=l30 lab=r100t1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l31 lab=VSS}
T {upper unit, fixed, W=1.41 for 0.07%% sigma} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 220 0 0 {name=R100T2 W=1.41 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 190 0 0 {name=l32 lab=r100t1}
C {devices/lab_pin.sym} 420 250 0 0 {name=l33 lab=r100t2}
C {devices/lab_pin.sym} 400 220 0 0 {name=l34 lab=VSS}
T {upper unit, fixed, W=1.41 for 0.07%% sigma} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 220 0 0 {name=R100T3 W=1.41 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 190 0 0 {name=l35 lab=r100t2}
C {devices/lab_pin.sym} 840 250 0 0 {name=l36 lab=tap100p}
C {devices/lab_pin.sym} 820 220 0 0 {name=l37 lab=VSS}
T {upper unit, fixed, W=1.41 for 0.07%% sigma} 880 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 220 0 0 {name=R100M W=1.41 L=186.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 190 0 0 {name=l38 lab=tap100p}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l39 lab=tap100n}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l40 lab=VSS}
T {trim: a100 set by this L only, 0.01 um = 0.005%} 1300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 220 0 0 {name=R100B1 W=1.41 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 190 0 0 {name=l41 lab=tap100n}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l42 lab=r100b1}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l43 lab=VSS}
T {lower unit, same as upper for symmetry} 1720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 220 0 0 {name=R100B2 W=1.41 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 190 0 0 {name=l44 lab=r100b1}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l45 lab=r100b2}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l46 lab=VSS}
T {lower unit, same as upper for symmetry} 2140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 220 0 0 {name=R100B3 W=1.41 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 190 0 0 {name=l47 lab=r100b2}
C {devices/lab_pin.sym} 2520 250 0 0 {name=l48 lab=refn}
C {devices/lab_pin.sym} 2500 220 0 0 {name=l49 lab=VSS}
T {lower unit, same as upper for symmetry} 2560 200 0 0 0.2 0.2 {}
T {Each string is 3 + 1 + 3 units. L of the middle unit near L of the others keeps the head share equal, so a holds over corners.} -400 -400 0 0 0.2 0.2 {}
