namespace eval cells {
    # A tie holds an input at a fixed level, such as a kit flop's reset in a
    # comparison run.
    variable cells {
        scdoze_dcsff_1 {
            kind flop
            footprint dcsff
            clock CLK
            data D
            outputs {Q IQ}
            ties {}
            power VDD
            ground VSS
        }
        sg13g2_dfrbp_1 {
            kind flop
            footprint dfrbp
            clock CLK
            data D
            outputs {Q IQ Q_N IQN}
            ties {RESET_B 1}
            power VDD
            ground VSS
        }
    }
}

proc cells::get {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "cell $name has no description in char/cells.tcl"
    }
    return [dict get $cells $name]
}

# The description, checked against the netlist's ports: each port is exactly
# one of clock, data, an output, a tie or a supply.
proc cells::check {name ports} {
    set cell [get $name]
    set roles [list [dict get $cell clock] [dict get $cell data] {*}[dict keys [dict get $cell outputs]] \
        {*}[dict keys [dict get $cell ties]] [dict get $cell power] [dict get $cell ground]]
    foreach port $ports {
        if {$port ni $roles} {
            error "$name: port $port of the netlist has no role in char/cells.tcl"
        }
    }
    foreach role $roles {
        if {$role ni $ports} {
            error "$name: char/cells.tcl names $role, which is no port of the netlist"
        }
    }
    dict for {pin state} [dict get $cell outputs] {
        if {$state ni {IQ IQN}} {
            error "$name: output $pin is $state, not IQ or IQN"
        }
    }
    return $cell
}
