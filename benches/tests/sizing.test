package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set runs [file join $root build tests sizing]
file delete -force $runs
file mkdir $runs
cd $root
source [file join $root benches probes sizing.tcl]

set old [file join $root benches probes dcsff_26.cdl]
set new [file join $root cells scdoze_dcsff_1 scdoze_dcsff_1.cdl]

proc line_of {text device} {
    lindex [regexp -inline -line "^X$device .*\$" $text] 0
}

proc capacitor {text net} {
    lindex [regexp -inline -line "^Cw_$net $net VSS \\S+\$" $text] 0
}

# NETLIST OF A POINT

test renamed {a point's subcircuit carries the point's name and the schematic's ports} -body {
    set text [sizing::subcircuit trial $new 1.0 {} {}]
    lindex [regexp -inline -line {^\.subckt .*$} $text] 0
} -result {.subckt scdoze_trial_1 Q CLK D VDD VSS}

test devices_as_x {every device of the schematic is an X line, and no M line is left} -body {
    set text [sizing::subcircuit trial $new 1.0 {} {}]
    list [llength [regexp -all -inline -line {^XM\S+ } $text]] [llength [regexp -all -inline -line {^M} $text]]
} -result {31 0}

test width_changed {a change sets the width and keeps the length} -body {
    set text [sizing::subcircuit trial $new 1.0 {} {MN4 {0.30 {}}}]
    line_of $text MN4
} -result {XMN4 dcs2 D VSS VSS sg13_lv_nmos m=1 w=0.30u l=1.000u ng=1}

test length_changed {a change with a length sets both} -body {
    set text [sizing::subcircuit trial $old 1.0 {} {MN11 {0.15 1.0}}]
    line_of $text MN11
} -result {XMN11 dcs1 qb sr VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1}

test unchanged {a device that no change names keeps its sizes} -body {
    set text [sizing::subcircuit trial $new 1.0 {} {MN4 {0.30 {}}}]
    line_of $text MN2
} -result {XMN2 dcs1 db VSS VSS sg13_lv_nmos m=1 w=220.00n l=500.00n ng=1}

test unknown_device {a change of a device that the schematic lacks fails} -body {
    sizing::subcircuit trial $old 1.0 {} {MN13 {0.5 {}}}
} -returnCodes error -result {point trial changes MN13, which its schematic does not have}

test missing_schematic {a missing schematic fails} -body {
    sizing::subcircuit trial [file join $runs none.cdl] 1.0 {} {}
} -returnCodes error -match glob -result {no schematic *none.cdl}

# WIRING

test wiring_scaled {wiring is the first layout's figure times the scale} -body {
    set text [sizing::subcircuit trial $old 0.5 {} {}]
    list [capacitor $text qb] [capacitor $text qi]
} -result {{Cw_qb qb VSS 2.5f} {Cw_qi qi VSS 2.415f}}

test clock_own_figure {CLK takes its own figure where one is given, and the scaled one where not} -body {
    list [capacitor [sizing::subcircuit trial $old 0.5 0.8 {}] CLK] \
        [capacitor [sizing::subcircuit trial $old 0.5 {} {}] CLK]
} -result {{Cw_CLK CLK VSS 0.8f} {Cw_CLK CLK VSS 1.36f}}

test wiring_by_schematic {each schematic gets capacitors on its own nets only} -body {
    set first [sizing::subcircuit trial $old 1.0 {} {}]
    set revised [sizing::subcircuit trial $new 1.0 {} {}]
    list [expr {[capacitor $first sr] ne ""}] [expr {[capacitor $first sr1] ne ""}] \
        [expr {[capacitor $revised sr] ne ""}] [expr {[capacitor $revised sr1] ne ""}] \
        [expr {[capacitor $revised dcs1b] ne ""}]
} -result {1 0 0 1 1}

# OPTIONS

test unknown_point {an unknown point fails} -body {
    list [catch {exec tclsh [file join $root benches probes sizing.tcl] -points nopoint \
        -dir [file join $runs unknown_point] 2>@1} output] $output
} -match glob -result {1 {sizing: no point nopoint*}}

test unknown_option {an unknown option fails} -body {
    list [catch {exec tclsh [file join $root benches probes sizing.tcl] -speed high 2>@1} output] $output
} -match glob -result {1 {sizing: unknown option -speed*}}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
