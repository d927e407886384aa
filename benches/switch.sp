* scdoze_hdrsw_1: drop at its rated 100 uA, off current, wake into 1 pF and peak in-rush current
VAO VDDAO 0 {vdd}
VVSS VSS 0 0

* ON, 100 UA DRAWN FROM VDD
VS1 s1 0 0
X1 s1 o1 v1 VDDAO VSS scdoze_hdrsw_1
I1 v1 0 100u
C1 o1 0 5f

* OFF, VDD HELD AT 0 V BY VZ2, WHOSE CURRENT IS THE OFF CURRENT
VS2 s2 0 {vdd}
X2 s2 o2 v2 VDDAO VSS scdoze_hdrsw_1
VZ2 v2 0 0
C2 o2 0 5f

* WAKE, SLEEP FALLS AT 2 NS WITH VDD AT 0 V ON 1 PF; VM3 CARRIES THE IN-RUSH CURRENT
VS3 s3 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
X3 s3 o3 v3 VDDAO VSS scdoze_hdrsw_1
VM3 v3 c3 0
C3 c3 0 1p
C4 o3 0 5f
.ic v(v3)=0 v(c3)=0

.tran 5p 60n
.control
set num_threads=1
run
meas tran supply find v(VDDAO) at=59n
meas tran on_vdd find v(v1) at=59n
meas tran off_current find i(VZ2) at=59n
let half = 0.5 * supply
let high = 0.9 * supply
meas tran wake trig v(s3) val=$&half fall=1 targ v(v3) val=$&high rise=1 td=2n
meas tran inrush max i(VM3) from=2n to=59n
let drop = 100 * (supply - on_vdd) / supply
let ratio = off_current / 100u
let wake_ns = wake * 1e9
let inrush_ma = inrush * 1e3
echo "drop1_pct = $&drop"
echo "off1_ratio = $&ratio"
echo "wake1_ns = $&wake_ns"
echo "inrush1_ma = $&inrush_ma"
.endc
.end
