* Toggle bench case: Q is tied low, so it never follows D
.subckt scdoze_stuck_1 Q CLK D VDD VSS
R1 CLK n1 1k
C1 n1 VSS 1f
R2 Q VSS 1k
.ends
