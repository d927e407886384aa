# Stands in for ngspice in the pool's tests: the deck's first line says what
# to do.
set channel [open [lindex $argv 0]]
set first [gets $channel]
close $channel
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
