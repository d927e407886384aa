* Static bench case: a cell with no dcs1 or dcs2 net, so the bench's measures find no node
.subckt scdoze_dcsff_1 Q CLK D VDD VSS
R1 D n1 1k
B1 Q VSS V = V(VDD) - V(D)
.ends
