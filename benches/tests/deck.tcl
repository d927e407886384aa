# Procedures that the bench tests share. A test file sets these globals
# before it sources this file:
#   deck   the bench deck under test
#   cases  the folder of the test netlists
#   runs   the folder of this file's ngspice runs, one subfolder per run
#   names  the figures that the deck prints, each once, as a number
#   cdl    (optional) the schematic that schematic turns into a netlist

# The lines signoff puts in place of a deck's title line, without models for
# the ideal cases.
proc header {corner temp vdd} {
    global env
    set lines {}
    if {$corner ne ""} {
        lappend lines ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_$corner"
    }
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vdd"
    return $lines
}

# Runs a deck with its title line replaced by the given lines, one ngspice
# thread in a folder of its own. Returns the folder and ngspice's exit status.
proc simulate {name path lines} {
    global runs env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }
    set dir [file join $runs $name]
    file mkdir $dir

    set handle [open $path]
    set body [lrange [split [read $handle] \n] 1 end]
    close $handle
    set handle [open [file join $dir run.sp] w]
    puts $handle [join [list "* bench test, $name" {*}$lines {*}$body] \n]
    close $handle

    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b run.sp >& ngspice.log}]
    cd $here
    return [list $dir $status]
}

# Runs the bench as signoff does, on a case of the cases folder or on a
# netlist elsewhere (an absolute path). Returns the exit status and the
# figure lines, or the reason for a failure.
proc bench {name netlist {corner ""} {temp 25} {vdd 1.2}} {
    global deck cases
    set lines [header $corner $temp $vdd]
    lappend lines ".include [file join $cases $netlist]"
    lassign [simulate $name $deck $lines] dir status
    return [figures $dir $status]
}

proc log_lines {dir} {
    set handle [open [file join $dir ngspice.log]]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# Every figure must be printed once, as a number. An error line, a failed
# measure or an ngspice exit status voids the run. ngspice only warns of an
# element line that it cannot read and of an .ic on a node that does not
# exist, and then drops the line, so those warnings are taken for errors
# here, as signoff takes them. The figures are those of names unless others
# are given.
proc figures {dir status {wanted ""}} {
    global names
    if {$wanted eq ""} {
        set wanted $names
    }
    set lines [log_lines $dir]
    set errors [lsearch -all -inline -regexp -nocase $lines \
        {^\s*(error|fatal)|failed!|aborted|interrupted due to error|timestep too small|is not a valid .* line, ignored|parameters for subcircuit|IC on non-existent node}]
    if {$status} {
        return [list 1 "ngspice exited with an error: [string trim [lindex $errors 0]]"]
    }
    if {[llength $errors]} {
        return [list 1 "ngspice: [string trim [lindex $errors 0]]"]
    }
    set found {}
    foreach name $wanted {
        set matches [lsearch -all -inline -regexp $lines "^$name ="]
        if {[llength $matches] != 1} {
            return [list 1 "$name is printed [llength $matches] times"]
        }
        set value [string trim [string range [lindex $matches 0] [string length "$name ="] end]]
        if {![string is double -strict $value]} {
            return [list 1 "$name is not a number: '$value'"]
        }
        lappend found "$name = $value"
    }
    return [list 0 $found]
}

# Every "name = value" line of a run's log, measures and figures alike.
proc printed {name} {
    global runs
    set values {}
    foreach line [log_lines [file join $runs $name]] {
        if {[regexp {^(\w+)\s*=\s*(\S*)} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

# Whether a printed figure lies within tolerance of the expected value.
proc near {run name expected tolerance} {
    set value [dict get [printed $run] $name]
    if {abs($value - $expected) <= $tolerance} {
        return "$name ok"
    }
    return "$name = $value, not within $tolerance of $expected"
}

# On which side of a limit a printed figure lies.
proc side {run name limit} {
    set value [dict get [printed $run] $name]
    if {$value > $limit} {
        return "$name above $limit"
    }
    if {$value < $limit} {
        return "$name below $limit"
    }
    return "$name at $limit"
}

# The schematic named by cdl as an ngspice netlist: M lines become X lines,
# which call the kit's device subcircuits.
proc schematic {dir} {
    global cdl
    set handle [open $cdl]
    set lines [split [read $handle] \n]
    close $handle
    set out [lmap line $lines {expr {[string match M* $line] ? "X$line" : $line}}]
    file mkdir $dir
    set path [file join $dir cell.spice]
    set handle [open $path w]
    puts $handle [join $out \n]
    close $handle
    return $path
}
