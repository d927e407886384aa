* Retention bench cases: an ideal sg13g2_dfrbp_1 that takes D while CLK is high, with net5 equal to Q
* and net2 its complement, drawing kit_one from VDD when it holds a 1 and kit_zero when it holds a 0
.param kit_one=500p kit_zero=500p

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
Bdata data VSS V = V(D) > V(VDD) / 2 ? V(VDD) : 0
S1 net5 data CLK VSS pass
C1 net5 VSS 1f
Bnet2 low VSS V = V(net5) > V(VDD) / 2 ? 0 : V(VDD)
R1 low net2 1k
C2 net2 VSS 1f
BQ Q VSS V = V(net5) > V(VDD) / 2 ? V(VDD) : 0
BQN Q_N VSS V = V(VDD) - V(Q)
Bleak VDD VSS I = V(net5) > V(VDD) / 2 ? kit_one : kit_zero
.ends
