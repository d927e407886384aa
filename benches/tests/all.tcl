set suite [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $suite]]
set listing [file join $root tests known_misses]
set failed 0
set problems {}

proc relative {path} {
    global root
    return [string range $path [string length $root]+1 end]
}

proc problem {message} {
    global problems
    lappend problems $message
}

# OPTIONS

# Only the verbosity is passed on, because other tcltest options would hide
# tests from the known-miss checks. Skipped tests are always reported, since
# that is how the tests marked knownMiss are found.
set letters {l list p pass b body s skip t start e error m msec u usec}
set verbose {body skip}
if {[llength $argv] == 2 && [lindex $argv 0] eq "-verbose"} {
    set verbose skip
    foreach word [lindex $argv 1] {
        if {$word in [dict values $letters]} {
            lappend verbose $word
            continue
        }
        foreach letter [split $word ""] {
            if {![dict exists $letters $letter]} {
                puts stderr "all.tcl: unknown verbosity $letter"
                exit 1
            }
            lappend verbose [dict get $letters $letter]
        }
    }
    set verbose [lsort -unique $verbose]
} elseif {[llength $argv]} {
    puts stderr "all.tcl: usage: tclsh benches/tests/all.tcl ?-verbose LEVEL?"
    puts stderr "all.tcl: run one test file with tclsh FILE for other tcltest options"
    exit 1
}

# KNOWN MISSES

if {![file isfile $listing]} {
    puts stderr "all.tcl: no [relative $listing]"
    exit 1
}
set handle [open $listing]
set text [read $handle]
close $handle

set listed {}
set number 0
foreach line [split $text \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> file name reason]} {
        problem "[relative $listing]:$number: not a test file, a test name and a reason: $line"
        continue
    }
    if {[dict exists $listed [list $file $name]]} {
        problem "[relative $listing]:$number: $file $name is listed twice"
        continue
    }
    if {![file isfile [file join $root $file]]} {
        problem "[relative $listing]:$number: no file $file"
        continue
    }
    if {[file dirname $file] eq [relative $suite]} {
        dict set listed [list $file $name] $reason
    }
}

# EVERY TEST FILE

# The files run side by side, as many at a time as the machine has cores,
# since each runs its ngspice decks one after another. Each file's output is
# printed whole, in file order, once all have ended.
proc cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc start {path} {
    global verbose running
    set pipe [open |[list [info nameofexecutable] $path -verbose $verbose 2>@1]]
    fconfigure $pipe -blocking 0
    set ::printed($path) ""
    fileevent $pipe readable [list collect $pipe $path]
    incr running
}

proc collect {pipe path} {
    global running
    append ::printed($path) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    # A blocking close waits for the file and reports its exit status.
    fconfigure $pipe -blocking 1
    set ::broken($path) [catch {close $pipe}]
    incr running -1
    set ::ended $path
}

set files [lsort [glob -directory $suite *.test]]
set waiting $files
set running 0
set width [cores]
while {[llength $waiting] || $running} {
    while {[llength $waiting] && $running < $width} {
        start [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
    }
    vwait ended
}

set marked {}
foreach path $files {
    set file [relative $path]
    foreach line [split [string trimright $printed($path) \n] \n] {
        puts $line
        if {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name constraints]
                && [regexp {\mknownMiss\M} $constraints]} {
            lappend marked [list $file $name]
        }
    }
    if {$broken($path)} {
        set failed 1
    }
}

foreach test $marked {
    if {![dict exists $listed $test]} {
        problem "[join $test] is marked knownMiss but is not in [relative $listing]"
    }
}

# LISTED TESTS

set misses 0
dict for {test reason} $listed {
    lassign $test file name
    if {$test ni $marked} {
        problem "$file $name is listed in [relative $listing] but was not skipped as knownMiss"
        continue
    }
    set pattern [string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} $name]
    catch {exec [info nameofexecutable] [file join $root $file] \
        -constraints knownMiss -match [list $pattern] 2>@1} output
    if {![regexp {\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t\d+\tFailed\t(\d+)} $output -> passed failures]} {
        puts $output
        problem "$file $name: the known-miss run printed no tcltest summary"
    } elseif {$passed == 0 && $failures == 1} {
        puts "known miss: $file $name $reason"
        incr misses
    } elseif {$passed == 1 && $failures == 0} {
        problem "$file $name now passes, so take it off [relative $listing] and drop its knownMiss constraint"
    } else {
        puts $output
        problem "$file $name: the known-miss run passed $passed and failed $failures tests, not one"
    }
}

foreach message $problems {
    puts stderr "all.tcl: $message"
}
if {$failed || [llength $problems]} {
    puts stderr "all.tcl: FAILED"
    exit 1
}
puts "all.tcl: every test file passed, and $misses listed known misses failed as expected"
