* Static bench case: Q follows D's level, but leaves it for 1 us in the middle of the hold
* and comes back before the end
.subckt scdoze_dcsff_1 Q CLK D VDD VSS
V1 dcs1 VSS 0
V2 dcs2 VSS 0
B1 Q VSS V = 1.2 - V(D) + ((time > 100u) && (time < 101u) ? 0.6 : 0)
.ends
