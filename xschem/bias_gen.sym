v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VDD dir=inout}
L 4 -100 -120.0 -80 -120.0 {}
T {VDD} -75 -126.0 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VSS dir=inout}
L 4 -100 -100.0 -80 -100.0 {}
T {VSS} -75 -106.0 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=iref dir=in}
L 4 -100 -80.0 -80 -80.0 {}
T {iref} -75 -86.0 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pd_rep dir=in}
L 4 -100 -60.0 -80 -60.0 {}
T {pd_rep} -75 -66.0 0 0 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=ibn_cmfb1 dir=out}
L 4 100 -120.0 80 -120.0 {}
T {ibn_cmfb1} 75 -126.0 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=ibn_cmfb2 dir=out}
L 4 100 -100.0 80 -100.0 {}
T {ibn_cmfb2} 75 -106.0 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ibn_cmfbr dir=out}
L 4 100 -80.0 80 -80.0 {}
T {ibn_cmfbr} 75 -86.0 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ibn_dac dir=out}
L 4 100 -60.0 80 -60.0 {}
T {ibn_dac} 75 -66.0 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vxref dir=out}
L 4 100 -40.0 80 -40.0 {}
T {vxref} 75 -46.0 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbp_f dir=out}
L 4 100 -20.0 80 -20.0 {}
T {vbp_f} 75 -26.0 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbn_f dir=out}
L 4 100 0.0 80 0.0 {}
T {vbn_f} 75 -6.0 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vb8_f dir=out}
L 4 100 20.0 80 20.0 {}
T {vb8_f} 75 14.0 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vbcp_f dir=out}
L 4 100 40.0 80 40.0 {}
T {vbcp_f} 75 34.0 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vbp_r dir=out}
L 4 100 60.0 80 60.0 {}
T {vbp_r} 75 54.0 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=vbn_r dir=out}
L 4 100 80.0 80 80.0 {}
T {vbn_r} 75 74.0 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=vb8_r dir=out}
L 4 100 100.0 80 100.0 {}
T {vb8_r} 75 94.0 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=vbcp_r dir=out}
L 4 100 120.0 80 120.0 {}
T {vbcp_r} 75 114.0 0 1 0.15 0.15 {}
P 4 5 -80 -140.0 80 -140.0 80 140.0 -80 140.0 -80 -140.0 {}
T {@symname} -30 145.0 0 0 0.2 0.2 {}
T {@name} -30 -160.0 0 0 0.2 0.2 {}
