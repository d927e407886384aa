* Flops bench case: a flop with no CLK port
.subckt scdoze_noclockdcsff_1 Q D VDD VSS
E1 Q VSS D VSS 1
.ends
