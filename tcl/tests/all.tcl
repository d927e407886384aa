set suite [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $suite]]
set listing [file join $root tests known_misses]
set scratch [file join $root build tests]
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

proc give_up {message} {
    puts stderr "tcl/tests/all.tcl: $message"
    puts stderr "tcl/tests/all.tcl: FAILED"
    exit 1
}

# OPTIONS

set letters {l list p pass b body s skip t start e error}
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
                give_up "unknown verbosity $letter"
            }
            lappend verbose [dict get $letters $letter]
        }
    }
    set verbose [lsort -unique $verbose]
} elseif {[llength $argv]} {
    give_up "usage: tclsh tcl/tests/all.tcl ?-verbose LEVEL?"
}

# MAGIC AND THE KIT

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    give_up "PDK_ROOT is not set, so the kit's magicrc can't be found"
}
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file isfile $magicrc]} {
    give_up "no kit magicrc $magicrc"
}
if {[auto_execok magic] eq ""} {
    give_up "no magic on PATH"
}
file mkdir $scratch

# Run one test file in Magic with tcltest OPTIONS, which travel in
# SCDOZE_TCLTEST. The report goes to a file under build/tests, apart from
# Magic's own messages. Returns Magic's exit
# status and tcltest's report, or fails with Magic's last messages when the
# report has no summary.
proc run_file {path options} {
    global magicrc scratch env
    set report [file join $scratch [file rootname [file tail $path]].report]
    file delete $report
    set env(SCDOZE_TCLTEST) [concat $options [list -outfile $report -errfile $report]]
    set env(SCDOZE_TEST_FILE) $path
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join [file dirname $path] launch.tcl] </dev/null 2>@1
    } output]
    unset env(SCDOZE_TCLTEST) env(SCDOZE_TEST_FILE)
    set text ""
    if {[file isfile $report]} {
        set handle [open $report]
        set text [read $handle]
        close $handle
    }
    if {![regexp {\tTotal\t\d+\tPassed\t\d+\tSkipped\t\d+\tFailed\t\d+} $text]} {
        set lines [split [string trimright $output \n] \n]
        error "[relative $path]: Magic ended with no tcltest summary:\n$text[join [lrange $lines end-15 end] \n]"
    }
    return [list $status $text]
}

# KNOWN MISSES

if {![file isfile $listing]} {
    give_up "no [relative $listing]"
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

set files [lsort [glob -directory $suite *.test]]
set marked {}
foreach path $files {
    set file [relative $path]
    if {[catch {run_file $path [list -verbose $verbose]} result]} {
        problem $result
        set failed 1
        continue
    }
    lassign $result status text
    puts -nonewline $text
    foreach line [split $text \n] {
        if {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name constraints]
                && [regexp {\mknownMiss\M} $constraints]} {
            lappend marked [list $file $name]
        }
    }
    if {$status} {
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
    if {[catch {run_file [file join $root $file] [list -constraints knownMiss -match [list $pattern]]} result]} {
        problem $result
        continue
    }
    set output [lindex $result 1]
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
    puts stderr "tcl/tests/all.tcl: $message"
}
if {$failed || [llength $problems]} {
    puts stderr "tcl/tests/all.tcl: FAILED"
    exit 1
}
puts "tcl/tests/all.tcl: every test file passed, and $misses listed known misses failed as expected"
