deck with an instance of a subcircuit that is not defined, which ngspice must refuse
Vdd vdd 0 1.8
Xmissing vdd 0 no_such_cell
R1 vdd 0 1k
.end
