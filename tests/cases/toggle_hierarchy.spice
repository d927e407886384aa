* Toggle bench case: n1 and x1.mid inside a subcell follow CLK, 400 crossings in each run
.subckt leaf A Y VDD VSS
R1 A mid 1k
C1 mid VSS 1f
R2 mid Y 1k
.ends

.subckt scdoze_hier_1 Q CLK D VDD VSS
X1 CLK n1 VDD VSS LEAF
C1 n1 VSS 1f
R1 D Q 1k
.ends
