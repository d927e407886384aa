namespace eval pool {
    variable simulator {ngspice -b}
    variable interactive {ngspice -p}
    variable spiceinit ""
    variable queue {}
    variable running 0
    variable folders {}
    variable counts {}
    variable sessions {}
    variable results {}
    variable failures {}
    variable stopped 0
    variable tick 0
    variable next 0
    variable mark 0
}

proc pool::task {what} {
    variable folders
    set coroutine [info coroutine]
    if {$coroutine eq "" || ![dict exists $folders $coroutine]} {
        error "pool::$what called outside a pool task"
    }
    return $coroutine
}

proc pool::write_deck {coroutine deck} {
    variable folders
    variable counts
    dict incr counts $coroutine
    set file [file join [dict get $folders $coroutine] run[dict get $counts $coroutine].sp]
    set channel [open $file w]
    puts -nonewline $channel $deck
    close $channel
    return $file
}

# Runs a deck from inside a task's coroutine and returns ngspice's log, once
# a worker is free and the run has ended.
proc pool::simulate {deck} {
    variable sessions
    set coroutine [task simulate]
    # A task that holds a worker must not wait for another.
    if {[dict exists $sessions $coroutine]} {
        error "the task has a session, so it cannot start a run"
    }
    set file [write_deck $coroutine $deck]
    lassign [yield [list run [folder] $file]] status text
    if {$status ne "ok"} {
        error "$text (deck $file)"
    }
    return $text
}

# Loads a deck with no control block into an interactive ngspice that stays
# with the task, and returns what it printed while loading. The session holds
# a worker until the task ends.
proc pool::session {deck} {
    variable sessions
    set coroutine [task session]
    if {[dict exists $sessions $coroutine]} {
        error "the task has a session already"
    }
    set file [write_deck $coroutine $deck]
    lassign [yield [list open [folder] $file]] status text
    if {$status ne "ok"} {
        error "$text (deck $file)"
    }
    return $text
}

# Sends commands to the task's session and returns what ngspice printed for
# them.
proc pool::send {commands} {
    variable sessions
    set coroutine [task send]
    if {![dict exists $sessions $coroutine]} {
        error "the task has no session"
    }
    lassign [yield [list send $commands]] status text
    if {$status ne "ok"} {
        error $text
    }
    return $text
}

proc pool::has_session {} {
    variable sessions
    dict exists $sessions [task has_session]
}

proc pool::folder {} {
    variable folders
    return [dict get $folders [task folder]]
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
    variable sessions
    if {[catch {$coroutine $reply} answer]} {
        dict set failures $name $answer
        set stopped 1
        finish $coroutine
        return
    }
    switch -- [lindex $answer 0] {
        run - open {
            lappend queue [list $coroutine $name {*}$answer]
        }
        send {
            ask $coroutine $name [lindex $answer 1]
        }
        done {
            dict set results $name [lindex $answer 1]
            finish $coroutine
        }
        default {
            dict set failures $name "task gave $answer"
            set stopped 1
            finish $coroutine
        }
    }
}

# Ends a finished task's session, which frees its worker.
proc pool::finish {coroutine} {
    variable sessions
    variable running
    if {![dict exists $sessions $coroutine]} {
        return
    }
    set channel [lindex [dict get $sessions $coroutine] 0]
    dict unset sessions $coroutine
    catch {
        fileevent $channel readable {}
        fconfigure $channel -blocking 1
        puts $channel quit
        flush $channel
    }
    catch {close $channel}
    incr running -1
}

proc pool::launch {coroutine name kind folder deck} {
    variable simulator
    variable interactive
    variable spiceinit
    variable running
    variable sessions
    global env
    if {$spiceinit ne "" && ![file exists [file join $folder .spiceinit]]} {
        file copy $spiceinit [file join $folder .spiceinit]
    }
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    if {$kind eq "run"} {
        set failed [catch {open |[list {*}$simulator [file tail $deck] 2>@1] r} channel]
    } else {
        set failed [catch {open |[list {*}$interactive [file tail $deck] 2>@1] r+} channel]
    }
    cd $here
    if {$failed} {
        step $coroutine $name [list error "could not start ngspice: $channel"]
        return
    }
    incr running
    fconfigure $channel -blocking 0 -translation auto
    if {$kind eq "run"} {
        fileevent $channel readable [list pool::collect $channel $coroutine $name $deck ""]
    } else {
        dict set sessions $coroutine [list $channel [file rootname $deck].log]
        ask $coroutine $name ""
    }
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
        set why [lindex [split [string trim $message] \n] end]
        if {[regexp -line -nocase {^.*\yerror\y.*$} $text line]} {
            set why [string trim $line]
        }
        step $coroutine $name [list error "ngspice failed: $why; see $log"]
    } else {
        step $coroutine $name [list ok $text]
    }
    incr tick
}

# Sends commands to a session, then an echo of a mark that ends what they
# print.
proc pool::ask {coroutine name commands} {
    variable sessions
    variable mark
    set channel [lindex [dict get $sessions $coroutine] 0]
    set tag "@@end [incr mark]@@"
    if {[catch {
        puts $channel "$commands\necho $tag"
        flush $channel
    } message]} {
        step $coroutine $name [list error "ngspice session ended: $message"]
        return
    }
    fileevent $channel readable [list pool::listen $channel $coroutine $name $tag ""]
}

proc pool::listen {channel coroutine name tag text} {
    variable sessions
    variable tick
    append text [read $channel]
    set log [lindex [dict get $sessions $coroutine] 1]
    set end [regexp -line -indices "^[regsub -all {\W} $tag {\\&}]\r?$" $text found]
    if {!$end && ![eof $channel]} {
        fileevent $channel readable [list pool::listen $channel $coroutine $name $tag $text]
        return
    }
    fileevent $channel readable {}
    set out [open $log a]
    puts -nonewline $out $text
    close $out
    if {$end} {
        step $coroutine $name [list ok [string range $text 0 [expr {[lindex $found 0] - 1}]]]
    } else {
        step $coroutine $name [list error "ngspice session ended before its commands were done; see $log"]
    }
    incr tick
}

# tasks is a list of name and command pairs. Each command runs in a coroutine
# and run folder of its own, and at most jobs runs or sessions go at a time.
# Returns a dict of each task's result. A task that fails stops new runs,
# and once the runs going have ended, the pool fails with every failed task's
# message.
proc pool::run {tasks jobs root} {
    variable queue {}
    variable running 0
    variable folders {}
    variable counts {}
    variable sessions {}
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
            lassign $first coroutine name kind folder deck
            launch $coroutine $name $kind $folder $deck
        }
        if {$stopped} {
            foreach entry $queue {
                rename [lindex $entry 0] {}
            }
            set queue {}
        }
        if {$running} {
            vwait pool::tick
        }
    }
    if {[dict size $failures]} {
        set lines {}
        dict for {name message} $failures {
            lappend lines "$name: $message"
        }
        error "[dict size $failures] of [dict size $names] tasks failed\n[join $lines \n]"
    }
    return $results
}
