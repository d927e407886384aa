set channel [open [lindex $argv 0]]
set first [gets $channel]
close $channel
# THE DECK'S FIRST LINE SAYS WHAT TO DO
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
