namespace eval pool {
    variable simulator {ngspice -b}
    variable spiceinit ""
    variable queue {}
    variable running 0
    variable folders {}
    variable counts {}
    variable results {}
    variable failures {}
    variable stopped 0
    variable tick 0
    variable next 0
}

# Runs a deck from inside a task's coroutine and returns ngspice's log, once
# a worker is free and the run has ended.
proc pool::simulate {deck} {
    variable folders
    variable counts
    set coroutine [info coroutine]
    if {$coroutine eq "" || ![dict exists $folders $coroutine]} {
        error "pool::simulate called outside a pool task"
    }
    set folder [dict get $folders $coroutine]
    dict incr counts $coroutine
    set file [file join $folder run[dict get $counts $coroutine].sp]
    set channel [open $file w]
    puts -nonewline $channel $deck
    close $channel
    lassign [yield [list run $folder $file]] status text
    if {$status ne "ok"} {
        error "$text (deck $file)"
    }
    return $text
}

proc pool::folder {} {
    variable folders
    set coroutine [info coroutine]
    if {$coroutine eq "" || ![dict exists $folders $coroutine]} {
        error "pool::folder called outside a pool task"
    }
    return [dict get $folders $coroutine]
}

proc pool::body {command} {
    yield
    return [list done [uplevel #0 $command]]
}

proc pool::step {coroutine name reply} {
    variable queue
    variable results
    variable failures
    variable stopped
    if {[catch {$coroutine $reply} answer]} {
        dict set failures $name $answer
        set stopped 1
        return
    }
    switch -- [lindex $answer 0] {
        run {
            lappend queue [list $coroutine $name {*}[lrange $answer 1 end]]
        }
        done {
            dict set results $name [lindex $answer 1]
        }
        default {
            dict set failures $name "task gave $answer"
            set stopped 1
        }
    }
}

proc pool::launch {coroutine name folder deck} {
    variable simulator
    variable spiceinit
    variable running
    global env
    if {$spiceinit ne "" && ![file exists [file join $folder .spiceinit]]} {
        file copy $spiceinit [file join $folder .spiceinit]
    }
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set failed [catch {open |[list {*}$simulator [file tail $deck] 2>@1] r} channel]
    cd $here
    if {$failed} {
        step $coroutine $name [list error "could not start $simulator: $channel"]
        return
    }
    incr running
    fconfigure $channel -blocking 0 -translation auto
    fileevent $channel readable [list pool::collect $channel $coroutine $name $deck ""]
}

proc pool::collect {channel coroutine name deck text} {
    variable running
    variable tick
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list pool::collect $channel $coroutine $name $deck $text]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr running -1
    set log [file rootname $deck].log
    set out [open $log w]
    puts -nonewline $out $text
    close $out
    if {$status} {
        step $coroutine $name [list error "ngspice failed: [lindex [split [string trim $message] \n] end]; see $log"]
    } else {
        step $coroutine $name [list ok $text]
    }
    incr tick
}

# tasks is a list of name and command pairs. Each command runs in a coroutine
# and run folder of its own, and at most jobs runs go at a time. Returns a
# dict of each task's result. A task that fails stops new runs, and once the runs going have
# ended, the pool fails with every failed task's message.
proc pool::run {tasks jobs root} {
    variable queue {}
    variable running 0
    variable folders {}
    variable counts {}
    variable results {}
    variable failures {}
    variable stopped 0
    variable next
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number of 1 or more, not $jobs"
    }
    set names [dict create]
    foreach {name command} $tasks {
        if {[dict exists $names $name]} {
            error "task $name is given twice"
        }
        dict set names $name 1
        set folder [file join $root $name]
        file delete -force $folder
        file mkdir $folder
        set coroutine ::pool::task[incr next]
        dict set folders $coroutine $folder
        coroutine $coroutine pool::body $command
        step $coroutine $name {}
    }
    while {[llength $queue] || $running} {
        while {!$stopped && $running < $jobs && [llength $queue]} {
            set queue [lassign $queue first]
            launch {*}$first
        }
        if {$running} {
            vwait pool::tick
        } elseif {$stopped} {
            break
        }
    }
    foreach {coroutine name folder deck} [concat {*}$queue] {
        rename $coroutine {}
    }
    set queue {}
    if {[dict size $failures]} {
        set lines {}
        dict for {name message} $failures {
            lappend lines "$name: $message"
        }
        error "[dict size $failures] of [dict size $names] tasks failed\n[join $lines \n]"
    }
    return $results
}
