.subckt flop Q CLK D VDD VSS
X0 q1 CLK
.ends
