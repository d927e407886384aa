.subckt flop Q CLK D VDD VSS
Cw0 CLK VSS 6.06e-17
.ends
