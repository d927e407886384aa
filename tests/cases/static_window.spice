* Static bench case: dcs1 steps to 500 mV at the D change and falls back to 20 mV 5 ns later,
* before the bench's window opens. dcs2 peaks at 80 mV for 100 ns at 150 us.
.subckt scdoze_dcsff_1 Q CLK D VDD VSS
V1 dcs1 VSS PWL(0 0.02 20n 0.02 20.05n 0.5 25n 0.5 25.05n 0.02)
V2 dcs2 VSS PWL(0 0.02 150u 0.02 150.01u 0.08 150.11u 0.08 150.12u 0.02)
B1 Q VSS V = V(VDD) - V(D)
.ends
