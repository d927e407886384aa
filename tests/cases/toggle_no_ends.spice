* Toggle bench case: the .ends line is missing
.subckt scdoze_follow_1 Q CLK D VDD VSS
R1 CLK n1 1k
C1 n1 VSS 1f
R2 D Q 1k
