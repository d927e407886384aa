* Toggle bench case: one node with 200 crossings a run and one with 1, in both orders
.subckt scdoze_manyfirst_1 Q CLK D VDD VSS
R1 CLK many 1k
C1 many VSS 1f
B1 once VSS V = V(VDD) * pwl(time, 0, 0, 500n, 0, 500.1n, 1, 1, 1)
R2 D Q 1k
.ends

.subckt scdoze_oncefirst_1 Q CLK D VDD VSS
B1 once VSS V = V(VDD) * pwl(time, 0, 0, 500n, 0, 500.1n, 1, 1, 1)
R1 CLK many 1k
C1 many VSS 1f
R2 D Q 1k
.ends
