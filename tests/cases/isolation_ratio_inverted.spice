* Isolation bench case: an ideal clamp drawing 1 uA * (1 - A/VDDAO) from VDDAO, so the current
* at A = VDDAO/2 is 0.5 times that at A = 0
.subckt scdoze_iso0_1 A ISO X VDD VDDAO VSS
B1 X VSS V = V(A) > V(VDDAO) / 2 && V(ISO) < V(VDDAO) / 2 ? V(VDDAO) : 0
B2 VDDAO VSS I = 1u * (1 - V(A) / V(VDDAO))
.ends
