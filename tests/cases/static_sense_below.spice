* Static bench case: dcs1 sits at 50 mV and dcs2 at 99.9 mV, and Q is the complement of D
.subckt scdoze_dcsff_1 Q CLK D VDD VSS
V1 dcs1 VSS 0.05
V2 dcs2 VSS 0.0999
B1 Q VSS V = V(VDD) - V(D)
.ends
