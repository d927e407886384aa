scdoze::cell scdoze_rdcsff_1 49 -kind always-on

# The 26-transistor core of the first scdoze_dcsff_1 fills sites 0 to 27.
# Its PMOS sources stay on the VDD rail and their bodies move to the
# n-well, which the tie on site 29 holds at VDDAO.

# CORE COLUMNS, IN UM FROM THE LEFT SIDE
#   A  0.95-1.46    data inverter MN0/MP0
#   C  2.39-4.43    both change-sensing stacks on one diffusion:
#                   P  dcs2 [MP5 D] a2 [MP4 qb] pc [MP2 qi] a1 [MP3 db] dcs1
#                   N  VSS [MN4 D] dcs2 [MN3 qb] VSS [MN1 qi] dcs1 [MN2 db] VSS
#   K  5.27-5.78    clock stage MP1/MN5
#   L  6.29-8.69    half that drives qb:
#                   P  k1 [MP8 CLK] qb [MP7 dcs1] k1 [MP6 qi] VDD
#                   N  dcs1 [MN11 qb] sr [MN6 dcs1] qb [MN8 qi] VSS
#   R  9.65-12.05   half that drives qi, the same order with qi and qb,
#                   dcs2 and dcs1 exchanged
#   O  12.05-12.56  output MP12/MN10
# With 1 um keepers L starts at site 16, where MN11 keeps exactly
# 0.21 um (Act.b) from MN5, and R at site 23, where MN12 clears MN8.

# The pSD that Magic draws around a PMOS reaches 0.18 um past its diffusion
# and must keep 0.31 um from the pSD that a kit neighbour brings 0.07 um
# into the cell (pSD.b), so P diffusion keeps 0.56 um from the sides.

# CORE TRACKS
#   t3    dcs1, qi in R
#   t4    D pin, qi from C to L, qb in R
#   t5    db in C, qi from K over MN12, dcs2 in R
#   t6    qb in C, CLK from K to R
#   t7    qb from C to L, qi in R
#   pt    pc, k1, k2
#   high  dcs2 (Metal2)
#   low   sr (Metal2)
# qb drops to t4 between L and R. qi rises to t7 over the MN12 gate, where
# dcs2 comes down from high on its own drop to reach t5.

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

# CORE DEVICES
nmos MN0 -w 0.42 -site 2 -bottom 0.55
pmos MP0 -w 0.42 -over MN0 -bottom 2.69

nmos MN4 -w 0.42 -site 5 -bottom 0.55
pmos MP5 -w 0.84 -over MN4
nmos MN3 -w 0.42 -after MN4 -bottom 0.55
pmos MP4 -w 0.84 -after MP5 -over MN3
nmos MN1 -w 0.42 -after MN3 -bottom 0.55
pmos MP2 -w 0.84 -after MP4 -over MN1
nmos MN2 -w 0.42 -after MN1 -bottom 0.55
pmos MP3 -w 0.84 -after MP2 -over MN2

nmos MN5 -w 0.74 -site 11
pmos MP1 -w 0.84 -over MN5

# MP8 and MP11 sit low enough that pt passes over the drain they share.
pmos MP7 -w 1.0 -site 16
pmos MP8 -w 0.42 -before MP7 -bottom 2.77
nmos MN6 -w 0.74 -under MP7
nmos MN11 -w 0.30 -l 1.0 -before MN6 -bottom 0.67
pmos MP6 -w 1.0 -after MP7
nmos MN8 -w 0.42 -after MN6 -under MP6 -bottom 0.55

# MN12 sits low for a gate contact on t3.
pmos MP10 -w 1.0 -site 23
pmos MP11 -w 0.42 -before MP10 -bottom 2.77
nmos MN7 -w 0.74 -under MP10
nmos MN12 -w 0.30 -l 1.0 -before MN7 -bottom 0.64
pmos MP9 -w 1.0 -after MP10
nmos MN9 -w 0.42 -after MN7 -under MP9 -bottom 0.55
pmos MP12 -w 1.12 -after MP9
nmos MN10 -w 0.74 -after MN9 -under MP12

# CORE CONTACTS
# Most columns keep their contacts in the n or p band only. a1 and a2
# join their devices through the diffusion alone.
foreach {device index} {
    MN0 0  MN0 1  MP0 0  MP0 1
    MN4 0  MN4 1  MN3 1  MN1 1  MP5 0  MP4 1
    MN5 0  MN5 1  MP1 0  MP1 1
    MN11 0  MN11 1  MN6 1  MN8 1  MP6 1
    MN7 1  MN9 1  MP9 1
} {
    band $device $index
}
contacts MP5 1 none
contacts MP2 1 none
# Room under t3 for the dcs1 via at the same column
contacts MN2 1 0.62 0.78
# Under pt where it passes over them
contacts MP3 1 2.84 3.00
contacts MP8 1 2.84 3.00
contacts MP11 1 2.84 3.00
# Room over t7 for the vias beside them
contacts MP8 0 2.96 3.12
contacts MP11 0 2.96 3.12
contacts MP7 1 3.07 3.23
contacts MP10 1 3.07 3.23
contacts MN12 0 0.71 0.87
contacts MN12 1 0.71 0.87

# CORE SUPPLIES
foreach {device index} {MN0 0 MN4 0 MN3 1 MN5 0 MN8 1 MN9 1} {
    rail $device $index
}
rail MN2 1 0.78
foreach {device index} {MP0 0 MP1 1 MP6 1 MP9 1} {
    rail $device $index
}

# CORE GATE COLUMNS
foreach {nmos pmos} {MN0 MP0 MN4 MP5 MN3 MP4 MN1 MP2 MN2 MP3 MN5 MP1
                     MN6 MP7 MN8 MP6 MN7 MP10 MN9 MP9 MN10 MP12} {
    column $nmos $pmos
}

# D: one poly bridge joins both D columns; the pin sits on its contact.
set x [expr {([col MN0 1] + [col MN4 0]) / 2.0}]
poly [gate MN0] [y t4] [gate MN4] [y t4]
pcont $x [y t4]
pin D [expr {$x - 0.15}] 1.00 [expr {$x + 0.15}] 1.63 -direction input

# db: drain column of the inverter, then t5 to the MN2/MP3 gate.
m1 [col MN0 1] [y n] [col MN0 1] [y p]
m1 [col MN0 1] [y t5] [gate MN2] [y t5]
pcont [gate MN2] [y t5]

# dcs2: both drains rise on Metal2 to the high track, which runs to R. It
# comes down to the MN12 drain, and to t5 for the MN7/MP10 gate right of
# the qi drop.
set swap_qi [expr {[col MN12 0] + 0.455}]
set drop_dcs2 [expr {$swap_qi + 0.5}]
via [col MP5 0] [y p] square
via [col MN4 1] [y nv] square
m2 [col MP5 0] [y p] [col MP5 0] [y high] $drop_dcs2 [y high] $drop_dcs2 [y t5]
m2 [col MN4 1] [y nv] [col MN4 1] [y high]
m2 [col MN12 0] [y high] [col MN12 0] [y nv]
via [col MN12 0] [y nv] square
via $drop_dcs2 [y t5]
m1 $drop_dcs2 [y t5] [gate MN7] [y t5]
pcont [gate MN7] [y t5]

# pc: the join of MP4 and MP2 to MP1, on pt.
foreach x [list [col MP4 1] [col MP1 0]] {
    stem $x [y p] [y pt]
}
m1 [col MP4 1] [y pt] [col MP1 0] [y pt]

# dcs1: N drain up to t3, P drain down to t7 and over Metal2 to t3, then
# t3 to MN11 and the MN6/MP7 gate.
m1 [col MN1 1] [y n] [col MN1 1] [y t3] [gate MN6] [y t3] [gate MN6] [y t4]
m1 [col MN11 0] [y n] [col MN11 0] [y t3]
stem [col MP3 1] 2.92 [y t7]
drop [col MP3 1] [y t7] [y t3]
pcont [gate MN6] [y t4]

# qb: the MN3/MP4 gate on t6, up to t7 beyond C, over L to the drains.
# MN11 takes it over Metal2 to t4. Past L it drops to t4 for R, where a
# poly bridge joins the two qb columns.
set jog_c [expr {([col MP3 1] + [col MP1 0]) / 2.0}]
pcont [gate MN3] [y g6]
m1 [gate MN3] [y t6] $jog_c [y t6] $jog_c [y t7] [col MN6 1] [y t7]
stem [col MP7 0] 2.92 [y t7]
via [col MN6 1] [y nv] square
m2 [col MN6 1] [y nv] [col MN6 1] [y t7]
via [col MN6 1] [y t7]
extend MN11 [y t4]
pcont [gate MN11] [y t4]
via [gate MN11] [y t4] long
drop [gate MN11] [y t4] [y t7]
# Metal1 as high as the via pad from it to the drain, closing a notch
rect m1 [gate MN11] [expr {[y t7] - 0.105}] [col MP7 0] [expr {[y t7] + 0.105}]
set swap_qb [expr {[col MN8 1] + 0.455}]
m1 [col MN6 1] [y t7] $swap_qb [y t7]
drop $swap_qb [y t7] [y t4]
m1 $swap_qb [y t4] [gate MN9] [y t4]
pcont [gate MN9] [y t4]
poly [gate MN9] [y t4] [gate MN10] [y t4]

# qi: the MN1/MP2 gate on t4, up to t5 beyond K, over L to the MN8/MP6
# gate and under the dcs2 Metal2 at MN12, up to t7 for R and its drains,
# where Metal2 takes it down to t3 for the N drain and MN12.
set jog_k [expr {([col MN5 1] + [col MN11 0]) / 2.0}]
pcont [gate MN1] [y t4]
m1 [gate MN1] [y t4] $jog_k [y t4] $jog_k [y t5] [gate MN8] [y t5]
pcont [gate MN8] [y t5]
m1 [gate MN8] [y t5] $swap_qi [y t5]
drop $swap_qi [y t5] [y t7]
m1 $swap_qi [y t7] [col MN9 0] [y t7]
stem [col MP10 0] 2.92 [y t7]
drop [col MN9 0] [y t7] [y t3]
stem [col MN9 0] [y n] [y t3]
m1 [gate MN12] [y t3] [col MN9 0] [y t3]
extend MN12 [y t3]
pcont [gate MN12] [y t3]

# CLK: pin on the MN5/MP1 gate, t6 to MP8 and MP11, whose contacts stand
# left of their gates to keep the poly off the diffusion of MP7 and MP10.
pcont [gate MN5] [y g6]
pin CLK [expr {[gate MN5] - 0.15}] 1.785 [expr {[gate MN5] + 0.15}] 2.36 -direction input
foreach device {MP8 MP11} {
    set x [expr {[gate $device] - 0.085}]
    pcont $x [y t6]
    extend $device [y t6]
}
m1 [gate MN5] [y t6] [expr {[gate MP11] - 0.085}] [y t6]

# sr: MN5, MN11/MN6 and MN12/MN7 on the low Metal2 track
foreach x [list [col MN5 1] [col MN6 0] [col MN7 0]] {
    via $x [y nv] square
    m2 $x [y nv] $x [y low]
}
m2 [col MN5 1] [y low] [col MN7 0] [y low]

# k1 and k2 on pt
foreach {left right} {MP8 MP6 MP11 MP9} {
    stem [col $left 0] 3.04 [y pt]
    m1 [col $left 0] [y pt] [col $right 0] [y pt]
}

# Q: the output drains, the whole column as the pin
pin Q [expr {[col MN10 1] - 0.13}] [expr {[bottom MN10] + 0.07}] \
    [expr {[col MN10 1] + 0.13}] [expr {[top MP12] - 0.07}] -direction output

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
