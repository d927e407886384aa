* Slow-clock bench case: an ideal scdoze_rdcsff_1 whose slave follows its master only while SAVE and
* RESTORE are at VSS and VDDAO is at VDD, beside an ideal scdoze_dcsff_1
.subckt scdoze_dcsff_1 Q CLK D VDD VSS
B1 low VSS V = 1 - V(CLK, VSS) / V(VDD, VSS)
B2 high VSS V = V(CLK, VSS) / V(VDD, VSS)
S1 D master low VSS pass
C1 master VSS 10f
B3 buffer VSS V = V(master, VSS)
S2 buffer slave high VSS pass
C2 slave VSS 10f
B4 Q VSS V = V(slave, VSS)
.model pass sw vt=0.5 vh=0 ron=1k roff=1e12
.ends

.subckt scdoze_rdcsff_1 Q CLK D RESTORE SAVE VDD VDDAO VSS
B1 low VSS V = 1 - V(CLK, VSS) / V(VDD, VSS)
B6 usable VSS V = (V(SAVE, VSS) < 0.1 && V(RESTORE, VSS) < 0.1 && abs(V(VDDAO, VDD)) < 0.01) ? 1 : 0
B2 high VSS V = V(usable, VSS) * V(CLK, VSS) / V(VDD, VSS)
S1 D master low VSS pass
C1 master VSS 10f
B3 buffer VSS V = V(master, VSS)
S2 buffer slave high VSS pass
C2 slave VSS 10f
B4 Q VSS V = V(slave, VSS)
.model pass sw vt=0.5 vh=0 ron=1k roff=1e12
.ends
