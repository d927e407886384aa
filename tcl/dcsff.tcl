# COLUMNS, FROM THE LEFT
#   S    data inverter and both change-sensing stacks
#        N  db [MN0 D] VSS [MN4 D] dcs2 [MN3 qb] VSS [MN1 qi] dcs1 [MN2 db] VSS
#        P  db [MP0 D] VDD | dcs2 [MP5 D] a2 [MP4 qb] pc [MP2 qi] a1 [MP3 db] dcs1
#   L    half that drives qb, the inverter of dcs1 at its left end
#        N  dcs1b [MN14 dcs1] VSS [MN8 qi] qb [MN6 dcs1] sr1 [MN5 CLK] VSS
#        P  dcs1b [MP13 dcs1] VDD [MP6 qi] k1 [MP7 dcs1] qb [MP8 CLK] k1
#   K    keeper of dcs1 under the arming pull-up
#        N  sr1 [MN11 dcs1b] dcs1        P  VDD [MP1 CLK] pc
#   R    half that drives qi, and the output
#        N  VSS [MN13 CLK] sr2 [MN7 dcs2] qi [MN9 qb] VSS [MN10 qb] Q
#        P  k2 [MP11 CLK] qi [MP10 dcs2] k2 [MP9 qb] VDD [MP12 qb] Q
#   E    keeper of dcs2 and its inverter
#        N  sr2 [MN12 dcs2b] dcs2 | dcs2b [MN15 dcs2] VSS
#        P  dcs2b [MP14 dcs2] VDD
# All five clocked gates lie within 2.1 um, so CLK is one short run on t6.
# The keeper of dcs2 has no room in K and draws its foot over R on Metal2.

# TRACKS
#   t3    db; dcs1b from L to the MN11 gate
#   t4    dcs1 through S and L; qb in R
#   t5    qi from S to R
#   t6    qb from S into L; CLK; dcs2 to the MN7/MP10 gate
#   t7    drains of dcs1, dcs1b and qi down to their Metal2 drops
#   pt    k1 and k2
#   Metal2 dcs2 above the P contacts, pc between them and it, sr1 and sr2
#          on the N contacts, qb over K at the height of t6, dcs1 over
#          the MN11 gate at the height of t4, and the drops
# No Metal2 lies over a rail, so a power grid can drop vias anywhere on
# them. A via on t3 or t7 sits only on a contact of its own net, since its
# pad comes within 0.155 um of the contact band.

namespace eval scdoze {
    # Metal2 tracks of dcs2 and pc: 0.21 um apart, the upper one clear of
    # the VDD rail and the lower one of via pads on t7
    variable dcs2_track 3.45
    variable pc_track 3.04
}

proc scdoze::dcsff_core {} {
    variable dcs2_track
    variable pc_track

    # DEVICES
    nmos MN0 -w 0.60 -at 0.515
    nmos MN4 -w 0.22 -l 1.0 -after MN0 -bottom 0.71
    nmos MN3 -w 0.30 -after MN4 -bottom 0.67
    nmos MN1 -w 0.30 -after MN3 -bottom 0.67
    nmos MN2 -w 0.22 -l 0.5 -after MN1 -bottom 0.71
    pmos MP0 -w 0.30 -at 0.965 -bottom 2.81
    pmos MP5 -w 0.90 -at 1.985
    pmos MP4 -w 0.50 -after MP5
    pmos MP2 -w 1.12 -after MP4
    pmos MP3 -w 1.12 -after MP2

    nmos MN14 -w 0.15 -at 4.965 -bottom 0.745
    nmos MN8 -w 0.15 -after MN14 -bottom 0.745
    nmos MN6 -w 0.80 -after MN8
    nmos MN5 -w 0.42 -after MN6 -bottom 0.55
    pmos MP13 -w 0.15 -at 4.965 -bottom 2.885
    pmos MP6 -w 1.12 -after MP13
    pmos MP7 -w 1.12 -after MP6
    pmos MP8 -w 0.15 -after MP7 -bottom 2.845

    nmos MN11 -w 0.15 -at 7.635 -bottom 0.745
    pmos MP1 -w 0.85 -at 7.605

    nmos MN13 -w 0.60 -at 8.685
    nmos MN7 -w 0.90 -after MN13
    nmos MN9 -w 0.15 -after MN7 -bottom 0.745
    nmos MN10 -w 0.74 -after MN9
    pmos MP11 -w 0.15 -at 8.685 -bottom 2.845
    pmos MP10 -w 0.60 -after MP11
    pmos MP9 -w 0.45 -after MP10 -bottom 2.81
    pmos MP12 -w 1.12 -after MP9

    nmos MN12 -w 0.15 -at 11.325 -bottom 0.745
    nmos MN15 -w 0.15 -at 12.405 -bottom 0.745
    pmos MP14 -w 0.15 -at 12.405 -bottom 2.885

    # CONTACTS
    foreach {device index} {
        MN0 0  MN0 1  MN3 0  MN3 1  MN1 1  MN2 1  MN14 0  MN14 1  MN6 0  MN6 1
        MN5 1  MN11 0  MN11 1  MN13 0  MN7 0  MN7 1  MN10 0  MN10 1  MN12 0
        MN12 1  MN15 0  MN15 1
        MP0 0  MP0 1  MP5 0  MP2 0  MP3 1  MP13 0  MP6 0  MP6 1  MP1 0
        MP1 1  MP10 1  MP12 0  MP12 1  MP14 0  MP14 1
    } {
        band $device $index
    }
    contacts MP5 1 none
    contacts MP2 1 none
    # Under pt, which carries k1 and k2 over them
    foreach {device index} {MP7 1 MP8 1 MP11 0 MP10 0} {
        contacts $device $index 2.84 3.00
    }

    # SUPPLIES
    foreach {device index} {MN0 1 MN3 1 MN2 1 MN14 1 MN5 1 MN13 0 MN10 0 MN15 1
                            MP0 1 MP13 1 MP1 0 MP12 0 MP14 1} {
        rail $device $index
    }

    # D: a poly bridge on t5 joins the four D gates, with the pin on its contact
    set y5 [y t5]
    extend MN0 $y5
    extend MP0 $y5
    extend MP5 $y5
    rect poly [expr {[gate MN4] - 0.065}] [lindex [poly_ends MN4] 1] [expr {[gate MN4] + 0.065}] $y5
    poly [gate MN0] $y5 [gate MP5] $y5
    pcont [gate MP0] $y5
    pin D [expr {[gate MP0] - 0.13}] 1.81 [expr {[gate MP0] + 0.13}] 2.36 -direction input

    # db: both drains to t3, which runs to the long gate of MN2
    set x [col MN0 0]
    m1 $x [y n] $x [y t7] [col MP0 0] [y t7] [col MP0 0] [y p]
    set pad 3.60
    m1 $x [y t3] $pad [y t3]
    extend MP3 1.01
    pcont $pad [y t3]

    # dcs2: Metal2 above the P contacts from the inverter's end to E, with
    # drops to MN7/MP10 on t6 and to MN15/MP14 on t5.
    set top $dcs2_track
    via [col MP5 0] [y p] square
    via [col MN3 0] [y nv] square
    m2 [col MN3 0] [y nv] [col MN3 0] $top
    # The drop to t6 stands at the VDD column of R, clear of the qi drops.
    set drop [col MP12 0]
    set pad [expr {([gate MN7] + [gate MP10]) / 2.0}]
    extend MN7 [y t6]
    extend MP10 [y t6]
    pcont $pad [y t6]
    m1 $pad [y t6] $drop [y t6]
    via $drop [y t6]
    via [col MN12 1] [y nv] square
    set far [expr {[gate MN15] + 0.095}]
    extend MN15 [y t5]
    extend MP14 [y t5]
    pcont $far [y t5] v
    via $far [y t5] v
    rect m1 [expr {$far - 0.105}] [expr {[y t5] - 0.19}] [expr {$far + 0.105}] [expr {[y t5] + 0.24}]
    m2 [col MP5 0] [y p] [col MP5 0] $top $far $top $far [y t5]
    m2 $drop $top $drop [y t6]
    m2 [col MN12 1] $top [col MN12 1] [y nv]

    # pc: Metal2 between the P contacts of the two stacks and MP1
    via [col MP2 0] $pc_track square h
    via [col MP1 1] $pc_track square h
    m2 [col MP2 0] $pc_track [col MP1 1] $pc_track

    # k1 and k2 on pt
    foreach {a b} [list [col MP6 1] [col MP8 1] [col MP11 0] [col MP10 1]] {
        stem $a 2.92 [y pt]
        stem $b 2.92 [y pt]
        m1 $a [y pt] $b [y pt]
    }

    # sr1 and sr2: Metal2 on the N contacts
    foreach {a b} [list [col MN6 1] [col MN11 0] [col MN7 0] [col MN12 0]] {
        via $a [y nv] square h
        via $b [y nv] square h
        m2 $a [y nv] $b [y nv]
    }

    # CLK: pads of MN5/MP8, MP1 and MN13/MP11 on t6. The MN5/MP8 pad stands
    # right of its gates to keep its poly off the diffusion of MP7, and the
    # MP1 pad 25 nm low to keep its contact off that of MP1 (Cnt.e).
    set clock [expr {[gate MN5] + 0.165}]
    extend MN5 [y t6]
    extend MP8 [y t6]
    rect poly [expr {[gate MP8] - 0.065}] [expr {[y t6] - 0.065}] $clock [expr {[y t6] + 0.065}]
    pcont $clock [y t6]
    extend MP1 2.23
    pcont [gate MP1] 2.23
    column MN13 MP11
    pcont [gate MN13] [y t6]
    m1 $clock [y t6] [gate MN13] [y t6]
    pin CLK [expr {[gate MP1] - 0.6}] [expr {[y t6] - 0.08}] [expr {[gate MN13] - 0.4}] [expr {[y t6] + 0.08}] \
        -direction input

    # dcs1: t4 through S and L to the gates of MN14/MP13 and MN6/MP7, then
    # Metal2 over the pad of MN11 down to its drain.
    via [col MN1 1] [y nv] square
    m2 [col MN1 1] [y nv] [col MN1 1] [y t4]
    via [col MN1 1] [y t4]
    drain [col MP3 1] [y t7] p
    m2 [col MP3 1] [y t7] [col MP3 1] [y t4]
    via [col MP3 1] [y t4]
    column MN14 MP13
    pcont [gate MN14] [y t4]
    set pad [expr {([gate MN6] + [gate MP7]) / 2.0}]
    extend MN6 [y t4]
    extend MP7 [y t4]
    pcont $pad [y t4]
    # The hop starts 0.21 um clear of the MN11 pad.
    set hop [expr {[gate MN11] - 0.485}]
    m1 [col MN1 1] [y t4] $hop [y t4]
    via $hop [y t4] h h
    m2 $hop [y t4] [col MN11 1] [y t4] [col MN11 1] [y nv]
    via [col MN11 1] [y nv] square

    # dcs1b: Metal2 from the N drain to t7 over the P drain, t3 to MN11
    set x [col MN14 0]
    via $x [y nv] square
    m2 $x [y nv] $x [y t7]
    drain $x [y t7] p
    drain $x [y t3] n
    m1 $x [y t3] [gate MN11] [y t3] [gate MN11] [y t4]
    extend MN11 [y t4]
    pcont [gate MN11] [y t4]

    # qb: t6 from the MN3/MP4 gate to both drains in L, Metal2 over the clock
    # hub to t4 in R.
    set s [expr {([gate MN3] + [gate MP4]) / 2.0}]
    extend MN3 [y t5]
    extend MP4 [y t5]
    pcont $s [y t5]
    set n [col MN6 0]
    set p [col MP7 1]
    via $n [y nv] square
    m2 $n [y nv] $n [y t6]
    via $n [y t6]
    m1 $s [y t5] $s [y t6] $p [y t6] $p 2.92
    via $p [y t6] h h
    # One pad over both vias, whose pads would leave a notch (M1.b)
    rect m1 [expr {$n - 0.145}] [expr {[y t6] - 0.105}] [expr {$p + 0.145}] [expr {[y t6] + 0.105}]
    set hop [expr {[gate MN13] - 0.185}]
    m2 $n [y t6] $hop [y t6] $hop [y t4]
    via $hop [y t4]
    set out 10.145
    column MN9 MP9
    extend MN10 [y t4]
    extend MP12 [y t4]
    poly [gate MN9] [y t4] $out [y t4]
    pcont $out [y t4] v
    m1 $hop [y t4] $out [y t4]

    # qi: t5 from the MN1/MP2 gate past the MN8/MP6 gate to R, where Metal2
    # drops reach both drains.
    extend MN1 [y t5]
    extend MP2 [y t5]
    pcont [expr {([gate MN1] + [gate MP2]) / 2.0}] [y t5]
    extend MN8 [y t5]
    extend MP6 [y t5]
    pcont [expr {([gate MN8] + [gate MP6]) / 2.0}] [y t5]
    set p [col MP10 0]
    set n [col MN7 1]
    m1 [gate MN1] [y t5] $n [y t5]
    drain $p [y t7] p
    m2 $p [y t7] $p [y t5]
    via $p [y t5]
    drain $n [y t3] n
    m2 $n [y t3] $n [y t5]
    via $n [y t5]

    # Q: the output drains, the column between them as the pin
    set x [expr {([col MN10 1] + [col MP12 1]) / 2.0}]
    m1 $x [y n] $x [y p]
    pin Q [expr {$x - 0.08}] [y n] [expr {$x + 0.08}] [y p] -direction output

    # dcs2b: both drains to the MN12 gate on t4
    set x [col MN15 0]
    m1 $x [y n] $x [y p]
    extend MN12 [y t4]
    pcont [gate MN12] [y t4]
    m1 [gate MN12] [y t4] $x [y t4]
}
