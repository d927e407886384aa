namespace eval probe {
    variable cdl cells/scdoze_dcsff_1/scdoze_dcsff_1.cdl
    variable nets {db pc a1 dcs1 dcs1b a2 dcs2 dcs2b sr1 sr2 qb qi k1 k2}
    variable slew 0.1e-9
    variable edge_time 35e-9
}

proc probe::fail {message} {
    return -code error -errorcode PROBE $message
}

# NETLIST

# The schematic with X lines for the kit's device subcircuits, less the devices in drop.
proc probe::netlist {dir drop} {
    variable cdl
    if {![file isfile $cdl]} {
        fail "no $cdl; run from the project's root"
    }
    set handle [open $cdl]
    set lines [split [read $handle] \n]
    close $handle

    set out {}
    set dropped {}
    foreach line $lines {
        set name [lindex [regexp -inline {^\S+} $line] 0]
        if {$name in $drop} {
            lappend dropped $name
            continue
        }
        if {[string match M* $line]} {
            set line X$line
        }
        lappend out $line
    }
    foreach name $drop {
        if {$name ni $dropped} {
            fail "$cdl has no device $name"
        }
    }
    set path [file join $dir cell.spice]
    set handle [open $path w]
    puts $handle [join $out \n]
    close $handle
    return $path
}

# PWL of a signal from a list of {time level} steps, level 0 or 1
proc probe::pwl {steps vdd} {
    variable slew
    set points {}
    set previous ""
    foreach {time level} $steps {
        set volts [expr {$level * $vdd}]
        if {$previous eq ""} {
            lappend points 0 $volts
        } elseif {$level != $previous} {
            lappend points [format %.12g $time] [expr {$previous * $vdd}] \
                [format %.12g [expr {$time + $slew}]] $volts
        }
        set previous $level
    }
    return "PWL([join $points])"
}

proc probe::run {dir options drop clock data stop measures} {
    global env
    dict with options {}
    set netlist [netlist $dir $drop]
    set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]

    set deck [list "* scdoze_dcsff_1 probe" \
        ".lib $library mos_$corner" ".temp $temp" ".include $netlist" \
        "Xdut q clk d vdd 0 scdoze_dcsff_1" "Cq q 0 5f" "Vvdd vdd 0 $vdd" \
        "Vclk clk 0 [pwl $clock $vdd]" "Vd d 0 [pwl $data $vdd]" \
        ".control" "set num_threads=1" \
        [format "tran 100p %g 0 %g" $stop [expr {min($stop / 1000.0, 100e-9)}]]]
    foreach measure $measures {
        lappend deck "meas tran $measure"
    }
    lappend deck "echo probe deck finished" ".endc" ".end"
    set handle [open [file join $dir probe.sp] w]
    puts $handle [join $deck \n]
    close $handle

    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b probe.sp >& ngspice.log}]
    cd $here
    set handle [open [file join $dir ngspice.log]]
    set log [read $handle]
    close $handle
    if {$status || ![string match "*probe deck finished*" $log]} {
        fail "ngspice failed in $dir, see ngspice.log"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error} $line] && ![regexp {measure\s+\S+_when\s} $line]} {
            fail "ngspice in $dir: [string trim $line]"
        }
    }

    # a measure named *_when finds no crossing where none happened
    set values {}
    foreach measure $measures {
        set name [lindex $measure 0]
        if {[regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]} {
            dict set values $name $value
        } elseif {[string match *_when $name] && [regexp -line "meas tran $name .* failed!$" $log]} {
            dict set values $name none
        } else {
            fail "no measure $name in $dir/ngspice.log"
        }
    }
    return $values
}

# HOLD

# CLK rises with D equal to Q, D changes 1 ns after the edge and CLK stays high
# for the hold time. The next edge must then take the new D.
proc probe::hold {options drop direction} {
    dict with options {}
    set start [expr {$direction eq "set" ? 0 : 1}]
    set other [expr {1 - $start}]
    set sense [expr {$direction eq "set" ? "dcs1" : "dcs2"}]
    set node [expr {$direction eq "set" ? "qb" : "qi"}]
    set edge $::probe::edge_time
    set fall [expr {$edge + $hold}]

    set clock {}
    foreach time {0 5e-9 10e-9 15e-9 20e-9 25e-9 30e-9} level {0 1 0 1 0 1 0} {
        lappend clock $time $level
    }
    lappend clock $edge 1 $fall 0 [expr {$fall + 5e-9}] 1
    set data [list 0 $other 12e-9 $start [expr {$edge + 1e-9}] $other]
    set stop [expr {$fall + 10e-9}]

    set change [expr {$edge + 1e-9}]
    set measures [list \
        "q_before find v(q) at=[expr {$edge - 1e-9}]" \
        "sense_peak max v(xdut.$sense) from=$change to=[expr {$change + 10e-9}]" \
        "sense_after max v(xdut.$sense) from=[expr {$change + 1e-9}] to=$fall" \
        "sense_late max v(xdut.$sense) from=[expr {$change + 1e-6}] to=$fall" \
        "node_low min v(xdut.$node) from=$change to=$fall" \
        "node_high max v(xdut.$node) from=$change to=$fall" \
        "pc_end find v(xdut.pc) at=$fall" \
        "q_low min v(q) from=$change to=$fall" \
        "q_high max v(q) from=$change to=$fall" \
        "flip_when when v(q)=[expr {$vdd / 2.0}] cross=1 from=$change to=$fall" \
        "q_after find v(q) at=$stop"]
    set dir [file join $root hold_$direction]
    file delete -force $dir
    file mkdir $dir
    set values [run $dir $options $drop $clock $data $stop $measures]
    dict set values sense $sense
    dict set values node $node
    return $values
}

proc probe::flip_time {when change} {
    if {$when eq "none"} {
        return never
    }
    return [format "%.3g s" [expr {$when - $change}]]
}

# DELAY

# Clock-to-Q of both edges, D set up half a period before CLK rises
proc probe::delay {options drop} {
    dict with options {}
    set clock {0 0 5e-9 1 10e-9 0 15e-9 1 20e-9 0 25e-9 1 30e-9 0 35e-9 1 40e-9 0}
    set data {0 0 12e-9 1 32e-9 0}
    set half [expr {$vdd / 2.0}]
    set measures {}
    foreach name {set reset} edge {15e-9 35e-9} direction {rise fall} {
        lappend measures "${name}_delay trig v(clk) val=$half rise=1 td=[expr {$edge - 1e-9}] targ v(q) val=$half $direction=1 td=[expr {$edge - 1e-9}]"
    }
    set dir [file join $root delay]
    file delete -force $dir
    file mkdir $dir
    set values [run $dir $options $drop $clock $data 45e-9 $measures]
    foreach name {set reset} {
        puts [format "%-6s clock to Q %.1f ps" $name [expr {[dict get $values ${name}_delay] * 1e12}]]
    }
}

# STATES

# Walks through the eight states of CLK, D and Q and reads every internal
# net 10 ns into each state and at its end.
proc probe::states {options drop} {
    variable nets
    dict with options {}
    set order {
        {0 0 0} {1 0 0} {1 1 0} {0 1 0} {1 1 1} {1 0 1} {0 0 1} {0 1 1}
    }

    # Q to 0 first: D at 1 for the edge at 5 ns, at 0 for the edge at 15 ns
    set clock {0 0 5e-9 1 10e-9 0 15e-9 1 20e-9 0}
    set data {0 1 8e-9 0}
    set time 20e-9
    set starts {}
    foreach state $order {
        lassign $state level_clock level_data
        if {$level_clock != [lindex $clock end]} {
            lappend clock $time $level_clock
        }
        if {$level_data != [lindex $data end]} {
            lappend data $time $level_data
        }
        lappend starts $time
        set time [expr {$time + $hold}]
    }
    set stop $time

    set measures {}
    foreach start $starts index [lsearch -all $order *] {
        set early [expr {$start + 10e-9}]
        set late [expr {$start + $hold - 1e-9}]
        foreach net [concat $nets q] {
            set probe [expr {$net eq "q" ? "v(q)" : "v(xdut.$net)"}]
            lappend measures "${net}_${index}_early find $probe at=$early"
            lappend measures "${net}_${index}_late find $probe at=$late"
        }
    }
    set dir [file join $root states]
    file delete -force $dir
    file mkdir $dir
    set values [run $dir $options $drop $clock $data $stop $measures]

    puts [format "%-6s %s" "" [join [lmap state $order {format "%-13s" "C[lindex $state 0] D[lindex $state 1] Q[lindex $state 2]"}] ""]]
    foreach net [concat $nets q] {
        set row {}
        foreach index [lsearch -all $order *] {
            lappend row [format "%5.3f %5.3f  " [dict get $values ${net}_${index}_early] [dict get $values ${net}_${index}_late]]
        }
        puts [format "%-6s %s" $net [join $row ""]]
    }
}

# MAIN

proc probe::main {arguments} {
    set usage "usage: tclsh benches/probes/dcsff.tcl hold|states|delay -corner tt|ss -temp C -vdd V -dir DIR \[-hold S\] \[-drop MN11,MN12\]"
    set mode [lindex $arguments 0]
    if {$mode ni {hold states delay}} {
        fail $usage
    }
    set options [dict create hold 500e-6 drop ""]
    foreach {key value} [lrange $arguments 1 end] {
        if {$key ni {-corner -temp -vdd -dir -hold -drop}} {
            fail $usage
        }
        dict set options [string range $key 1 end] $value
    }
    foreach key {corner temp vdd dir} {
        if {![dict exists $options $key]} {
            fail $usage
        }
    }
    foreach key {temp vdd hold} {
        if {![string is double -strict [dict get $options $key]]} {
            fail "-$key [dict get $options $key] is not a number"
        }
    }
    if {[dict get $options corner] ni {tt ss ff sf fs}} {
        fail "unknown corner [dict get $options corner]"
    }
    set least [expr {$mode eq "hold" ? 2e-6 : 20e-9}]
    if {[dict get $options hold] < $least} {
        fail "-hold must be at least $least s for $mode"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set drop [split [dict get $options drop] ,]
    dict set options root [file normalize [dict get $options dir]]
    dict unset options dir
    dict unset options drop
    file mkdir [dict get $options root]

    if {$mode eq "states"} {
        states $options $drop
        return
    }
    if {$mode eq "delay"} {
        delay $options $drop
        return
    }
    puts [format "%-9s %-5s %9s %9s %9s %9s %9s %9s %9s %9s %9s %9s  %s" direction sense \
        "Q before" "peak" "after 1ns" "after 1us" "latch low" "latch high" "Q low" "Q high" "pc at end" "Q after" "Q flips after"]
    foreach direction {set reset} {
        set values [hold $options $drop $direction]
        puts [format "%-9s %-5s %9.4f %9.4f %9.4f %9.4f %9.4f %9.4f %9.4f %9.4f %9.4f %9.4f  %s" $direction \
            [dict get $values sense] [dict get $values q_before] [dict get $values sense_peak] \
            [dict get $values sense_after] [dict get $values sense_late] [dict get $values node_low] [dict get $values node_high] \
            [dict get $values q_low] [dict get $values q_high] \
            [dict get $values pc_end] [dict get $values q_after] \
            [flip_time [dict get $values flip_when] [expr {$::probe::edge_time + 1e-9}]]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {probe::main $argv} message]} {
        puts stderr "probe: $message"
        exit 1
    }
}
