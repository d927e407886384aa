* Toggle bench case: a quiet scdoze_dcsff_1 and a scdoze_rdcsff_1 whose n1 follows CLK only while SAVE
* and RESTORE are low and VDDAO is up, so both figures come from one run
.subckt scdoze_dcsff_1 Q CLK D VDD VSS
R1 VSS n1 1k
C1 n1 VSS 1f
R2 D Q 1k
.ends

.subckt scdoze_rdcsff_1 Q CLK D RESTORE SAVE VDD VDDAO VSS
B1 n1 VSS V = V(SAVE) < V(VDD) / 2 && V(RESTORE) < V(VDD) / 2 && V(VDDAO) > V(VDD) / 2 ? V(CLK) : 0
C1 n1 VSS 1f
R2 D Q 1k
.ends
