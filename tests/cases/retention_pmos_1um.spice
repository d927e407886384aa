* Retention bench case: one sg13_lv_pmos of 1 um by 0.13 um with drain, gate and source at 0 V and its body at the supply
VB body 0 {vdd}
XM1 0 0 0 body sg13_lv_pmos m=1 w=1u l=0.13u ng=1

.control
set num_threads=1
op
let supply = v(body)
let pmos_pw = -1e12 * supply * i(VB)
echo "pmos_pw = $&pmos_pw"
.endc
.end
