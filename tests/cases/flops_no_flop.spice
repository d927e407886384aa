* Flops bench case: no cell named like one of our flops
.subckt scdoze_other_1 Q CLK D VDD VSS
C1 CLK VSS 2f
E1 Q VSS D VSS 1
.ends
