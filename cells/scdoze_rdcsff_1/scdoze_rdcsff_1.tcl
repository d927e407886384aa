scdoze::cell scdoze_rdcsff_1 49 -kind always-on

# The core of scdoze_dcsff_1 (tcl/dcsff.tcl) fills sites 0 to 27. Its PMOS
# sources stay on the VDD rail and their bodies move to the n-well, which the
# tie on site 29 holds at VDDAO.

# COLUMNS TO THE RIGHT OF THE CORE, IN UM
#   S  13.28-16.64  stacks that write the balloon, then the balloon:
#                   N  bb [MN20 SAVE] s2 [MN21 qi] VSS [MN19 qb] s1
#                      [MN18 SAVE] b [MN16 bb] VSS [MN17 b] bb
#                   P  b [MP15 bb] VDDAO [MP16 b] bb
#   R  17.12-19.46  stacks that write the slave:
#                   N  qb [MN24 RESTORE] r2 [MN25 b] VSS [MN23 bb] r1
#                      [MN22 RESTORE] qi
#   F  19.97-21.41  slave clear, N  qi [MN28 off] VSS [MN29 off] qb
#   V  21.89-23.33  its inverter on VDD:
#                   N  off [MN26 VDD] c1 [MN27 VDD] VSS
#                   P  off [MP17 VDD] VDDAO
# The 0.15 um devices get 0.30 um of diffusion at their contacts, so they
# share no column with a wider device.

# TRACKS AND LAYERS
#   poly 3.47   qb from the MP12 gate under the VDD rail, past the keeper
#               and inverter of dcs2, to the contact on pt
#   poly 1.95   qb from beside the core to MN19; b from MN17 to MN25
#   poly 2.40   bb from MN16 to the bb drain of MN20; bb from the balloon's
#               bb drain to MN23
#   poly t4     off from MN28 and MN29 to the clear inverter
#   t4          gate contacts of S, R and MN21; the R gates; b inside the
#               balloon
#   t5          the S gates
#   pt          qb over the balloon to R and F
#   low         qi from its t5 track in the core to MN21, R and F (Metal2)
# The core leaves no Metal1 or Metal2 track free through the keeper and
# inverter of dcs2 at its right end, so qb leaves on poly above the PMOS
# gates and qi on Metal2 over the VSS rail. The balloon walls off Metal1
# between n and p, so qb crosses it on pt and qi on Metal2. Gates under a
# poly track end in contacts on t4.

namespace eval scdoze::rdcsff {
namespace path ::scdoze

# The qb track keeps 0.19 um from the end of the dcs2 inverter's gate
# (Gat.b) and 0.095 um from the VDD tap of a gated cell flipped above
# (Gat.d).
set qb_top 3.47

dcsff_core

# DEVICES
aotie -site 29

nmos MN20 -w 0.74 -site 28
nmos MN21 -w 0.74 -after MN20
nmos MN19 -w 0.74 -after MN21
nmos MN18 -w 0.74 -after MN19
nmos MN16 -w 0.42 -after MN18 -bottom 0.55
nmos MN17 -w 0.42 -after MN16 -bottom 0.55
pmos MP15 -w 0.42 -over MN16 -bottom 2.69
pmos MP16 -w 0.42 -after MP15 -over MN17 -bottom 2.69

nmos MN24 -w 0.74 -site 36
nmos MN25 -w 0.74 -after MN24
nmos MN23 -w 0.74 -after MN25
nmos MN22 -w 0.74 -after MN23

nmos MN28 -w 0.15 -site 42 -bottom 0.745
nmos MN29 -w 0.15 -after MN28 -bottom 0.745

nmos MN26 -w 0.15 -site 46 -bottom 0.745
nmos MN27 -w 0.15 -after MN26 -bottom 0.745
# Contacts from 2.76 to 2.92 um, low enough for the VDD contact above
pmos MP17 -w 0.15 -over MN26 -bottom 2.765

# CONTACTS
foreach {device index} {
    MN20 0  MN21 1  MN18 1  MN16 1  MN17 1
    MN24 0  MN25 1  MN22 1
} {
    band $device $index
}
foreach {device index} {MN20 1  MN19 1  MN24 1  MN23 1  MN26 1} {
    contacts $device $index none
}
# Under pt where it passes over them, and room for the VDDAO via
contacts MP15 0 2.84 3.00
contacts MP16 1 2.84 3.00
contacts MP15 1 2.76 2.92

# SUPPLIES
foreach {device index} {MN21 1  MN16 1  MN25 1  MN28 1  MN27 1} {
    rail $device $index
}
aovia [col MP15 1] 2.84
aovia [col MP17 1] 2.84

# BALLOON
# b and bb run from the N drains up to the P drains. Inside, b reaches the
# MN17/MP16 gate on t4 and bb the MN16/MP15 gate on 2.10, each contact
# standing clear of the other's drain. The planted fault retention_node_cut
# deletes the contact and wire of b on t4.
column MN16 MP15
column MN17 MP16
m1 [col MN18 1] [y n] [col MN18 1] 2.92
m1 [col MN17 1] [y n] [col MN17 1] 2.92
set b_gate [expr {[gate MN17] - 0.085}]
set bb_gate [expr {[gate MN16] + 0.085}]
pcont $b_gate [y t4] v
m1 [col MN18 1] [y t4] $b_gate [y t4]
pcont $bb_gate 2.10 v
m1 $bb_gate 2.10 [col MN17 1] 2.10

# qb: poly from the top of the MP12 gate runs under the VDD rail past the
# keeper and inverter of dcs2. A contact right of the core takes it to pt,
# which drops to the MN24 and MN29 drains, and a branch comes down between
# the core and MN20 and runs on 1.95 over the short MN20 and MN21 gates into
# MN19.
set qb_down [expr {[col MN15 1] + 0.33}]
set qb_up [expr {[col MN20 0] + 0.075}]
poly [gate MP12] $qb_top $qb_up $qb_top $qb_up [y pt]
poly $qb_down $qb_top $qb_down 1.95 [gate MN19] 1.95
extend MN19 1.95
pcont $qb_up [y pt]
# Poly as wide as the contact's up to the track, which would leave a notch (Gat.b)
rect poly [expr {$qb_up - 0.15}] [y pt] [expr {$qb_up + 0.15}] [expr {$qb_top + 0.065}]
m1 $qb_up [y pt] [col MN29 1] [y pt] [col MN29 1] [y n]
m1 [col MN24 0] [y n] [col MN24 0] [y pt]

# qi: a Metal2 drop from t5 beside MN14 to the low track, which runs past
# the core and rises to a contact on the MN21 gate and to the MN22 and MN28
# drains, joined at n.
set qi_drop [col MN14 1]
set qi_gate [expr {[gate MN21] + 0.085}]
set qi_join [expr {([col MN22 1] + [col MN28 0]) / 2.0}]
via $qi_drop [y t5]
m2 $qi_drop [y t5] $qi_drop [y low] $qi_join [y low] $qi_join [y n]
m2 $qi_gate [y low] $qi_gate [y t4]
extend MN21 [y t4]
pcont $qi_gate [y t4]
via $qi_gate [y t4] long
m1 [col MN22 1] [y n] [col MN28 0] [y n]
via $qi_join [y n]

# bb: MN16's gate runs left on poly under the b drain to a contact over the
# MN20 drain. The bb drain of the balloon reaches a contact right of it,
# whose poly runs to MN23.
set bb_right [expr {[col MN17 1] + 0.34}]
poly [gate MN16] 2.40 [col MN20 0] 2.40
pcont [col MN20 0] 2.40 v
m1 [col MN20 0] [y n] [col MN20 0] 2.40
m1 [col MN17 1] 2.40 $bb_right 2.40
pcont $bb_right 2.40 v
poly $bb_right 2.40 [gate MN23] 2.40
extend MN23 2.40

# b: MN17's gate runs right on poly under the bb drain to MN25.
poly [gate MN17] 1.95 [gate MN25] 1.95
extend MN25 1.95

# SAVE: the S gates, contacts on t4 beside them, joined on t5
set contact_mn20 [expr {[gate MN20] + 0.085}]
set contact_mn18 [expr {[gate MN18] - 0.085}]
foreach x [list $contact_mn20 $contact_mn18] device {MN20 MN18} {
    extend $device [y t4]
    pcont $x [y t4] v
    m1 $x [y t4] $x [y t5]
}
pin SAVE [expr {$contact_mn20 - 0.08}] [expr {[y t5] - 0.08}] \
    [expr {$contact_mn18 + 0.08}] [expr {[y t5] + 0.08}]

# RESTORE: the R gates, contacts and the pin on t4
set contact_mn24 [expr {[gate MN24] + 0.085}]
extend MN24 [y t4]
pcont $contact_mn24 [y t4] v
extend MN22 [y t4]
pcont [gate MN22] [y t4]
pin RESTORE [expr {$contact_mn24 - 0.08}] [expr {[y t4] - 0.08}] \
    [expr {[gate MN22] + 0.13}] [expr {[y t4] + 0.08}]

# off: the MN28 and MN29 gates on one poly bar to a contact left of the
# inverter's drain column
set off_drain [col MN26 0]
set off_left [expr {$off_drain - 0.435}]
extend MN28 [y t4]
extend MN29 [y t4]
poly [gate MN28] [y t4] $off_left [y t4]
pcont $off_left [y t4] v
m1 $off_left [y t4] $off_drain [y t4]
m1 $off_drain [y n] $off_drain 2.84

# VDD: one poly bar joins MN27 to the MN26/MP17 gate, and a contact above
# the MP17 diffusion takes it from the rail.
column MN26 MP17
extend MN27 1.20
poly [gate MN26] 1.20 [gate MN27] 1.20
extend MP17 3.29
pcont [gate MP17] 3.29
stem [gate MP17] 3.29 [lindex $scdoze::vdd_rail 0]

ports {Q CLK D RESTORE SAVE}
}
