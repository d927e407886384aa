* scdoze_dcsff_1 with CLK held high after one edge while D changes
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VCLK clk 0 PWL(0 0 5n 0 5.05n {vdd})

* RISING D AFTER THE EDGE, Q STAYS 0, DCS-1 IDLE
VD1 d1 0 PWL(0 0 20n 0 20.05n {vdd})
X1 q1 clk d1 VDD VSS scdoze_dcsff_1
C1 q1 0 5f

* FALLING D AFTER THE EDGE, Q STAYS 1, DCS-2 IDLE
VD2 d2 0 PWL(0 {vdd} 20n {vdd} 20.05n 0)
X2 q2 clk d2 VDD VSS scdoze_dcsff_1
C2 q2 0 5f

.tran 10n 200u
.control
set num_threads=1
run
meas tran supply find v(VDD) at=200u
meas tran sense1 max v(x1.dcs1) from=30n to=200u
meas tran sense2 max v(x2.dcs2) from=30n to=200u
meas tran q1_high max v(q1) from=30n to=200u
meas tran q2_low min v(q2) from=30n to=200u
let sense = 500 * (sense1 + sense2 + abs(sense1 - sense2))
let held = (q1_high lt 0.1 * supply) and (q2_low gt 0.9 * supply)
echo "dcsff_sense_high_mv = $&sense"
echo "dcsff_static_held = $&held"
.endc
.end
