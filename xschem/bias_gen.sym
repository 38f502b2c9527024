v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=VDD dir=inout}
L 4 -100 -130 -80 -130 {}
T {VDD} -75 -137 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VSS dir=inout}
L 4 -100 -110 -80 -110 {}
T {VSS} -75 -117 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=iref dir=in}
L 4 -100 -90 -80 -90 {}
T {iref} -75 -97 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=pd_rep dir=in}
L 4 -100 -70 -80 -70 {}
T {pd_rep} -75 -77 0 0 0.15 0.15 {}
B 5 97.5 -132.5 102.5 -127.5 {name=ibn_cmfb1 dir=out}
L 4 100 -130 80 -130 {}
T {ibn_cmfb1} 75 -137 0 1 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=ibn_cmfb2 dir=out}
L 4 100 -110 80 -110 {}
T {ibn_cmfb2} 75 -117 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=ibn_cmfbr dir=out}
L 4 100 -90 80 -90 {}
T {ibn_cmfbr} 75 -97 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=ibn_dac dir=out}
L 4 100 -70 80 -70 {}
T {ibn_dac} 75 -77 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vxref dir=out}
L 4 100 -50 80 -50 {}
T {vxref} 75 -57 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vbp_f dir=out}
L 4 100 -30 80 -30 {}
T {vbp_f} 75 -37 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vbn_f dir=out}
L 4 100 -10 80 -10 {}
T {vbn_f} 75 -17 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=vb8_f dir=out}
L 4 100 10 80 10 {}
T {vb8_f} 75 3 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=vbcp_f dir=out}
L 4 100 30 80 30 {}
T {vbcp_f} 75 23 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=vbp_r dir=out}
L 4 100 50 80 50 {}
T {vbp_r} 75 43 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=vbn_r dir=out}
L 4 100 70 80 70 {}
T {vbn_r} 75 63 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=vb8_r dir=out}
L 4 100 90 80 90 {}
T {vb8_r} 75 83 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=vbcp_r dir=out}
L 4 100 110 80 110 {}
T {vbcp_r} 75 103 0 1 0.15 0.15 {}
P 4 5 -80 -150 80 -150 80 150 -80 150 -80 -150 {}
T {@symname} -30 -180 0 0 0.2 0.2 {}
T {@name} -30 -165 0 0 0.2 0.2 {}
