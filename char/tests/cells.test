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

test check-5 {the isolation clamp and the header fit their schematics' ports} {
    list [dict get [cells::check scdoze_iso0_1 {A ISO X VDD VDDAO VSS}] enable] \
        [dict get [cells::check scdoze_hdrsw_1 {SLEEP SLEEP_OUT VDD VDDAO VSS}] switched]
} {ISO {VDD SLEEP}}

test check-6 {a clamp netlist without VDDAO fails} {
    fails {cells::check scdoze_iso0_1 {A ISO X VDD VSS}} "scdoze_iso0_1: char/cells.tcl names VDDAO, which is no port of the netlist"
} ok

test check-7 {a header netlist with a port more fails} {
    fails {cells::check scdoze_hdrsw_1 {SLEEP SLEEP_OUT VDD VDDAO VSS VNW}} "scdoze_hdrsw_1: port VNW of the netlist has no role in char/cells.tcl"
} ok

proc with_cell {name description script} {
    set saved $cells::cells
    dict set cells::cells $name $description
    set status [catch {uplevel 1 $script} result]
    set cells::cells $saved
    return -code $status $result
}

test check-8 {an enable pin that is no input fails} {
    with_cell odd {kind isolation footprint odd inputs {A} enable ISO outputs {X A} power VDDAO ground VSS rails {}} {
        fails {cells::check odd {A X VDDAO VSS}} "odd: enable pin ISO is no input"
    }
} ok

test check-9 {a function that reads a pin other than an input fails} {
    with_cell odd {kind isolation footprint odd inputs {A ISO} enable ISO outputs {X (A&!EN)} power VDDAO ground VSS rails {}} {
        fails {cells::check odd {A ISO X VDDAO VSS}} "function (A&!EN) names EN, which is no input"
    }
} ok

test check-10 {an unknown kind fails} {
    with_cell odd {kind latch footprint odd} {
        fails {cells::check odd {A}} "odd: kind is not one of flop retention isolation switch"
    }
} ok

test check-11 {a description without its switched supply fails} {
    with_cell odd {kind switch footprint odd inputs {SLEEP} outputs {SLEEP_OUT SLEEP} power VDDAO ground VSS rails {}} {
        fails {cells::check odd {SLEEP SLEEP_OUT VDDAO VSS}} "odd: the description has no switched"
    }
} ok

test check-12 {a port given two roles fails} {
    with_cell odd {kind isolation footprint odd inputs {A ISO} enable ISO outputs {X A} power VDDAO ground VSS rails {VDDAO}} {
        fails {cells::check odd {A ISO X VDDAO VSS}} "odd: the description gives a port two roles"
    }
} ok

test check-13 {the retention flop fits its schematic's ports, with save and restore held outside their own runs} {
    set cell [cells::check scdoze_rdcsff_1 {Q CLK D RESTORE SAVE VDD VDDAO VSS}]
    list [dict get $cell backup] [cells::clocked $cell] [cells::controls $cell] \
        [cells::clocked [cells::get scdoze_dcsff_1]] [cells::controls [cells::get scdoze_dcsff_1]] \
        [cells::clocked [cells::get scdoze_iso0_1]]
} {VDDAO 1 {SAVE RESTORE} 1 {} 0}

test check-14 {a retention netlist without SAVE fails} {
    fails {cells::check scdoze_rdcsff_1 {Q CLK D RESTORE VDD VDDAO VSS}} "scdoze_rdcsff_1: char/cells.tcl names SAVE, which is no port of the netlist"
} ok

test check-15 {a retention netlist with a port more fails} {
    fails {cells::check scdoze_rdcsff_1 {Q CLK D RESTORE SAVE VDD VDDAO VSS RESET_B}} "scdoze_rdcsff_1: port RESET_B of the netlist has no role in char/cells.tcl"
} ok

test check-16 {a retention description without its backup supply fails} {
    with_cell odd {kind retention footprint odd clock CLK data D outputs {Q IQ} ties {} save SAVE restore RESTORE power VDD ground VSS} {
        fails {cells::check odd {Q CLK D RESTORE SAVE VDD VSS}} "odd: the description has no backup"
    }
} ok

test check-17 {a retention description whose restore pin is its save pin fails} {
    with_cell odd {kind retention footprint odd clock CLK data D outputs {Q IQ} ties {} save SAVE restore SAVE power VDD backup VDDAO ground VSS} {
        fails {cells::check odd {Q CLK D SAVE VDD VDDAO VSS}} "odd: the description gives a port two roles"
    }
} ok

test check-18 {a retention output of another state fails} {
    with_cell odd {kind retention footprint odd clock CLK data D outputs {Q (D)} ties {} save SAVE restore RESTORE power VDD backup VDDAO ground VSS} {
        fails {cells::check odd {Q CLK D RESTORE SAVE VDD VDDAO VSS}} "odd: output Q is (D), not IQ or IQN"
    }
} ok

# LOGIC

test states-1 {every input level, the first input the most significant} {
    cells::states {A ISO}
} {{A 0 ISO 0} {A 0 ISO 1} {A 1 ISO 0} {A 1 ISO 1}}

test states-2 {no inputs give the one empty state} {
    cells::states {}
} {{}}

test evaluate-1 {the clamp's function at each state} {
    lmap state [cells::states {A ISO}] {cells::evaluate (A&!ISO) $state}
} {0 0 1 0}

test evaluate-2 {or and parentheses} {
    lmap state [cells::states {A B C}] {cells::evaluate {!(A | B) & C} $state}
} {0 1 0 0 0 0 0 0}

test evaluate-3 {an operator not read here fails} {
    fails {cells::evaluate {A^B} {A 0 B 1}} "function A^B holds ^, which is not read here"
} ok

test evaluate-4 {a function cut short fails} {
    fails {cells::evaluate {(A&} {A 1}} "cannot read the function (A&"
} ok

test evaluate-5 {a pin with no level fails} {
    fails {cells::evaluate {A&B} {A 1}} "function A&B names B, which is no input"
} ok

test arcs-1 {the clamp: A passes with ISO low, ISO inverts with A high} {
    cells::arcs [cells::get scdoze_iso0_1]
} {{A X positive_unate {ISO 0}} {ISO X negative_unate {A 1}}}

test arcs-2 {the header: SLEEP to SLEEP_OUT with no other input} {
    cells::arcs [cells::get scdoze_hdrsw_1]
} {{SLEEP SLEEP_OUT positive_unate {}}}

test arcs-3 {an input that two side states let through fails} {
    fails {cells::arcs {inputs {A B C} outputs {X (A&B)|(!A&C)}}} "A reaches X in 2 states of the other inputs, where one is supported"
} ok

test arcs-4 {an input that never moves the output has no arc} {
    cells::arcs {inputs {A B} outputs {X (B&!B)|A&!A}}
} {}

test levels-1 {each output's level} {
    cells::levels [cells::get scdoze_iso0_1] {A 1 ISO 0}
} {X 1}

cleanupTests
