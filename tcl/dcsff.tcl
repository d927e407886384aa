# COLUMNS, IN UM FROM THE CORE'S LEFT SIDE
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
# With 1 um keepers L starts at the core's site 16, where MN11 keeps exactly
# 0.21 um (Act.b) from MN5, and R at site 23, where MN12 clears MN8.

# The pSD that Magic draws around a PMOS reaches 0.18 um past its diffusion
# and must keep 0.31 um from the pSD that a kit neighbour brings 0.07 um
# into the cell (pSD.b), so P diffusion keeps 0.56 um from the sides.

# TRACKS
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

# Devices and wiring of the dual change-sensing flip-flop, 28 sites wide,
# drawn from CoreSite OFFSET of the open cell. Every position follows from
# the sites of MN0, MN4, MN5, MP7 and MP10.
proc scdoze::dcsff_core {{offset 0}} {
    # DEVICES
    nmos MN0 -w 0.42 -site [expr {$offset + 2}] -bottom 0.55
    pmos MP0 -w 0.42 -over MN0 -bottom 2.69

    nmos MN4 -w 0.42 -site [expr {$offset + 5}] -bottom 0.55
    pmos MP5 -w 0.84 -over MN4
    nmos MN3 -w 0.42 -after MN4 -bottom 0.55
    pmos MP4 -w 0.84 -after MP5 -over MN3
    nmos MN1 -w 0.42 -after MN3 -bottom 0.55
    pmos MP2 -w 0.84 -after MP4 -over MN1
    nmos MN2 -w 0.42 -after MN1 -bottom 0.55
    pmos MP3 -w 0.84 -after MP2 -over MN2

    nmos MN5 -w 0.74 -site [expr {$offset + 11}]
    pmos MP1 -w 0.84 -over MN5

    # MP8 and MP11 sit low enough that pt passes over the drain they share.
    pmos MP7 -w 1.0 -site [expr {$offset + 16}]
    pmos MP8 -w 0.42 -before MP7 -bottom 2.77
    nmos MN6 -w 0.74 -under MP7
    nmos MN11 -w 0.30 -l 1.0 -before MN6 -bottom 0.67
    pmos MP6 -w 1.0 -after MP7
    nmos MN8 -w 0.42 -after MN6 -under MP6 -bottom 0.55

    # MN12 sits low for a gate contact on t3.
    pmos MP10 -w 1.0 -site [expr {$offset + 23}]
    pmos MP11 -w 0.42 -before MP10 -bottom 2.77
    nmos MN7 -w 0.74 -under MP10
    nmos MN12 -w 0.30 -l 1.0 -before MN7 -bottom 0.64
    pmos MP9 -w 1.0 -after MP10
    nmos MN9 -w 0.42 -after MN7 -under MP9 -bottom 0.55
    pmos MP12 -w 1.12 -after MP9
    nmos MN10 -w 0.74 -after MN9 -under MP12

    # CONTACTS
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

    # SUPPLIES
    foreach {device index} {MN0 0 MN4 0 MN3 1 MN5 0 MN8 1 MN9 1} {
        rail $device $index
    }
    rail MN2 1 0.78
    foreach {device index} {MP0 0 MP1 1 MP6 1 MP9 1} {
        rail $device $index
    }

    # GATE COLUMNS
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
}
