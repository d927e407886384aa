* Toggle bench case: n1 pulses above half the supply for 20 ps at 500 ns, 2 crossings in each run
.subckt scdoze_narrow_1 Q CLK D VDD VSS
B1 n1 VSS V = V(VDD) * pwl(time, 0, 0, 500n, 0, 500.005n, 1, 500.025n, 1, 500.03n, 0, 1, 0)
R1 D Q 1k
.ends
