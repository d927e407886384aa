source [file join [file dirname [file normalize [info script]]] setup.tcl]

set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
gds readonly true
gds read $kit
foreach {name sites} {probe_row2 2 probe_row3 3} {
    scdoze::reset
    scdoze::cell $name $sites
    scdoze::finish
}

# Points on both sides of every edge of the rails, the n-well, the tap
# strips and their contacts where KIT and ROW differ, dropping from the kit's layers those
# named in IGNORED
proc compare {kit row xs ys ignored} {
    set differences {}
    foreach x $xs {
        foreach y $ys {
            load $kit
            set want [layers_at $x $y]
            foreach layer $ignored {
                set want [lsearch -all -inline -not -exact $want $layer]
            }
            load $row
            set have [layers_at $x $y]
            if {$have ne $want} {
                lappend differences "$x,$y: $kit {$want} $row {$have}"
            }
        }
    }
    return [join $differences \n]
}

test row-1 {rails, n-well, N+ tap and tap contacts as in sg13g2_fill_2} -body {
    # The filler's own diffusion and poly above the P+ tap are not part of
    # the row; its P+ tap reaches up to its pSD at 0.18 um, which row-2
    # checks in sg13g2_inv_1 instead.
    compare sg13g2_fill_2 probe_row2 \
        {-0.245 -0.235 0.005 0.155 0.165 0.235 0.315 0.325 0.48 0.635 0.645
         0.80 0.955 0.965 1.195 1.205} \
        {-0.225 -0.215 -0.185 -0.175 -0.155 -0.145 -0.085 -0.075 0 0.075 0.085
         0.145 0.215 1.745 1.755 3.555 3.565 3.625 3.635 3.695 3.705 3.78
         3.855 3.865 3.925 3.935 3.995 4.005 4.165 4.175} \
        {ndiff poly}
} -result {}

test row-2 {the P+ tap ends at 0.15 um as in sg13g2_inv_1} -body {
    compare sg13g2_inv_1 probe_row3 \
        {0.005 0.235 0.48 0.72 0.96 1.2 1.435} {0.145 0.155} {}
} -result {}

test row-3 {the row is a whole number of sites} -body {
    scdoze::reset
    scdoze::cell probe_half 1.5
} -returnCodes error -match glob -result {*whole number of sites*}

finish_tests
