source [file join [file dirname [info script]] setup.tcl]

test get-1 {a cell with no description fails} {
    fails {cells::get nocell} "cell nocell has no description in char/cells.tcl"
} ok

test check-1 {the description of scdoze_dcsff_1 fits its schematic's ports} {
    dict get [cells::check scdoze_dcsff_1 {Q CLK D VDD VSS}] clock
} CLK

test check-2 {a port with no role fails} {
    fails {cells::check scdoze_dcsff_1 {Q CLK D VDD VSS RESET_B}} "scdoze_dcsff_1: port RESET_B of the netlist has no role in char/cells.tcl"
} ok

test check-3 {a role with no port fails} {
    fails {cells::check scdoze_dcsff_1 {Q CLK VDD VSS}} "scdoze_dcsff_1: char/cells.tcl names D, which is no port of the netlist"
} ok

test check-4 {an output of another state fails} -setup {
    set saved $cells::cells
    dict set cells::cells odd {kind flop footprint odd clock CLK data D outputs {Q IQX} ties {} power VDD ground VSS}
} -body {
    fails {cells::check odd {Q CLK D VDD VSS}} "odd: output Q is IQX, not IQ or IQN"
} -cleanup {
    set cells::cells $saved
} -result ok

cleanupTests
