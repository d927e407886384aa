* Toggle bench case: CLK__1 is a piece of the CLK net, as an RC extraction writes it
.subckt scdoze_pieces_1 Q CLK D VDD VSS
R1 CLK CLK__1 10
C1 CLK__1 VSS 1f
R2 VDD n1 3k
R3 n1 VSS 1k
R4 D Q 1k
.ends
