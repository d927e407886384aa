* Flops bench hand check: 2 fF from CLK to VSS in place of a flop; Q follows D
.subckt scdoze_clockload_1 Q CLK D VDD VSS
C1 CLK VSS 2f
E1 Q VSS D VSS 1
.ends
