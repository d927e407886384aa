* Retention bench cases: an ideal scdoze_rdcsff_1 of switches, capacitors and B sources
* A case includes this file and sets the parameters that it changes after the include.
* kept      1: SAVE copies the slave into the balloon; 0: it writes the level stuck (0 or 1)
* qi_one    level of qi while VDD is off, with a 1 in the balloon (qb_one, qi_zero, qb_zero alike)
* q_high    Q for a 1, as a share of VDD (q_low for a 0)
* wake_one  1: the slave wakes holding a 1; 0: it wakes holding the level it was cleared to
* restore_one  1: RESTORE writes a 1; 0: it writes only a 0
* ao_one    VDDAO current with a 1 in the balloon (ao_zero with a 0)
* b_leak    resistance from the balloon node to VSS
.param kept=1 stuck=0
.param qi_one=0 qb_one=0 qi_zero=0 qb_zero=0
.param q_high=1 q_low=0
.param wake_one=0 restore_one=1
.param ao_one=100p ao_zero=100p
.param b_leak=1e18
.model pass sw vt=0.6 vh=0 ron=1 roff=1e12

.subckt scdoze_rdcsff_1 Q CLK D RESTORE SAVE VDD VDDAO VSS
* SUPPLY STATE
Bup up VSS V = V(VDD) > V(VDDAO) / 2 ? 1.2 : 0
Boff off VSS V = V(VDD) > V(VDDAO) / 2 ? 0 : 1.2

* SLAVE, WRITTEN WHILE CLK IS HIGH, RESTORED, AND CLEARED WHILE VDD IS OFF
Bdata data VSS V = V(D) > V(VDD) / 2 ? V(VDD) : 0
Brestore back VSS V = V(b) > V(VDDAO) / 2 ? V(VDD) : 0
Bclear floor VSS V = wake_one > 0.5 && V(VDD) > V(VDDAO) / 4 ? V(VDDAO) : (V(b) > V(VDDAO) / 2 ? qi_one : qi_zero)
Bwrite write VSS V = V(RESTORE) > V(VDDAO) / 2 && (V(b) < V(VDDAO) / 2 || restore_one > 0.5) ? 1.2 : 0
S1 qi data CLK VSS pass
S2 qi back write VSS pass
S3 qi floor off VSS pass
C1 qi VSS 1f
Bqb qbl VSS V = V(up) > 0.6 ? (V(qi) > V(VDD) / 2 ? 0 : V(VDD)) : (V(b) > V(VDDAO) / 2 ? qb_one : qb_zero)
R1 qbl qb 1k
C2 qb VSS 1f
BQ Q VSS V = V(qb) > V(VDD) / 2 ? q_low * V(VDD) : q_high * V(VDD)

* BALLOON
Bsave saved VSS V = kept > 0.5 ? (V(qi) > V(VDD) / 2 ? V(VDDAO) : 0) : stuck * V(VDDAO)
S4 b saved SAVE VSS pass
C3 b VSS 1f
R2 b VSS {b_leak}
Bbb bbl VSS V = V(b) > V(VDDAO) / 2 ? 0 : V(VDDAO)
R3 bbl bb 1k
C4 bb VSS 1f

* STANDBY CURRENT
Bao VDDAO VSS I = V(b) > V(VDDAO) / 2 ? ao_one : ao_zero
.ends
