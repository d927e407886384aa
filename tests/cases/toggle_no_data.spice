* Toggle bench case: no D port
.subckt scdoze_nodata_1 Q CLK VDD VSS
R1 CLK n1 1k
C1 n1 VSS 1f
R2 VDD Q 1k
.ends
