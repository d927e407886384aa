* Slow-clock bench case: the ideal flop with Q low at 0.11 of the supply, just above 10 %
.subckt scdoze_dcsff_1 Q CLK D VDD VSS
B1 low VSS V = 1 - V(CLK, VSS) / V(VDD, VSS)
B2 high VSS V = V(CLK, VSS) / V(VDD, VSS)
S1 D master low VSS pass
C1 master VSS 10f
B3 buffer VSS V = V(master, VSS)
S2 buffer slave high VSS pass
C2 slave VSS 10f
B4 Q VSS V = 0.11 * V(VDD, VSS) + 0.89 * V(slave, VSS)
.model pass sw vt=0.5 vh=0 ron=1k roff=1e12
.ends

* The retention flop is the same flop, with SAVE, RESTORE and VDDAO unused.
.subckt scdoze_rdcsff_1 Q CLK D RESTORE SAVE VDD VDDAO VSS
X1 Q CLK D VDD VSS scdoze_dcsff_1
.ends
