* Static bench case: Q sits at 121 mV with D high, just above 10 % of the 1.2 V supply,
* and at 1.081 V with D low
.subckt scdoze_dcsff_1 Q CLK D VDD VSS
V1 dcs1 VSS 0
V2 dcs2 VSS 0
B1 Q VSS V = 1.081 - 0.960 * V(D) / V(VDD)
.ends
