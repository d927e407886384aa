* Switch bench case: one sg13_lv_pmos of 1 um by 0.13 um, on, with 5 % of the supply from source to drain
VS s 0 {vdd}
VD d 0 {0.95 * vdd}
XM1 d 0 s s sg13_lv_pmos m=1 w=1u l=0.13u ng=1

.control
set num_threads=1
op
let current = -i(VS)
let vds = v(s) - v(d)
echo "pmos_current = $&current"
echo "pmos_vds = $&vds"
.endc
.end
