# tune_dac: resistor body pin shorted the threshold diode

In the first schematic the body pin of the first step resistor (R0, at x-20) landed on the
coordinates of the gate pin of one threshold device. xschem merged the two labels, and the netlist
put R0's body on vbase instead of VSS. We moved the resistor row to its own y position and
re-checked every net name and fan-out count in the netlist.
