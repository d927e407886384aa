source [file join [file dirname [file normalize [info script]]] setup.tcl]

set folder [makeDirectory scdoze_build_test]

proc source_file {name text} {
    global folder
    set path [file join $folder $name.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_bytes {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

test build-1 {a missing cell source fails with a clear error} -body {
    scdoze::build probe_missing [file join $folder probe_missing.tcl] $folder
} -returnCodes error -match glob -result {scdoze: probe_missing has no layout source */probe_missing.tcl}

test build-2 {a garbled cell source names its file and line} -body {
    set path [source_file probe_garbled "scdoze::cell probe_garbled 3\n\nscdoze::nmos MN1 -w 0.42 -site 1\nnot_a_command 1 2\n"]
    scdoze::build probe_garbled $path $folder
} -returnCodes error -match glob -result {scdoze: */probe_garbled.tcl:4: invalid command name "not_a_command"}

test build-3 {a cell source with an open brace fails with a clear error} -body {
    set path [source_file probe_brace "scdoze::cell probe_brace 2\nforeach x \x7b1 2\n"]
    scdoze::build probe_brace $path $folder
} -returnCodes error -match glob -result {scdoze: */probe_brace.tcl*missing close-brace*}

test build-4 {a line inside a namespace body is found} -body {
    set path [source_file probe_inner "scdoze::cell probe_inner 2\nnamespace eval probe {\nforeach x {1} {\n    scdoze::nmos MN1 -w 0.42 -site 0.5\n}\n}\n"]
    scdoze::build probe_inner $path $folder
} -returnCodes error -match glob -result {scdoze: */probe_inner.tcl:4: *off the CoreSite grid*}

test build-5 {a source that draws another cell is refused} -body {
    set path [source_file probe_named "scdoze::cell probe_other 2\n"]
    scdoze::build probe_named $path $folder
} -returnCodes error -match glob -result {scdoze: */probe_named.tcl drew cell probe_other, not probe_named}

test build-6 {a rebuild writes the same GDS bytes} -body {
    set path [source_file probe_same "scdoze::cell probe_same 3\nscdoze::nmos MN1 -w 0.42 -site 1\nscdoze::pin A 0.30 1.30 0.60 1.60\n"]
    scdoze::build probe_same $path [file join $folder one]
    set first [read_bytes [file join $folder one gds probe_same.gds]]
    after 1100
    scdoze::build probe_same $path [file join $folder two]
    expr {$first eq [read_bytes [file join $folder two gds probe_same.gds]]}
} -result 1

removeDirectory scdoze_build_test
finish_tests
