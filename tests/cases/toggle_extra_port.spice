* Toggle bench case: a scan enable port that the bench has no role for
.subckt scdoze_scan_1 Q CLK D SE VDD VSS
R1 CLK n1 1k
C1 n1 VSS 1f
R2 D Q 1k
.ends
