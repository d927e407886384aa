namespace eval cells {
    # A tie holds an input at a fixed level, such as a kit flop's reset in a
    # comparison run. Outputs of a flop give the state they show (IQ or IQN),
    # outputs of the other kinds their Liberty function. A rail passes through
    # the cell unused and is held at vdd. A switch's switched supply gives its
    # pin and the function under which it is off. A retention flop is a flop
    # with a backup supply and save and restore pins, which are held at 0
    # wherever the flop's own figures are taken.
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
        scdoze_rdcsff_1 {
            kind retention
            footprint rdcsff
            clock CLK
            data D
            outputs {Q IQ}
            ties {}
            save SAVE
            restore RESTORE
            power VDD
            backup VDDAO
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
        scdoze_iso0_1 {
            kind isolation
            footprint iso0
            inputs {A ISO}
            enable ISO
            outputs {X (A&!ISO)}
            power VDDAO
            ground VSS
            rails {VDD}
        }
        scdoze_hdrsw_1 {
            kind switch
            footprint hdrsw
            inputs {SLEEP}
            outputs {SLEEP_OUT SLEEP}
            power VDDAO
            ground VSS
            rails {}
            switched {VDD SLEEP}
        }
    }
    variable kinds {flop retention isolation switch}
}

proc cells::get {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "cell $name has no description in char/cells.tcl"
    }
    return [dict get $cells $name]
}

# Every port that the description names, by kind.
proc cells::roles {name cell} {
    variable kinds
    if {![dict exists $cell kind] || [dict get $cell kind] ni $kinds} {
        error "$name: kind is not one of $kinds"
    }
    set keys {footprint outputs power ground}
    if {[clocked $cell]} {
        lappend keys clock data ties
    } else {
        lappend keys inputs rails
    }
    switch [dict get $cell kind] {
        retention {lappend keys save restore backup}
        isolation {lappend keys enable}
        switch {lappend keys switched}
    }
    foreach key $keys {
        if {![dict exists $cell $key]} {
            error "$name: the description has no $key"
        }
    }
    set roles [list {*}[dict keys [dict get $cell outputs]] [dict get $cell power] [dict get $cell ground]]
    if {[clocked $cell]} {
        lappend roles [dict get $cell clock] [dict get $cell data] {*}[dict keys [dict get $cell ties]]
    } else {
        lappend roles {*}[dict get $cell inputs] {*}[dict get $cell rails]
    }
    if {[dict get $cell kind] eq "switch"} {
        lappend roles [lindex [dict get $cell switched] 0]
    }
    if {[dict get $cell kind] eq "retention"} {
        lappend roles [dict get $cell save] [dict get $cell restore] [dict get $cell backup]
    }
    if {[llength [lsort -unique $roles]] != [llength $roles]} {
        error "$name: the description gives a port two roles"
    }
    return $roles
}

# The description, checked against the netlist's ports: each port has exactly
# one role, and every function reads only the cell's inputs.
proc cells::check {name ports} {
    set cell [get $name]
    set roles [roles $name $cell]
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
    if {[clocked $cell]} {
        dict for {pin state} [dict get $cell outputs] {
            if {$state ni {IQ IQN}} {
                error "$name: output $pin is $state, not IQ or IQN"
            }
        }
        return $cell
    }
    set inputs [dict get $cell inputs]
    set functions [dict values [dict get $cell outputs]]
    if {[dict get $cell kind] eq "isolation" && [dict get $cell enable] ni $inputs} {
        error "$name: enable pin [dict get $cell enable] is no input"
    }
    if {[dict get $cell kind] eq "switch"} {
        if {[llength [dict get $cell switched]] != 2} {
            error "$name: switched must give a supply pin and the function under which it is off"
        }
        lappend functions [lindex [dict get $cell switched] 1]
    }
    foreach function $functions {
        foreach state [states $inputs] {
            evaluate $function $state
        }
    }
    return $cell
}

# Whether the cell is a flop, plain or with retention.
proc cells::clocked {cell} {
    expr {[dict get $cell kind] in {flop retention}}
}

# The pins that a retention flop holds at 0 outside its own save and restore
# runs.
proc cells::controls {cell} {
    if {[dict get $cell kind] ne "retention"} {
        return {}
    }
    return [list [dict get $cell save] [dict get $cell restore]]
}

# LOGIC

# Every level of the inputs, as dicts, the first input the most significant.
proc cells::states {inputs} {
    set count [llength $inputs]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        foreach pin $inputs position [lreverse [lsearch -all $inputs *]] {
            dict set state $pin [expr {($code >> $position) & 1}]
        }
        lappend states $state
    }
    return $states
}

# The level of a Liberty function (pins, !, &, | and parentheses) at the
# levels given.
proc cells::evaluate {function levels} {
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_]\w*|[!&|()]|\S} $function] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $levels $token]} {
                error "function $function names $token, which is no input"
            }
            append text [dict get $levels $token]
        } elseif {$token in {! & | ( )}} {
            append text $token
        } else {
            error "function $function holds $token, which is not read here"
        }
    }
    if {[catch {expr "!!($text)"} level]} {
        error "cannot read the function $function"
    }
    return $level
}

# The arcs of each output: {input output sense side}, where side holds the
# other inputs at the one state in which the input moves the output. An input
# that no state lets through has no arc. An input that more than one state
# lets through fails, since its worst state would have to be searched.
proc cells::arcs {cell} {
    set arcs {}
    set inputs [dict get $cell inputs]
    dict for {output function} [dict get $cell outputs] {
        foreach input $inputs {
            set found {}
            foreach side [states [lsearch -all -inline -not -exact $inputs $input]] {
                set low [evaluate $function [dict merge $side [list $input 0]]]
                set high [evaluate $function [dict merge $side [list $input 1]]]
                if {$low != $high} {
                    lappend found [list $input $output [expr {$high ? "positive_unate" : "negative_unate"}] $side]
                }
            }
            if {[llength $found] > 1} {
                error "$input reaches $output in [llength $found] states of the other inputs, where one is supported"
            }
            lappend arcs {*}$found
        }
    }
    return $arcs
}

# Each output's level for the inputs' levels.
proc cells::levels {cell inputs} {
    set levels {}
    dict for {output function} [dict get $cell outputs] {
        dict set levels $output [evaluate $function $inputs]
    }
    return $levels
}
