* Toggle bench case: n1 pulses above half the supply for 1 ps at 500 ns, 2 crossings in each run
.subckt scdoze_narrow_1 Q CLK D VDD VSS
B1 n1 VSS V = V(VDD) * pwl(time, 0, 0, 500n, 0, 500.0005n, 1, 500.0015n, 1, 500.002n, 0, 1, 0)
R1 D Q 1k
.ends
