* Toggle bench case: an element line with one node
.subckt scdoze_follow_1 Q CLK D VDD VSS
R1 CLK n1 1k
C1 n1
R2 D Q 1k
.ends
