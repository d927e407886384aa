* Isolation bench case: an ideal clamp whose X sits at 11 % of VDDAO with A at VDDAO, and 1 uA from VDDAO to VSS
.subckt scdoze_iso0_1 A ISO X VDD VDDAO VSS
B1 X VSS V = abs(V(A) - V(VDDAO)) < 0.01 * V(VDDAO) ? 0.11 * V(VDDAO) : (V(A) > V(VDDAO) / 2 && V(ISO) < V(VDDAO) / 2 ? V(VDDAO) : 0)
R1 VDDAO VSS 1.2meg
.ends
