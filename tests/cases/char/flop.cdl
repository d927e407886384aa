* flop schematic
.SUBCKT flop Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MN0 q1 CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
mp1 Q q1 VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
.ENDS
