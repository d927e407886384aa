* Toggle bench case: n1 follows CLK only with D at 1, n2 rises once only with D at 0
.subckt scdoze_level_1 Q CLK D VDD VSS
B1 n1 VSS V = V(CLK) * V(D) / V(VDD)
B2 n2 VSS V = V(VDD) * (1 - V(D) / V(VDD)) * pwl(time, 0, 0, 500n, 0, 500.1n, 1, 1, 1)
R1 D Q 1k
.ends
