* Isolation bench case: an ideal clamp, X = A and not ISO on VDDAO, with 1 uA from VDDAO to VSS at every A
.subckt scdoze_iso0_1 A ISO X VDD VDDAO VSS
B1 X VSS V = V(A) > V(VDDAO) / 2 && V(ISO) < V(VDDAO) / 2 ? V(VDDAO) : 0
R1 VDDAO VSS 1.2meg
.ends
