* Retention bench case: an ideal sg13g2_dfrbp_1 whose slave nets are named slave and slave_b, not net5
* and net2, so the .ic of the bench reaches no node
.param kit_one=500p kit_zero=500p

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
Bdata data VSS V = V(D) > V(VDD) / 2 ? V(VDD) : 0
S1 slave data CLK VSS pass
C1 slave VSS 1f
Bslave_b low VSS V = V(slave) > V(VDD) / 2 ? 0 : V(VDD)
R1 low slave_b 1k
C2 slave_b VSS 1f
BQ Q VSS V = V(slave) > V(VDD) / 2 ? V(VDD) : 0
BQN Q_N VSS V = V(VDD) - V(Q)
Bleak VDD VSS I = V(slave) > V(VDD) / 2 ? kit_one : kit_zero
.ends
