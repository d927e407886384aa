* Toggle bench case: a net name with a minus sign, 200 crossings in each run
.subckt scdoze_odd_1 Q CLK D VDD VSS
R1 CLK n-1 1k
C1 n-1 VSS 1f
R2 D Q 1k
.ends
