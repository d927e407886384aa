* Toggle bench case: every net is a port
.subckt scdoze_wire_1 Q CLK D VDD VSS
R1 D Q 1k
C1 CLK VSS 1f
.ends
