# calib: cal_done read at the wrong threshold

At ff the calib bench stopped with "cal_done rose at -0.0 us", although the logic had stored both
codes. The measure was written as `when v(cal_done)={0.5*vdd}` inside .control. There ngspice does
not substitute the parameter: a two-line deck with a parameter vdd of 1.9 and a node vdd held at
0.2 V crossed at 0.1 V, so the threshold is half the node voltage at the first time point. With
the supply ramp starting at 0 V that is about 0 V, and the first small rise of cal_done counted.
At tt the same measure had read 408 us; why it missed the early crossing there was not traced.

Fix: calib writes the threshold as a number from the corner's supply, and the supply bench takes
half of the node vdd's final value.
