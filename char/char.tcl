#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
foreach part {spice pool netlist corners cells measure liberty} {
    source [file join $here $part.tcl]
}

namespace eval char {
    variable parts {leakage capacitance delays constraints pulse}
}

proc char::usage {} {
    return "usage: tclsh char/char.tcl -config FILE -netlist PATTERN -lef PATTERN -out DIR -runs DIR -jobs N ?-parts LIST? CELL ..."
}

proc char::options {arguments} {
    variable parts
    set options [dict create -netlist build/extracted/{cell}.spice -lef build/lef/{cell}.lef \
        -out build/lib -runs build/char -jobs 1 -parts $parts]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments key]
        if {$key ni {-config -netlist -lef -out -runs -jobs -parts}} {
            error "unknown option $key\n[usage]"
        }
        if {![llength $arguments]} {
            error "option $key needs a value\n[usage]"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    if {![dict exists $options -config]} {
        error "no -config\n[usage]"
    }
    if {![llength $arguments]} {
        error "no cell named\n[usage]"
    }
    foreach part [dict get $options -parts] {
        if {$part ni $parts} {
            error "unknown part $part; parts are $parts"
        }
    }
    dict set options cells $arguments
    return $options
}

# Width times height of the cell's MACRO in a LEF file, in um2.
proc char::area {path cell} {
    if {![file exists $path]} {
        error "no LEF $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            lassign $words - width by height
            if {$by ne "BY" || ![string is double -strict $width] || ![string is double -strict $height]} {
                error "$path: cannot read $line"
            }
            return [expr {$width * $height}]
        } elseif {$inside && [lindex $words 0] eq "END" && [lindex $words 1] eq $cell} {
            break
        }
    }
    error "$path has no SIZE for MACRO $cell"
}

# The pool tasks of one cell at one corner, by part.
proc char::tasks {context parts} {
    if {[cells::clocked [dict get $context cell]]} {
        return [flop_tasks $context $parts]
    }
    return [logic_tasks $context $parts]
}

# The figures of one cell at one corner from the pool's results.
proc char::figures {context results area} {
    if {[cells::clocked [dict get $context cell]]} {
        return [flop_figures $context $results $area]
    }
    return [logic_figures $context $results $area]
}

# A key part of the input levels, such as 01 for A at 0 and ISO at 1.
proc char::code {levels} {
    join [dict values $levels] ""
}

# The input levels of a flop's leakage states, in the order of its clock,
# data, save and restore pins. A retention flop takes save and restore only
# with the clock low, and one at a time.
proc char::leakage_states {cell} {
    set states {}
    foreach clock_level {0 1} {
        foreach data_level {0 1} {
            if {[dict get $cell kind] ne "retention"} {
                lappend states [list $clock_level $data_level]
                continue
            }
            foreach controls {{0 0} {1 0} {0 1}} {
                if {!$clock_level || $controls eq {0 0}} {
                    lappend states [list $clock_level $data_level {*}$controls]
                }
            }
        }
    }
    return $states
}

proc char::flop_tasks {context parts} {
    set cell [dict get $context cell]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set prefix "[dict get $context name]/[dict get $context corner name]"
    set tasks {}
    if {"leakage" in $parts} {
        set measure [expr {[dict get $cell kind] eq "retention" ? "measure::retention_leakage" : "measure::leakage"}]
        foreach levels [leakage_states $cell] {
            foreach stored {0 1} {
                lappend tasks $prefix/leakage_[join $levels ""]$stored [list $measure $context {*}$levels $stored]
            }
        }
    }
    if {"capacitance" in $parts} {
        foreach pin [list $clock $data {*}[cells::controls $cell]] {
            set measure [expr {$pin in [cells::controls $cell] ? "measure::control_capacitance" : "measure::capacitance"}]
            foreach other {0 1} {
                foreach stored {0 1} {
                    lappend tasks $prefix/capacitance_${pin}_$other$stored \
                        [list $measure $context $pin $other $stored]
                }
            }
        }
    }
    if {"delays" in $parts} {
        foreach slew $liberty::slews {
            foreach load $liberty::loads {
                lappend tasks $prefix/delay_${slew}_$load [list measure::delays $context $slew $load]
            }
        }
    }
    if {"constraints" in $parts} {
        foreach kind {setup hold} {
            foreach edge {1 0} {
                foreach data_slew $liberty::constraint_slews {
                    foreach clock_slew $liberty::constraint_slews {
                        lappend tasks $prefix/${kind}_${edge}_${data_slew}_$clock_slew \
                            [list measure::constraint $context $kind $edge $data_slew $clock_slew]
                    }
                }
            }
        }
    }
    if {"pulse" in $parts} {
        foreach level {1 0} {
            foreach slew $liberty::constraint_slews {
                lappend tasks $prefix/pulse_${level}_$slew [list measure::pulse $context $level $slew]
            }
        }
    }
    return $tasks
}

proc char::flop_figures {context results area} {
    set cell [dict get $context cell]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set prefix "[dict get $context name]/[dict get $context corner name]"
    set controls [cells::controls $cell]
    set figures [dict create area $area leakage {}]
    foreach key [lsort [dict keys $results $prefix/leakage_*]] {
        set digits [split [lindex [split $key _] end] ""]
        set levels {}
        foreach pin [list $clock $data {*}$controls] level [lrange $digits 0 end-1] {
            lappend levels $pin $level
        }
        set stored [lindex $digits end]
        dict for {pin state} [dict get $cell outputs] {
            lappend levels $pin [measure::shows $context $pin $stored]
        }
        dict lappend figures leakage [list $levels [dict get $results $key]]
    }
    foreach pin [list $clock $data {*}$controls] {
        set capacitance {rise {} fall {}}
        set energies {}
        foreach key [lsort [dict keys $results $prefix/capacitance_${pin}_*]] {
            regexp {_(\d)(\d)$} $key - other stored
            set result [dict get $results $key]
            foreach edge {rise fall} {
                dict lappend capacitance $edge [lindex [dict get $result $edge] 0]
            }
            # Internal energy of an input is stated where no output moves.
            # Save and restore have none: what a pulse draws hangs on whether
            # the balloon already holds Q, and no when condition can name the
            # balloon.
            if {$pin eq $data || ($pin eq $clock && $other == $stored)} {
                set levels [list [expr {$pin eq $clock ? $data : $clock}] $other]
                dict for {output state} [dict get $cell outputs] {
                    lappend levels $output [measure::shows $context $output $stored]
                }
                lappend energies [list $levels [lindex [dict get $result rise] 1] [lindex [dict get $result fall] 1]]
            }
        }
        dict set figures capacitance $pin $capacitance
        if {[llength $energies]} {
            dict set figures energy $pin $energies
        }
    }
    if {[llength [dict keys $results $prefix/delay_*]]} {
        dict for {pin state} [dict get $cell outputs] {
            foreach edge {rise fall} {
                set rows {}
                foreach slew $liberty::slews {
                    set row {}
                    foreach load $liberty::loads {
                        lappend row [dict get $results $prefix/delay_${slew}_$load $pin $edge]
                    }
                    lappend rows $row
                }
                dict set figures delays $pin $edge $rows
            }
        }
    }
    if {[llength [dict keys $results $prefix/setup_*]]} {
        foreach kind {setup hold} {
            foreach {edge name} {1 rise 0 fall} {
                set rows {}
                foreach data_slew $liberty::constraint_slews {
                    set row {}
                    foreach clock_slew $liberty::constraint_slews {
                        lappend row [dict get $results $prefix/${kind}_${edge}_${data_slew}_$clock_slew]
                    }
                    lappend rows $row
                }
                dict set figures constraints $kind $name $rows
            }
        }
    }
    if {[llength [dict keys $results $prefix/pulse_*]]} {
        foreach {level name} {1 high 0 low} {
            dict set figures pulse $name [lmap slew $liberty::constraint_slews {
                dict get $results $prefix/pulse_${level}_$slew
            }]
        }
    }
    return $figures
}

# A combinational cell has no constraints or pulse widths, so those parts
# give it no task.
proc char::logic_tasks {context parts} {
    set cell [dict get $context cell]
    set inputs [dict get $cell inputs]
    set prefix "[dict get $context name]/[dict get $context corner name]"
    set tasks {}
    if {"leakage" in $parts} {
        foreach levels [cells::states $inputs] {
            lappend tasks $prefix/leakage_[code $levels] [list measure::logic_leakage $context $levels]
        }
    }
    if {"capacitance" in $parts} {
        foreach pin $inputs {
            foreach side [cells::states [lsearch -all -inline -not -exact $inputs $pin]] {
                lappend tasks $prefix/capacitance_${pin}_[code $side] [list measure::input_charge $context $pin $side]
            }
        }
    }
    if {"delays" in $parts} {
        foreach arc [cells::arcs $cell] {
            lassign $arc input output
            foreach slew $liberty::slews {
                foreach load $liberty::loads {
                    lappend tasks $prefix/delay_${input}_${output}_${slew}_$load \
                        [list measure::arc_delays $context $input $output $slew $load]
                }
            }
        }
    }
    return $tasks
}

# Leakage by input state, capacitance and passive energy by input, and
# delays by output and input: {sense S rise rows fall rows}.
proc char::logic_figures {context results area} {
    set cell [dict get $context cell]
    set inputs [dict get $cell inputs]
    set prefix "[dict get $context name]/[dict get $context corner name]"
    set figures [dict create area $area leakage {}]
    foreach levels [cells::states $inputs] {
        set key $prefix/leakage_[code $levels]
        if {[dict exists $results $key]} {
            dict lappend figures leakage [list $levels [dict get $results $key]]
        }
    }
    foreach pin $inputs {
        set capacitance {rise {} fall {}}
        set energies {}
        set others [lsearch -all -inline -not -exact $inputs $pin]
        foreach side [cells::states $others] {
            set key $prefix/capacitance_${pin}_[code $side]
            if {![dict exists $results $key]} {
                continue
            }
            set result [dict get $results $key]
            foreach edge {rise fall} {
                dict lappend capacitance $edge [lindex [dict get $result $edge] 0]
            }
            # Internal energy of an input is stated where no output moves.
            if {[cells::levels $cell [dict merge $side [list $pin 0]]] eq [cells::levels $cell [dict merge $side [list $pin 1]]]} {
                lappend energies [list $side [lindex [dict get $result rise] 1] [lindex [dict get $result fall] 1]]
            }
        }
        if {[llength [dict get $capacitance rise]]} {
            dict set figures capacitance $pin $capacitance
        }
        if {[llength $energies]} {
            dict set figures energy $pin $energies
        }
    }
    foreach arc [cells::arcs $cell] {
        lassign $arc input output sense
        if {![dict exists $results $prefix/delay_${input}_${output}_[lindex $liberty::slews 0]_[lindex $liberty::loads 0]]} {
            continue
        }
        set tables [dict create sense $sense]
        foreach edge {rise fall} {
            set rows {}
            foreach slew $liberty::slews {
                set row {}
                foreach load $liberty::loads {
                    lappend row [dict get $results $prefix/delay_${input}_${output}_${slew}_$load $edge]
                }
                lappend rows $row
            }
            dict set tables $edge $rows
        }
        dict set figures delays $output $input $tables
    }
    return $figures
}

proc char::main {arguments} {
    global env
    set options [options $arguments]
    set corners [corners::load [dict get $options -config]]
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set pool::spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $pool::spiceinit]} {
        error "no ngspice start-up file $pool::spiceinit"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set tasks {}
    set contexts {}
    foreach name [dict get $options cells] {
        set netlist [string map [list \{cell\} $name] [dict get $options -netlist]]
        set lef [string map [list \{cell\} $name] [dict get $options -lef]]
        set ports [netlist::ports $netlist $name]
        set cell [cells::check $name $ports]
        set area [area $lef $name]
        foreach corner $corners {
            set context [measure::context $name $cell $ports $netlist $corner]
            lappend contexts [list $context $area]
            lappend tasks {*}[tasks $context [dict get $options -parts]]
        }
    }
    set start [clock milliseconds]
    set results [pool::run $tasks [dict get $options -jobs] [dict get $options -runs]]
    puts "char: [expr {[llength $tasks] / 2}] tasks in [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

    file mkdir [dict get $options -out]
    foreach corner $corners {
        set library [corners::library $corner]
        set cells {}
        set sources {}
        set supplies {}
        foreach entry $contexts {
            lassign $entry context area
            if {[dict get $context corner name] ne [dict get $corner name]} {
                continue
            }
            set figures [figures $context $results $area]
            lappend cells [liberty::cell [dict get $context name] [dict get $context cell] $figures]
            lappend sources [dict get $context netlist]
            lappend supplies {*}[liberty::supplies [dict get $context cell]]
        }
        set text [liberty::library $library $corner [join $sources ", "] $cells $supplies]
        set path [file join [dict get $options -out] $library.lib]
        set channel [open $path.part w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.part $path
        puts "char: wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
