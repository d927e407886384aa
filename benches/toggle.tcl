namespace eval toggle {
    variable cycles 100
    variable settle 5
    variable slew_ns 0.1
    variable load_ff 5

    # roles of the kit's and our pin names; any other pin stops the bench
    variable roles {
        VDD supply VDDAO supply VSS ground
        CLK clock D data Q output Q_N output
        RESET_B high SAVE low RESTORE low
    }
}

proc toggle::fail {message {code TOGGLE}} {
    return -code error -errorcode $code $message
}

# NETLIST

# Reads every .subckt of a SPICE netlist with X, M and two-terminal lines.
# Returns a dict: cell -> {ports {...} nets {...} instances {...}}, net names in lower case.
proc toggle::read_netlist {path} {
    if {![file isfile $path]} {
        fail "netlist $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # join continuation lines
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set cells [dict create]
    set cell ""
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[;$].*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]

        if {$key eq ".subckt"} {
            if {$cell ne ""} {
                fail "$path:$number: .subckt inside $cell"
            }
            set cell [lindex $words 1]
            if {$cell eq ""} {
                fail "$path:$number: .subckt with no name"
            }
            if {[find_cell $cells $cell] ne ""} {
                fail "$path:$number: $cell defined twice"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            dict set cells $cell [dict create ports $ports nets {} instances {}]
            continue
        }
        if {$key eq ".ends"} {
            if {$cell eq ""} {
                fail "$path:$number: .ends with no .subckt"
            }
            set cell ""
            continue
        }

        if {$cell eq ""} {
            if {$key in {.option .options .param .include .inc .lib .end}} {
                continue
            }
            fail "$path:$number: line outside a .subckt: $line"
        }

        set nodes [element_nodes $words]
        if {$nodes eq "?"} {
            fail "$path:$number: cannot read line in $cell: $line"
        }
        if {[string index $key 0] eq "x"} {
            dict with cells $cell {
                lappend instances $key [lindex [element_master $words] 0]
            }
        }
        dict with cells $cell {
            foreach node $nodes {
                set node [string tolower $node]
                if {$node ni $nets} {
                    lappend nets $node
                }
            }
        }
    }
    if {$cell ne ""} {
        fail "$path: $cell has no .ends"
    }
    if {![dict size $cells]} {
        fail "$path: no .subckt in the netlist"
    }
    return $cells
}

# Nodes of one element line, or ? where the line is not understood.
proc toggle::element_nodes {words} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    switch -- $kind {
        x {
            set master [element_master $words]
            if {$master eq ""} {
                return ?
            }
            return [lrange $words 1 [expr {[lindex $master 1] - 1}]]
        }
        m { set count 4 }
        e - g {
            if {[regexp -nocase {\m(poly|value|table|vol|cur)\M} [join $words]]} {
                return ?
            }
            set count 4
        }
        r - c - l - d - v - i - b { set count 2 }
        default { return ? }
    }
    if {[llength $words] < $count + 2} {
        return ?
    }
    set nodes [lrange $words 1 $count]
    foreach node $nodes {
        if {[string first = $node] >= 0 || [string first ( $node] >= 0} {
            return ?
        }
    }
    return $nodes
}

# The subcircuit name of an X line and its index: the last word before parameters.
proc toggle::element_master {words} {
    set last ""
    for {set index 1} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {[string first = $word] >= 0 || [string match -nocase params:* $word]} {
            break
        }
        set last $index
    }
    if {$last eq "" || $last < 2} {
        return ""
    }
    return [list [lindex $words $last] $last]
}

# ngspice folds case, so cell names match in any case
proc toggle::find_cell {cells name} {
    foreach cell [dict keys $cells] {
        if {[string equal -nocase $cell $name]} {
            return $cell
        }
    }
    return ""
}

# Cells that no other cell of the netlist instantiates.
proc toggle::top_cells {cells} {
    set used {}
    dict for {name body} $cells {
        foreach {instance master} [dict get $body instances] {
            lappend used [string tolower $master]
        }
    }
    set top {}
    dict for {name body} $cells {
        if {[string tolower $name] ni $used} {
            lappend top $name
        }
    }
    return $top
}

# Nets of a cell that are not ports, with those inside its subcells as
# ngspice names them (x1.n). Pieces of a port's net from an RC extraction
# (PORT__n) are the port. Global ground 0 is left out.
proc toggle::internal_nets {cells cell {depth 0}} {
    if {$depth > 20} {
        fail "$cell: subcells nest more than 20 deep"
    }
    set ports [string tolower [dict get $cells $cell ports]]
    set internal {}
    foreach net [dict get $cells $cell nets] {
        if {$net in $ports || $net eq "0"} {
            continue
        }
        if {[regexp {^(.+)__[^_]+$} $net -> base] && $base in $ports} {
            continue
        }
        lappend internal $net
    }
    foreach {instance master} [dict get $cells $cell instances] {
        set master [find_cell $cells $master]
        if {$master ne ""} {
            foreach net [internal_nets $cells $master [expr {$depth + 1}]] {
                lappend internal $instance.$net
            }
        }
    }
    return $internal
}

# scdoze_dcsffr_1 -> dcsffr
proc toggle::figure_name {cell} {
    set name [string tolower $cell]
    regsub {^scdoze_} $name "" name
    regsub {_[0-9]+$} $name "" name
    return $name
}

proc toggle::port_roles {cells cell} {
    variable roles
    set result {}
    set ports [dict get $cells $cell ports]
    foreach port $ports {
        set key [string toupper $port]
        if {![dict exists $roles $key]} {
            fail "$cell: port $port has no role in the toggle bench"
        }
        lappend result $port [dict get $roles $key]
    }
    foreach needed {CLK D Q VDD VSS} {
        if {$needed ni [string toupper $ports]} {
            fail "$cell: no port $needed"
        }
    }
    return $result
}

# DECK

# Time plan in units of the period. CLK rises at k + 1/2 and falls at k + 1.
# D holds the other level for two cycles and then its own from 2.25, so the
# edge at 2.5 writes Q = D. The count runs from 5.25 over the fixed cycles.
proc toggle::plan {period} {
    variable cycles
    variable settle
    set start [expr {($settle + 0.25) * $period}]
    return [dict create \
        period $period \
        change [expr {2.25 * $period}] \
        start $start \
        end [expr {$start + $cycles * $period}] \
        stop [expr {$start + ($cycles + 0.25) * $period}]]
}

proc toggle::write_deck {dir models netlist cells cell level vdd period} {
    variable slew_ns
    variable load_ff

    set plan [plan $period]
    set slew [expr {$slew_ns * 1e-9}]
    set high [expr {$level ? $vdd : 0}]
    set low [expr {$level ? 0 : $vdd}]
    set change [dict get $plan change]

    set pins {}
    set extra {}
    foreach {port role} [port_roles $cells $cell] {
        switch -- $role {
            supply - high { lappend pins vdd }
            ground - low { lappend pins 0 }
            clock { lappend pins clk }
            data { lappend pins d }
            output {
                set node [string tolower $port]
                lappend pins $node
                lappend extra "C$node $node 0 ${load_ff}f"
            }
        }
    }
    set probes [list v(q)]
    foreach net [internal_nets $cells $cell] {
        lappend probes "v(xdut.$net)"
    }

    set deck [list "* toggle bench, $cell, D and Q at $level"]
    lappend deck {*}$models
    lappend deck ".include [file normalize $netlist]" ""
    lappend deck "Xdut [join $pins] $cell"
    lappend deck {*}$extra
    lappend deck "Vvdd vdd 0 $vdd"
    lappend deck [format "Vclk clk 0 PULSE(0 %.12g %.12g %.12g %.12g %.12g %.12g)" $vdd \
        [expr {$period / 2.0}] $slew $slew [expr {$period / 2.0 - $slew}] $period]
    lappend deck [format "Vd d 0 PWL(0 %.12g %.12g %.12g %.12g %.12g)" $low $change $low \
        [expr {$change + $slew}] $high]
    lappend deck "" ".control" "set num_threads=1" "set rndseed=1" \
        "set wr_singlescale" "set wr_vecnames"
    lappend deck [format "tran %.12g %.12g 0 %.12g" [expr {$period / 1000.0}] \
        [dict get $plan stop] [expr {$period / 200.0}]]
    lappend deck "wrdata nodes.txt [join $probes]" "echo toggle deck finished" ".endc" ".end"

    set handle [open [file join $dir toggle.sp] w]
    puts $handle [join $deck \n]
    close $handle
    return $probes
}

# SIMULATION

proc toggle::run_ngspice {dir} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set env(PDK) ihp-sg13g2
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        fail "no $init"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the path"
    }
    file copy -force $init [file join $dir .spiceinit]
    file delete [file join $dir nodes.txt]

    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b toggle.sp >& ngspice.log}]
    cd $here

    set handle [open [file join $dir ngspice.log]]
    set log [read $handle]
    close $handle
    if {$status} {
        fail "ngspice in $dir exited with an error, see ngspice.log"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small} $line]} {
            fail "ngspice in $dir: [string trim $line]"
        }
    }
    if {![string match "*toggle deck finished*" $log]} {
        fail "ngspice in $dir did not finish the deck, see ngspice.log"
    }
}

# Columns of the wrdata file: time first, then one per probe in order.
proc toggle::read_nodes {path probes} {
    if {![file isfile $path]} {
        fail "ngspice wrote no $path"
    }
    set handle [open $path]
    gets $handle header
    set names [regexp -all -inline {\S+} $header]
    set expected [concat time [string tolower $probes]]
    if {[string tolower $names] ne $expected} {
        close $handle
        fail "$path has columns {$names}, not {$expected}"
    }
    set width [llength $expected]
    set columns [lrepeat $width {}]
    set number 1
    while {[gets $handle line] >= 0} {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        if {[llength $values] != $width} {
            close $handle
            fail "$path:$number: [llength $values] values, not $width"
        }
        for {set index 0} {$index < $width} {incr index} {
            set value [lindex $values $index]
            if {![string is double -strict $value]} {
                close $handle
                fail "$path:$number: $value is not a number"
            }
            lset columns $index end+1 $value
        }
    }
    close $handle
    if {[llength [lindex $columns 0]] < 2} {
        fail "$path holds no samples"
    }
    return $columns
}

# COUNTING

# Crossings of a threshold between consecutive samples in [start, end].
# A sample is high above the threshold, so a node that reaches it exactly
# does not count.
proc toggle::count_crossings {times values threshold start end} {
    set count 0
    set state ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$time > $end} {
            break
        }
        set high [expr {$value > $threshold}]
        if {$state ne "" && $high != $state} {
            incr count
        }
        set state $high
    }
    if {$state eq ""} {
        fail "no sample between $start and $end"
    }
    return $count
}

proc toggle::window_range {times values start end} {
    set low Inf
    set high -Inf
    foreach time $times value $values {
        if {$time >= $start && $time <= $end} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    return [list $low $high]
}

proc toggle::value_at {times values time} {
    foreach sample $times value $values {
        if {$sample >= $time} {
            return $value
        }
    }
    fail "no sample at $time s"
}

# One ngspice run with D and Q held at level. Returns the crossings of all
# internal nodes, and prints each node's count and range.
proc toggle::run_level {root models netlist cells cell level vdd period} {
    set dir [file join $root "[string tolower $cell]_d$level"]
    file delete -force $dir
    file mkdir $dir
    set probes [write_deck $dir $models $netlist $cells $cell $level $vdd $period]
    run_ngspice $dir
    set columns [read_nodes [file join $dir nodes.txt] $probes]

    set plan [plan $period]
    set start [dict get $plan start]
    set end [dict get $plan end]
    set times [lindex $columns 0]
    if {[lindex $times end] < $end} {
        fail "$dir: the run ends at [lindex $times end] s, before $end s"
    }

    set q [value_at $times [lindex $columns 1] $start]
    if {abs($q - $level * $vdd) > 0.1 * $vdd} {
        fail "$cell: Q is [format %.3f $q] V at the start of the counted cycles with D at $level, so the settle cycles did not set Q"
    }

    set threshold [expr {$vdd / 2.0}]
    set total 0
    puts "$cell, D and Q at $level, $dir"
    foreach probe $probes values [lrange $columns 1 end] {
        set count [count_crossings $times $values $threshold $start $end]
        lassign [window_range $times $values $start $end] low high
        set label [string range $probe 2 end-1]
        if {$probe eq "v(q)"} {
            set label "q (port)"
        } else {
            incr total $count
        }
        puts [format "  %-24s %5d crossings  %8.4f V to %8.4f V" $label $count $low $high]
    }
    return $total
}

# MAIN

proc toggle::usage {} {
    return "usage: tclsh benches/toggle.tcl (with SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD set)
   or: tclsh benches/toggle.tcl -netlist FILE -vdd VOLTS -dir DIR (-header FILE | -corner tt|ss|ff|sf|fs -temp CELSIUS) \[-cell NAME\] \[-period NS\]"
}

proc toggle::options {arguments} {
    global env
    set options [dict create period 10 cell ""]
    if {![llength $arguments]} {
        foreach {key variable} {netlist SIGNOFF_NETLIST header SIGNOFF_HEADER dir SIGNOFF_DIR vdd SIGNOFF_VDD} {
            if {![info exists env($variable)] || $env($variable) eq ""} {
                fail "$variable is not set, and no options were given" USAGE
            }
            dict set options $key $env($variable)
        }
        return $options
    }
    if {[llength $arguments] % 2} {
        fail "odd argument list" USAGE
    }
    foreach {key value} $arguments {
        if {$key ni {-netlist -header -corner -temp -vdd -dir -cell -period}} {
            fail "unknown option $key" USAGE
        }
        dict set options [string range $key 1 end] $value
    }
    foreach key {netlist vdd dir} {
        if {![dict exists $options $key]} {
            fail "-$key is missing" USAGE
        }
    }
    if {[dict exists $options header] == [dict exists $options corner]} {
        fail "give exactly one of -header and -corner" USAGE
    }
    if {[dict exists $options corner] && ![dict exists $options temp]} {
        fail "-corner needs -temp" USAGE
    }
    return $options
}

proc toggle::main {arguments} {
    global env
    set options [options $arguments]
    dict with options {}

    foreach {name value} [list -vdd $vdd -period $period] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$name $value is not a positive number"
        }
    }
    if {[info exists header]} {
        if {![file isfile $header]} {
            fail "header $header does not exist"
        }
        set models [list ".include [file normalize $header]"]
    } else {
        if {$corner ni {tt ss ff sf fs}} {
            fail "unknown corner $corner"
        }
        if {![string is double -strict $temp]} {
            fail "-temp $temp is not a number"
        }
        if {![info exists env(PDK_ROOT)]} {
            fail "PDK_ROOT is not set"
        }
        set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
        if {![file isfile $library]} {
            fail "no $library"
        }
        set models [list ".lib $library mos_$corner" ".temp $temp"]
    }

    set cells [read_netlist $netlist]
    if {$cell eq ""} {
        set chosen [top_cells $cells]
    } elseif {[find_cell $cells $cell] ne ""} {
        set chosen [list [find_cell $cells $cell]]
    } else {
        fail "$netlist has no cell $cell"
    }
    foreach name $chosen {
        port_roles $cells $name
        if {![llength [internal_nets $cells $name]]} {
            fail "$name has no internal net"
        }
    }

    file mkdir $dir
    set figures {}
    foreach name $chosen {
        set total 0
        foreach level {0 1} {
            incr total [run_level $dir $models $netlist $cells $name $level $vdd [expr {$period * 1e-9}]]
        }
        lappend figures "[figure_name $name]_transitions = $total"
    }
    puts [join $figures \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {toggle::main $argv} message options]} {
        set code [dict get $options -errorcode]
        if {$code eq "USAGE"} {
            puts stderr [toggle::usage]
            puts stderr "toggle: $message"
        } elseif {$code eq "TOGGLE"} {
            puts stderr "toggle: $message"
        } else {
            puts stderr "toggle: [dict get $options -errorinfo]"
        }
        exit 1
    }
}
