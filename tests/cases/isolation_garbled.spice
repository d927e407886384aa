* Isolation bench case: an ideal clamp without its VDD port, so the bench's instances have one node too many
.subckt scdoze_iso0_1 A ISO X VDDAO VSS
B1 X VSS V = V(A) > V(VDDAO) / 2 && V(ISO) < V(VDDAO) / 2 ? V(VDDAO) : 0
R1 VDDAO VSS 1.2meg
.ends
