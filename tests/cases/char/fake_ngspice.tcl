set interactive [expr {[lindex $argv 0] eq "-p"}]
set channel [open [lindex $argv end]]
set first [gets $channel]
close $channel

# THE DECK'S FIRST LINE SAYS WHAT TO DO
if {$interactive} {
    if {[string match "* broken*" $first]} {
        puts "Error: unknown subckt"
    }
    set count 0
    while {[gets stdin line] >= 0} {
        switch -glob -- $line {
            "echo *" {
                puts [string range $line 5 end]
            }
            "tran*" {
                puts "value = [incr count]"
            }
            "die" {
                exit 1
            }
            "quit" {
                exit 0
            }
        }
        flush stdout
    }
    exit 0
}
switch -glob -- $first {
    "* value *" {
        puts "value = [lindex $first 2]"
        puts "folder = [llength [glob -nocomplain *.sp]]"
    }
    "* exit *" {
        puts "doAnalyses: aborted"
        exit [lindex $first 2]
    }
    "* garbled*" {
        puts "\x00\x01%%%% ???"
    }
    "* silent*" {
    }
    default {
        puts "Error: unknown deck"
    }
}
