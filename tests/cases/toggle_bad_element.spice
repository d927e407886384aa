* Toggle bench case: a line that is no SPICE element
.subckt scdoze_follow_1 Q CLK D VDD VSS
R1 CLK n1 1k
C1 n1 VSS 1f
Z1 n1 VSS 1k
R2 D Q 1k
.ends
