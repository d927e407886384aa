source [file join [file dirname [info script]] .. flops.tcl]

namespace eval sizing {
    # Wiring of the 28-site layout of the 26-transistor core (commit
    # 5b97d0b), in fF: every extracted capacitor summed into both of its nets.
    variable drawn {
        CLK 2.72 D 0.87 Q 0.41 a1 0.03 a2 0.03 db 1.36 dcs1 2.03 dcs2 2.99
        k1 0.52 k2 0.51 pc 0.78 qb 5.00 qi 4.83 sr 1.27
    }

    # Nets of the 31-transistor core that the old layout did not have
    variable guessed {sr1 0.8 sr2 0.8 dcs1b 0.6 dcs2b 0.6}

    # Each point: base schematic, wiring scale, CLK wiring in fF (empty for
    # the scaled figure), and device changes {device {w l}} in um.
    variable points {
        drawn26 {
            base old scale 1.0 clock {} change {}
        }
        lean26 {
            base old scale 0.8 clock 1.0
            change {MN11 {0.15 1.0} MN12 {0.15 1.0} MP8 {0.15 {}} MP11 {0.15 {}}}
        }
        slow26 {
            base old scale 0.8 clock 1.0
            change {MN11 {0.15 1.0} MN12 {0.15 1.0} MP8 {0.15 {}} MP11 {0.15 {}}
                    MN2 {0.30 1.0} MN4 {0.30 1.0}}
        }
        split31 {
            base new scale 0.8 clock 1.0
            change {MP0 {0.42 {}} MN0 {0.42 {}} MP1 {0.84 {}} MP2 {0.84 {}} MP3 {0.84 {}}
                    MP4 {0.84 {}} MP5 {0.84 {}} MN2 {0.42 0.13} MN4 {0.42 0.13}
                    MN5 {0.50 {}} MN13 {0.50 {}} MN6 {0.74 {}} MN7 {0.74 {}}
                    MN8 {0.42 {}} MN9 {0.42 {}} MP6 {1.0 {}} MP7 {1.0 {}} MP9 {1.0 {}} MP10 {1.0 {}}}
        }
        first31 {
            base new scale 0.6 clock 0.8
            change {MN1 {0.42 {}} MN3 {0.42 {}} MP4 {0.70 {}} MN13 {0.42 {}} MN7 {0.80 {}} MP9 {0.60 {}}}
        }
        chosen31 {
            base new scale 0.6 clock 0.8 change {}
        }
        chosen31_08 {
            base new scale 0.8 clock 1.0 change {}
        }
        chosen31_wired {
            base new scale 1.0 clock {} change {}
        }
    }
}

proc sizing::read_lines {path} {
    if {![file isfile $path]} {
        flops::fail "no schematic $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# One point as a subcircuit scdoze_NAME_1, with the kit's devices as X lines
# and the wiring as capacitors to VSS
proc sizing::subcircuit {name base scale clock change} {
    variable drawn
    variable guessed
    set lines {}
    set seen {}
    set nets {}
    foreach line [read_lines $base] {
        if {[regexp -nocase {^\.subckt\s+\S+(.*)$} $line -> ports]} {
            lappend lines ".subckt scdoze_${name}_1$ports"
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            foreach {net farads} [concat $drawn $guessed] {
                if {[string tolower $net] ni $nets} {
                    continue
                }
                set femto [expr {$net eq "CLK" && $clock ne "" ? $clock : $farads * $scale}]
                lappend lines [format "Cw_%s %s VSS %.4gf" $net $net $femto]
            }
            lappend lines .ends
            continue
        }
        if {![regexp {^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> device drain gate source body rest]} {
            lappend lines $line
            continue
        }
        foreach net [list $drain $gate $source] {
            lappend nets [string tolower $net]
        }
        if {[dict exists $change $device]} {
            lassign [dict get $change $device] width length
            regsub {\mw=\S+} $rest "w=${width}u" rest
            if {$length ne ""} {
                regsub {\ml=\S+} $rest "l=${length}u" rest
            }
            lappend seen $device
        }
        lappend lines "X$device $drain $gate $source $body $rest"
    }
    foreach device [dict keys $change] {
        if {$device ni $seen} {
            flops::fail "point $name changes $device, which its schematic does not have"
        }
    }
    return [join $lines \n]
}

proc sizing::main {arguments} {
    variable points
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    set options [dict create -dir [file join $root build probes sizing] -corners {tt ss}]
    foreach {key value} $arguments {
        if {$key ni {-dir -corners -points}} {
            flops::fail "unknown option $key; options are -dir, -corners and -points"
        }
        dict set options $key $value
    }
    set dir [dict get $options -dir]
    set chosen [expr {[dict exists $options -points] ? [dict get $options -points] : [dict keys $points]}]
    set bases [dict create old [file join $root benches probes dcsff_26.cdl] \
        new [file join $root cells scdoze_dcsff_1 scdoze_dcsff_1.cdl]]

    file mkdir $dir
    set netlist [file join $dir points.spice]
    set text {}
    foreach name $chosen {
        if {![dict exists $points $name]} {
            flops::fail "no point $name"
        }
        dict with points $name {
            lappend text [subcircuit $name [dict get $bases $base] $scale $clock $change]
        }
    }
    set handle [open $netlist w]
    puts $handle [join $text \n\n]
    close $handle

    set kit [file join $root build extracted sg13g2_dfrbp_1.spice]
    set driver [file join $root build extracted sg13g2_buf_1.spice]
    set corners {tt {25 1.2} ss {125 1.08}}
    foreach corner [dict get $options -corners] {
        lassign [dict get $corners $corner] temp vdd
        set flops [lmap name $chosen {string cat scdoze_ $name _1}]
        set run [file join $dir $corner]
        set command [list tclsh [file join $root benches flops.tcl] -netlist [list $netlist $kit $driver] \
            -corner $corner -temp $temp -vdd $vdd -dir $run -flops $flops -parts {timing energy} -activities 0]
        puts "# $corner: [join $command]"
        if {[catch {exec {*}$command 2>@1} output]} {
            flops::fail "the flops bench failed at $corner:\n$output"
        }
        set figures {}
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        puts [format "%-16s %6s %9s %8s %8s %7s %8s | %5s %5s %6s %5s" point "CLK fF" "C-Q ps" \
            "setup" "hold" "e0 fJ" "" cq dq "hold+" e0]
        foreach name [concat $chosen kit] {
            set get [list apply {{figures key} {
                if {![dict exists $figures $key]} {
                    flops::fail "the flops bench printed no $key"
                }
                return [dict get $figures $key]
            }} $figures]
            set energy [{*}$get ${name}_e0_fj]
            set line [format "%-16s %6.2f %9.0f %8.0f %8.0f %7.2f %8s" $name \
                [expr {$energy / $vdd / $vdd}] [{*}$get ${name}_cq_ps] [{*}$get ${name}_setup_ps] \
                [{*}$get ${name}_hold_ps] $energy ""]
            if {$name ne "kit"} {
                append line [format " | %5.2f %5.2f %6.0f %5.3f" [{*}$get ${name}_cq_ratio] \
                    [{*}$get ${name}_dq_ratio] [{*}$get ${name}_hold_excess_ps] [{*}$get ${name}_e0_ratio]]
            }
            puts $line
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
