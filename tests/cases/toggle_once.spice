* Toggle bench case: n1 rises once, at 500 ns, inside the counted cycles
.subckt scdoze_once_1 Q CLK D VDD VSS
B1 n1 VSS V = V(VDD) * pwl(time, 0, 0, 500n, 0, 500.1n, 1, 1, 1)
R1 D Q 1k
.ends
