scdoze::cell scdoze_rdcsff_1 49 -kind always-on

# The flip-flop core of scdoze_dcsff_1 fills sites 0 to 27 as in its own
# cell. Its PMOS sources stay on the VDD rail and their bodies move to the
# n-well, which the tie on site 29 holds at VDDAO.

# COLUMNS TO THE RIGHT OF THE CORE, IN UM
#   S  13.28-16.64  stacks that write the balloon, then the balloon:
#                   N  bb [MN17 SAVE] s2 [MN18 qi] VSS [MN16 qb] s1
#                      [MN15 SAVE] b [MN13 bb] VSS [MN14 b] bb
#                   P  b [MP13 bb] VDDAO [MP14 b] bb
#   R  17.12-19.46  stacks that write the slave:
#                   N  qb [MN21 RESTORE] r2 [MN22 b] VSS [MN20 bb] r1
#                      [MN19 RESTORE] qi
#   F  19.97-21.41  slave clear, N  qi [MN24 off] VSS [MN25 off] qb
#   V  21.89-23.33  its inverter on VDD:
#                   N  off [MN23 VDD] c1 [MN26 VDD] VSS
#                   P  off [MP23 VDD] VDDAO
# The 0.15 um devices get 0.30 um of diffusion at their contacts, so they
# share no column with a wider device.

# TRACKS AND LAYERS
#   poly 1.95   qb from the core's output gate under the Q column to MN16;
#               b from MN14 to MN22
#   poly 2.40   bb from MN13 to the bb drain of MN17; bb from the balloon's
#               bb drain to MN20
#   poly t4     off from MN24 and MN25 to the clear inverter
#   t4          gate contacts of S, R and MN18; the R gates; b inside the
#               balloon
#   t5          the S gates
#   pt          qb over the balloon to R and F
#   low         qi from the core's qi drop to MN18, R and F (Metal2)
# The balloon walls off Metal1 between n and p, so qb crosses it on pt and
# qi on Metal2. Gates under a poly track end in contacts on t4.

namespace eval scdoze::rdcsff {
namespace path ::scdoze

dcsff_core

# DEVICES
aotie -site 29

nmos MN17 -w 0.74 -site 28
nmos MN18 -w 0.74 -after MN17
nmos MN16 -w 0.74 -after MN18
nmos MN15 -w 0.74 -after MN16
nmos MN13 -w 0.42 -after MN15 -bottom 0.55
nmos MN14 -w 0.42 -after MN13 -bottom 0.55
pmos MP13 -w 0.42 -over MN13 -bottom 2.69
pmos MP14 -w 0.42 -after MP13 -over MN14 -bottom 2.69

nmos MN21 -w 0.74 -site 36
nmos MN22 -w 0.74 -after MN21
nmos MN20 -w 0.74 -after MN22
nmos MN19 -w 0.74 -after MN20

nmos MN24 -w 0.15 -site 42 -bottom 0.745
nmos MN25 -w 0.15 -after MN24 -bottom 0.745

nmos MN23 -w 0.15 -site 46 -bottom 0.745
nmos MN26 -w 0.15 -after MN23 -bottom 0.745
# Contacts from 2.76 to 2.92 um, low enough for the VDD contact above
pmos MP23 -w 0.15 -over MN23 -bottom 2.765

# CONTACTS
foreach {device index} {
    MN17 0  MN18 1  MN15 1  MN13 1  MN14 1
    MN21 0  MN22 1  MN19 1
} {
    band $device $index
}
foreach {device index} {MN17 1  MN16 1  MN21 1  MN20 1  MN23 1} {
    contacts $device $index none
}
# Under pt where it passes over them, and room for the VDDAO via
contacts MP13 0 2.84 3.00
contacts MP14 1 2.84 3.00
contacts MP13 1 2.76 2.92

# SUPPLIES
foreach {device index} {MN18 1  MN13 1  MN22 1  MN24 1  MN26 1} {
    rail $device $index
}
aovia [col MP13 1] 2.84
aovia [col MP23 1] 2.84

# BALLOON
# b and bb run from the N drains up to the P drains. Inside, b reaches the
# MN14/MP14 gate on t4 and bb the MN13/MP13 gate on 2.10, each contact
# standing clear of the other's drain. The planted fault retention_node_cut
# deletes the contact and wire of b on t4.
column MN13 MP13
column MN14 MP14
m1 [col MN15 1] [y n] [col MN15 1] 2.92
m1 [col MN14 1] [y n] [col MN14 1] 2.92
set b_gate [expr {[gate MN14] - 0.085}]
set bb_gate [expr {[gate MN13] + 0.085}]
pcont $b_gate [y t4] v
m1 [col MN15 1] [y t4] $b_gate [y t4]
pcont $bb_gate 2.10 v
m1 $bb_gate 2.10 [col MN14 1] 2.10

# qb: a poly branch from the core's MN10/MP12 gate passes under the Q column
# and over the short MN17 and MN18 gates into MN16. A contact left of MN17
# takes it up to pt, which drops to the MN21 and MN25 drains.
set qb_up [expr {[col MN10 1] + 0.445}]
extend MN16 1.95
poly [gate MN10] 1.95 [gate MN16] 1.95
pcont $qb_up 1.95 v
m1 $qb_up 1.95 $qb_up [y pt] [col MN25 1] [y pt] [col MN25 1] [y n]
m1 [col MN21 0] [y n] [col MN21 0] [y pt]

# qi: the core's drop at the MN9 drain continues on Metal2 to the low
# track, which rises to a contact on the MN18 gate and to the MN19 and MN24
# drains, joined at n.
set qi_drop [col MN9 0]
set qi_gate [expr {[gate MN18] + 0.085}]
set qi_join [expr {([col MN19 1] + [col MN24 0]) / 2.0}]
m2 $qi_drop [y t3] $qi_drop [y low] $qi_join [y low] $qi_join [y n]
m2 $qi_gate [y low] $qi_gate [y t4]
extend MN18 [y t4]
pcont $qi_gate [y t4]
via $qi_gate [y t4] long
m1 [col MN19 1] [y n] [col MN24 0] [y n]
via $qi_join [y n]

# bb: MN13's gate runs left on poly under the b drain to a contact over the
# MN17 drain. The bb drain of the balloon reaches a contact right of it,
# whose poly runs to MN20.
set bb_right [expr {[col MN14 1] + 0.34}]
poly [gate MN13] 2.40 [col MN17 0] 2.40
pcont [col MN17 0] 2.40 v
m1 [col MN17 0] [y n] [col MN17 0] 2.40
m1 [col MN14 1] 2.40 $bb_right 2.40
pcont $bb_right 2.40 v
poly $bb_right 2.40 [gate MN20] 2.40
extend MN20 2.40

# b: MN14's gate runs right on poly under the bb drain to MN22.
poly [gate MN14] 1.95 [gate MN22] 1.95
extend MN22 1.95

# SAVE: the S gates, contacts on t4 beside them, joined on t5
set contact_mn17 [expr {[gate MN17] + 0.085}]
set contact_mn15 [expr {[gate MN15] - 0.085}]
foreach x [list $contact_mn17 $contact_mn15] device {MN17 MN15} {
    extend $device [y t4]
    pcont $x [y t4] v
    m1 $x [y t4] $x [y t5]
}
pin SAVE [expr {$contact_mn17 - 0.08}] [expr {[y t5] - 0.08}] \
    [expr {$contact_mn15 + 0.08}] [expr {[y t5] + 0.08}]

# RESTORE: the R gates, contacts and the pin on t4
set contact_mn21 [expr {[gate MN21] + 0.085}]
extend MN21 [y t4]
pcont $contact_mn21 [y t4] v
extend MN19 [y t4]
pcont [gate MN19] [y t4]
pin RESTORE [expr {$contact_mn21 - 0.08}] [expr {[y t4] - 0.08}] \
    [expr {[gate MN19] + 0.13}] [expr {[y t4] + 0.08}]

# off: the MN24 and MN25 gates on one poly bar to a contact left of the
# inverter's drain column
set off_drain [col MN23 0]
set off_left [expr {$off_drain - 0.435}]
extend MN24 [y t4]
extend MN25 [y t4]
poly [gate MN24] [y t4] $off_left [y t4]
pcont $off_left [y t4] v
m1 $off_left [y t4] $off_drain [y t4]
m1 $off_drain [y n] $off_drain 2.84

# VDD: one poly bar joins MN26 to the MN23/MP23 gate, and a contact above
# the MP23 diffusion takes it from the rail.
column MN23 MP23
extend MN26 1.20
poly [gate MN23] 1.20 [gate MN26] 1.20
extend MP23 3.29
pcont [gate MP23] 3.29
stem [gate MP23] 3.29 [lindex $scdoze::vdd_rail 0]

ports {Q CLK D RESTORE SAVE}
}
