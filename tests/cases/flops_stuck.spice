* Flops bench case: Q held at VSS, so the run with D = Q = 1 never sets Q
.subckt scdoze_stuckdcsff_1 Q CLK D VDD VSS
C1 CLK VSS 2f
R1 Q VSS 1k
.ends
