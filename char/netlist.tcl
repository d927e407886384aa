namespace eval netlist {}

# The ports of a cell's subcircuit in a flat SPICE netlist, as signoff extract
# writes it. Every line inside the subcircuit must be a comment, a device
# (X, M, C, R, D) or a continuation.
proc netlist::ports {path cell} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\+(.*)$} $line - rest] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] $rest"
        } else {
            lappend lines [list $number $line]
        }
    }
    set ports {}
    set inside 0
    set found 0
    set devices 0
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                if {$found} {
                    error "$path: subcircuit $cell is defined twice"
                }
                set inside 1
                set found 1
                set ports [lmap word [lrange $words 2 end] {
                    if {[string match *=* $word]} break
                    set word
                }]
            } elseif {$first eq ".subckt"} {
                set inside 2
            } elseif {$first ni {.end .global .option .options .param}} {
                error "$path:$number: unexpected line outside a subcircuit: $line"
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside == 2} {
            continue
        }
        switch -regexp -- $first {
            {^[xm]} {
                if {[llength $words] < 6} {
                    error "$path:$number: device with too few words: $line"
                }
                incr devices
            }
            {^[crd]} {
                if {[llength $words] < 4} {
                    error "$path:$number: element with too few words: $line"
                }
            }
            default {
                error "$path:$number: unparsed line: $line"
            }
        }
    }
    if {!$found} {
        error "$path has no subcircuit $cell"
    }
    if {$inside} {
        error "$path: subcircuit $cell has no .ends"
    }
    if {![llength $ports]} {
        error "$path: subcircuit $cell has no ports"
    }
    if {!$devices} {
        error "$path: subcircuit $cell has no transistors"
    }
    if {[llength [lsort -unique [string tolower $ports]]] != [llength $ports]} {
        error "$path: subcircuit $cell names a port twice"
    }
    return $ports
}

# A netlist for ngspice from a CDL schematic: the kit's MOS devices are
# subcircuits there, so M lines become X lines. For runs before a layout
# exists; the Liberty is made from the extracted netlist.
proc netlist::from_cdl {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*\.} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*m(\S*)(.*)$} $line - name rest]} {
            set line "XM$name$rest"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc netlist::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh char/netlist.tcl CDL OUT"
    }
    lassign $arguments cdl out
    if {![file readable $cdl]} {
        error "cannot read $cdl"
    }
    set channel [open $cdl]
    set text [from_cdl [read $channel]]
    close $channel
    file mkdir [file dirname $out]
    set channel [open $out.part w]
    puts $channel $text
    close $channel
    file rename -force $out.part $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {netlist::main $argv} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
