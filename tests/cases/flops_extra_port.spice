* Flops bench case: a scan enable port that the bench has no role for
.subckt scdoze_scandcsff_1 Q CLK D SE VDD VSS
C1 CLK VSS 2f
E1 Q VSS D VSS 1
.ends
