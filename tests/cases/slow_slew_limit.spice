* Slow-clock bench case: the ideal flop, but the slave takes only a CLK edge whose 20 to 80 % time is
* under 1.8 ns (a full ramp under 3 ns), so the copy with the 2.51 ns slew misses every edge
.subckt scdoze_dcsff_1 Q CLK D VDD VSS
B1 low VSS V = 1 - V(CLK, VSS) / V(VDD, VSS)
B2 high VSS V = V(CLK, VSS) / V(VDD, VSS)
S1 D master low VSS pass
C1 master VSS 10f
B3 buffer VSS V = V(master, VSS)

* CLK 1.8 ns late must still be below 20 % when CLK passes 80 %
T1 high VSS late VSS Z0=50 TD=1.8n
R1 late VSS 50
B5 early VSS V = 1 - V(late, VSS)
S2 buffer middle high VSS edge
S3 middle slave early VSS edge

C2 slave VSS 10f
B4 Q VSS V = V(slave, VSS)
.model pass sw vt=0.5 vh=0 ron=1k roff=1e12
.model edge sw vt=0.8 vh=0 ron=1k roff=1e12
.ends

* The retention flop is the same flop, with SAVE, RESTORE and VDDAO unused.
.subckt scdoze_rdcsff_1 Q CLK D RESTORE SAVE VDD VDDAO VSS
X1 Q CLK D VDD VSS scdoze_dcsff_1
.ends
