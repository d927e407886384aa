source [file join [file dirname [info script]] setup.tcl]

set pool::simulator [list [info nameofexecutable] [file join $cases fake_ngspice.tcl]]
set pool::interactive [list [info nameofexecutable] [file join $cases fake_ngspice.tcl] -p]
set runs [makeDirectory pool_runs]

proc value_task {value} {
    set first [spice::results [pool::simulate "* value $value\n"] {value}]
    set second [spice::results [pool::simulate "* value [expr {$value + 1}]\n"] {value folder}]
    return [list [dict get $first value] [dict get $second value] [dict get $second folder]]
}

proc raw_task {title} {
    return [pool::simulate "* $title\n"]
}

proc read_task {title} {
    return [spice::results [pool::simulate "* $title\n"] {value}]
}

test run-1 {each task's runs go in its own folder, and results come back by name} {
    set results [pool::run {a {value_task 1} b {value_task 5} c {value_task 9}} 2 $runs]
    list [dict get $results a] [dict get $results b] [dict get $results c] \
        [llength [glob -directory [file join $runs b] run*.sp]] [file exists [file join $runs b run2.log]]
} {{1 2 2} {5 6 2} {9 10 2} 2 1}

test run-2 {one worker gives the same results} {
    dict get [pool::run {a {value_task 3}} 1 $runs] a
} {3 4 2}

test run-3 {an ngspice that exits with an error fails the pool, naming the task} {
    fails {pool::run {good {value_task 1} bad {raw_task {exit 3}}} 2 $runs} \
        "1 of 2 tasks failed\nbad: ngspice failed: *; see */bad/run1.log (deck */bad/run1.sp)"
} ok

test run-4 {a garbled log fails the task that reads it} {
    fails {pool::run {bad {read_task garbled}} 1 $runs} "1 of 1 tasks failed\nbad: ngspice printed no value of value"
} ok

test run-5 {a run that prints nothing fails the task that reads it} {
    fails {pool::run {bad {read_task silent}} 1 $runs} "1 of 1 tasks failed\nbad: ngspice printed nothing"
} ok

test run-6 {an error line fails the task that reads it} {
    fails {pool::run {bad {read_task other}} 1 $runs} "1 of 1 tasks failed\nbad: ngspice: Error: unknown deck"
} ok

test run-7 {no worker fails} {
    fails {pool::run {a {value_task 1}} 0 $runs} "jobs must be a whole number of 1 or more, not 0"
} ok

test run-8 {a task given twice fails} {
    fails {pool::run {a {value_task 1} a {value_task 2}} 1 $runs} "task a is given twice"
} ok

test run-9 {a simulator that cannot start fails the task} -setup {
    set saved $pool::simulator
    set pool::simulator [list [file join $cases no_such_simulator]]
} -body {
    fails {pool::run {a {value_task 1}} 1 $runs} "1 of 1 tasks failed\na: could not start *"
} -cleanup {
    set pool::simulator $saved
} -result ok

test run-10 {after a failure no new run starts} {
    catch {pool::run {bad {raw_task {exit 1}} later {value_task 1}} 1 $runs}
    file exists [file join $runs later run1.log]
} 0

test simulate-1 {a run outside a pool task fails} {
    fails {pool::simulate "* value 1\n"} "pool::simulate called outside a pool task"
} ok

test run-11 {a pool runs again after a failed one} {
    catch {pool::run {bad {raw_task {exit 1}}} 1 $runs}
    dict get [pool::run {a {value_task 7}} 2 $runs] a
} {7 8 2}

# SESSIONS

proc session_task {title commands} {
    spice::clean [pool::session "* $title\n"]
    set values {}
    foreach command $commands {
        lappend values [dict get [spice::results [pool::send $command] {value}] value]
    }
    return $values
}

test session-1 {a session keeps its state from one command to the next} {
    dict get [pool::run {a {session_task value {tran tran tran}}} 1 $runs] a
} {1 2 3}

test session-2 {sessions of several tasks share the workers} {
    set results [pool::run {a {session_task value {tran tran}} b {session_task value {tran}} c {session_task value {tran tran}}} 2 $runs]
    list [dict get $results a] [dict get $results b] [dict get $results c]
} {{1 2} 1 {1 2}}

test session-3 {an ngspice that dies in a session fails the task} {
    fails {pool::run {a {session_task value {tran die}}} 1 $runs} \
        "1 of 1 tasks failed\na: ngspice session ended before its commands were done; see */a/run1.log"
} ok

test session-4 {an error while the deck loads fails the task} {
    fails {pool::run {a {session_task broken {tran}}} 1 $runs} "1 of 1 tasks failed\na: ngspice: Error: unknown subckt"
} ok

test session-5 {a task with a session cannot start a run} {
    fails {pool::run {a {session_task value {tran}; pool::simulate "* value 1\n"}} 1 $runs} \
        "1 of 1 tasks failed\na: the task has a session, so it cannot start a run"
} ok

test session-6 {a command outside a session fails} {
    fails {pool::run {a {pool::send tran}} 1 $runs} "1 of 1 tasks failed\na: the task has no session"
} ok

test session-7 {the log of a session holds what it printed} {
    pool::run {a {session_task value {tran tran}}} 1 $runs
    set channel [open [file join $runs a run1.log]]
    set text [read $channel]
    close $channel
    regexp -all {value = } $text
} 2

cleanupTests
