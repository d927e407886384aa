* Slow-clock bench case: the ideal flop with its slave held at the supply until 35 ns, so Q stays at 1
* and the edge at 21 ns, the first that must store a 0, is not taken
.subckt scdoze_dcsff_1 Q CLK D VDD VSS
B1 low VSS V = 1 - V(CLK, VSS) / V(VDD, VSS)
B2 high VSS V = V(CLK, VSS) / V(VDD, VSS)
S1 D master low VSS pass
C1 master VSS 10f
B3 buffer VSS V = V(master, VSS)
V1 ready VSS PWL(0 0 35n 0 35.01n 1)
B5 preset VSS V = 1 - V(ready, VSS)
S2 buffer middle high VSS pass
S3 middle slave ready VSS pass
S4 VDD slave preset VSS pass
C2 slave VSS 10f
B4 Q VSS V = V(slave, VSS)
.model pass sw vt=0.5 vh=0 ron=1k roff=1e12
.ends

* The retention flop is the same flop, with SAVE, RESTORE and VDDAO unused.
.subckt scdoze_rdcsff_1 Q CLK D RESTORE SAVE VDD VDDAO VSS
X1 Q CLK D VDD VSS scdoze_dcsff_1
.ends
