# Whole circuit: no operating point

The first transient of the whole circuit stopped in the operating-point solve with a singular
matrix. Two groups of nodes have no DC path: the plates of C_R while every replica switch is open,
and the inner nodes of the replica while pd_rep turns its bias off. The PWL sources for the supply,
rst_n and range also had no DC value, so ngspice solved the operating point at their first point
only by chance.

We gave every PWL source a DC value equal to its first point and set rshunt to 1 Tohm in the bench
fixture. A 1 Tohm shunt moves the charge on C_R by less than 1 uV over a 20 us trial.
