* Toggle bench case: a CLK divider peaking at 0.499 and at 0.501 of the supply
.subckt scdoze_below_1 Q CLK D VDD VSS
R1 CLK n1 501k
R2 n1 VSS 499k
R3 D Q 1k
.ends

.subckt scdoze_above_1 Q CLK D VDD VSS
R1 CLK n1 499k
R2 n1 VSS 501k
R3 D Q 1k
.ends
