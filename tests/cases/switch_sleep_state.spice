* Switch bench case: scdoze_hdrsw_1 with SLEEP at 1 and VDD held at vdd, as signoff's leakage deck holds it; the power that every source gives
VAO ao 0 {vdd}
VVDD vd 0 {vdd}
VSL sl 0 {vdd}
X1 sl so vd ao 0 scdoze_hdrsw_1
C1 so 0 5f

.control
set num_threads=1
op
let power = -(v(ao) * i(VAO) + v(vd) * i(VVDD) + v(sl) * i(VSL))
let power_pw = power * 1e12
echo "sleep_power_pw = $&power_pw"
.endc
.end
