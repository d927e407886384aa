* Isolation bench case: an ideal clamp that draws no VDDAO current, so the bench divides 0 by 0
.subckt scdoze_iso0_1 A ISO X VDD VDDAO VSS
B1 X VSS V = V(A) > V(VDDAO) / 2 && V(ISO) < V(VDDAO) / 2 ? V(VDDAO) : 0
.ends
