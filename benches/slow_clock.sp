* scdoze_dcsff_1 and scdoze_rdcsff_1 storing a 1, then capturing a 0, a 1 and a 0 on CLK edges of every slew of the kit's grid
* CLK rises at 1, 21, 41 and 61 ns and falls at 11, 31 and 51 ns. Each edge is a straight ramp whose
* 20 to 80 percent time is the slew, so the full ramp is the slew over 0.6 and at most 4.2 ns,
* within the 10 ns phases. D starts at 1, falls at 16 ns, rises at 36 ns and falls at 56 ns, 5 ns
* after a falling edge starts and 5 ns before the next rising edge starts, so no CLK ramp overlaps a
* D change. The edge at 1 ns stores the 1 from whatever state the cell powers up in, and Q is read
* before every later edge as well, so each later edge is judged on a change of Q. Each clock source
* drives one scdoze_dcsff_1 and one scdoze_rdcsff_1, whose SAVE and RESTORE stay low and whose
* VDDAO is the supply.
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VD d 0 PWL(0 {vdd} 16n {vdd} 16.05n 0 36n 0 36.05n {vdd} 56n {vdd} 56.05n 0)

* SLEW 0.0186 NS, 20 TO 80 PERCENT
.param ramp0 = {0.0186n / 0.6}
VC0 c0 0 PWL(0 0 1n 0 {1n + ramp0} {vdd} 11n {vdd} {11n + ramp0} 0 21n 0 {21n + ramp0} {vdd} 31n {vdd} {31n + ramp0} 0 41n 0 {41n + ramp0} {vdd} 51n {vdd} {51n + ramp0} 0 61n 0 {61n + ramp0} {vdd})
X0 q0 c0 d VDD VSS scdoze_dcsff_1
CQ0 q0 0 1f

* SLEW 0.0966 NS, 20 TO 80 PERCENT
.param ramp1 = {0.0966n / 0.6}
VC1 c1 0 PWL(0 0 1n 0 {1n + ramp1} {vdd} 11n {vdd} {11n + ramp1} 0 21n 0 {21n + ramp1} {vdd} 31n {vdd} {31n + ramp1} 0 41n 0 {41n + ramp1} {vdd} 51n {vdd} {51n + ramp1} 0 61n 0 {61n + ramp1} {vdd})
X1 q1 c1 d VDD VSS scdoze_dcsff_1
CQ1 q1 0 1f

* SLEW 0.174 NS, 20 TO 80 PERCENT
.param ramp2 = {0.174n / 0.6}
VC2 c2 0 PWL(0 0 1n 0 {1n + ramp2} {vdd} 11n {vdd} {11n + ramp2} 0 21n 0 {21n + ramp2} {vdd} 31n {vdd} {31n + ramp2} 0 41n 0 {41n + ramp2} {vdd} 51n {vdd} {51n + ramp2} 0 61n 0 {61n + ramp2} {vdd})
X2 q2 c2 d VDD VSS scdoze_dcsff_1
CQ2 q2 0 1f

* SLEW 0.3294 NS, 20 TO 80 PERCENT
.param ramp3 = {0.3294n / 0.6}
VC3 c3 0 PWL(0 0 1n 0 {1n + ramp3} {vdd} 11n {vdd} {11n + ramp3} 0 21n 0 {21n + ramp3} {vdd} 31n {vdd} {31n + ramp3} 0 41n 0 {41n + ramp3} {vdd} 51n {vdd} {51n + ramp3} 0 61n 0 {61n + ramp3} {vdd})
X3 q3 c3 d VDD VSS scdoze_dcsff_1
CQ3 q3 0 1f

* SLEW 0.6408 NS, 20 TO 80 PERCENT
.param ramp4 = {0.6408n / 0.6}
VC4 c4 0 PWL(0 0 1n 0 {1n + ramp4} {vdd} 11n {vdd} {11n + ramp4} 0 21n 0 {21n + ramp4} {vdd} 31n {vdd} {31n + ramp4} 0 41n 0 {41n + ramp4} {vdd} 51n {vdd} {51n + ramp4} 0 61n 0 {61n + ramp4} {vdd})
X4 q4 c4 d VDD VSS scdoze_dcsff_1
CQ4 q4 0 1f

* SLEW 1.263 NS, 20 TO 80 PERCENT
.param ramp5 = {1.263n / 0.6}
VC5 c5 0 PWL(0 0 1n 0 {1n + ramp5} {vdd} 11n {vdd} {11n + ramp5} 0 21n 0 {21n + ramp5} {vdd} 31n {vdd} {31n + ramp5} 0 41n 0 {41n + ramp5} {vdd} 51n {vdd} {51n + ramp5} 0 61n 0 {61n + ramp5} {vdd})
X5 q5 c5 d VDD VSS scdoze_dcsff_1
CQ5 q5 0 1f

* SLEW 2.5074 NS, 20 TO 80 PERCENT
.param ramp6 = {2.5074n / 0.6}
VC6 c6 0 PWL(0 0 1n 0 {1n + ramp6} {vdd} 11n {vdd} {11n + ramp6} 0 21n 0 {21n + ramp6} {vdd} 31n {vdd} {31n + ramp6} 0 41n 0 {41n + ramp6} {vdd} 51n {vdd} {51n + ramp6} 0 61n 0 {61n + ramp6} {vdd})
X6 q6 c6 d VDD VSS scdoze_dcsff_1
CQ6 q6 0 1f

* RETENTION FLOPS ON THE SAME CLOCKS
X7 q7 c0 d VSS VSS VDD VDD VSS scdoze_rdcsff_1
CQ7 q7 0 1f
X8 q8 c1 d VSS VSS VDD VDD VSS scdoze_rdcsff_1
CQ8 q8 0 1f
X9 q9 c2 d VSS VSS VDD VDD VSS scdoze_rdcsff_1
CQ9 q9 0 1f
X10 q10 c3 d VSS VSS VDD VDD VSS scdoze_rdcsff_1
CQ10 q10 0 1f
X11 q11 c4 d VSS VSS VDD VDD VSS scdoze_rdcsff_1
CQ11 q11 0 1f
X12 q12 c5 d VSS VSS VDD VDD VSS scdoze_rdcsff_1
CQ12 q12 0 1f
X13 q13 c6 d VSS VSS VDD VDD VSS scdoze_rdcsff_1
CQ13 q13 0 1f

.tran 5p 75n
.control
set num_threads=1
run
meas tran supply find v(VDD) at=74n
let ok = 1
meas tran one_p0 find v(q0) at=20n
meas tran zero_a0 find v(q0) at=40n
meas tran one_b0 find v(q0) at=60n
meas tran zero_c0 find v(q0) at=74n
let ok = ok and (one_p0 gt 0.9 * supply) and (zero_a0 lt 0.1 * supply) and (one_b0 gt 0.9 * supply) and (zero_c0 lt 0.1 * supply)
meas tran one_p1 find v(q1) at=20n
meas tran zero_a1 find v(q1) at=40n
meas tran one_b1 find v(q1) at=60n
meas tran zero_c1 find v(q1) at=74n
let ok = ok and (one_p1 gt 0.9 * supply) and (zero_a1 lt 0.1 * supply) and (one_b1 gt 0.9 * supply) and (zero_c1 lt 0.1 * supply)
meas tran one_p2 find v(q2) at=20n
meas tran zero_a2 find v(q2) at=40n
meas tran one_b2 find v(q2) at=60n
meas tran zero_c2 find v(q2) at=74n
let ok = ok and (one_p2 gt 0.9 * supply) and (zero_a2 lt 0.1 * supply) and (one_b2 gt 0.9 * supply) and (zero_c2 lt 0.1 * supply)
meas tran one_p3 find v(q3) at=20n
meas tran zero_a3 find v(q3) at=40n
meas tran one_b3 find v(q3) at=60n
meas tran zero_c3 find v(q3) at=74n
let ok = ok and (one_p3 gt 0.9 * supply) and (zero_a3 lt 0.1 * supply) and (one_b3 gt 0.9 * supply) and (zero_c3 lt 0.1 * supply)
meas tran one_p4 find v(q4) at=20n
meas tran zero_a4 find v(q4) at=40n
meas tran one_b4 find v(q4) at=60n
meas tran zero_c4 find v(q4) at=74n
let ok = ok and (one_p4 gt 0.9 * supply) and (zero_a4 lt 0.1 * supply) and (one_b4 gt 0.9 * supply) and (zero_c4 lt 0.1 * supply)
meas tran one_p5 find v(q5) at=20n
meas tran zero_a5 find v(q5) at=40n
meas tran one_b5 find v(q5) at=60n
meas tran zero_c5 find v(q5) at=74n
let ok = ok and (one_p5 gt 0.9 * supply) and (zero_a5 lt 0.1 * supply) and (one_b5 gt 0.9 * supply) and (zero_c5 lt 0.1 * supply)
meas tran one_p6 find v(q6) at=20n
meas tran zero_a6 find v(q6) at=40n
meas tran one_b6 find v(q6) at=60n
meas tran zero_c6 find v(q6) at=74n
let ok = ok and (one_p6 gt 0.9 * supply) and (zero_a6 lt 0.1 * supply) and (one_b6 gt 0.9 * supply) and (zero_c6 lt 0.1 * supply)
echo "dcsff_capture_ok = $&ok"
let rdcsff_ok = 1
meas tran one_p7 find v(q7) at=20n
meas tran zero_a7 find v(q7) at=40n
meas tran one_b7 find v(q7) at=60n
meas tran zero_c7 find v(q7) at=74n
let rdcsff_ok = rdcsff_ok and (one_p7 gt 0.9 * supply) and (zero_a7 lt 0.1 * supply) and (one_b7 gt 0.9 * supply) and (zero_c7 lt 0.1 * supply)
meas tran one_p8 find v(q8) at=20n
meas tran zero_a8 find v(q8) at=40n
meas tran one_b8 find v(q8) at=60n
meas tran zero_c8 find v(q8) at=74n
let rdcsff_ok = rdcsff_ok and (one_p8 gt 0.9 * supply) and (zero_a8 lt 0.1 * supply) and (one_b8 gt 0.9 * supply) and (zero_c8 lt 0.1 * supply)
meas tran one_p9 find v(q9) at=20n
meas tran zero_a9 find v(q9) at=40n
meas tran one_b9 find v(q9) at=60n
meas tran zero_c9 find v(q9) at=74n
let rdcsff_ok = rdcsff_ok and (one_p9 gt 0.9 * supply) and (zero_a9 lt 0.1 * supply) and (one_b9 gt 0.9 * supply) and (zero_c9 lt 0.1 * supply)
meas tran one_p10 find v(q10) at=20n
meas tran zero_a10 find v(q10) at=40n
meas tran one_b10 find v(q10) at=60n
meas tran zero_c10 find v(q10) at=74n
let rdcsff_ok = rdcsff_ok and (one_p10 gt 0.9 * supply) and (zero_a10 lt 0.1 * supply) and (one_b10 gt 0.9 * supply) and (zero_c10 lt 0.1 * supply)
meas tran one_p11 find v(q11) at=20n
meas tran zero_a11 find v(q11) at=40n
meas tran one_b11 find v(q11) at=60n
meas tran zero_c11 find v(q11) at=74n
let rdcsff_ok = rdcsff_ok and (one_p11 gt 0.9 * supply) and (zero_a11 lt 0.1 * supply) and (one_b11 gt 0.9 * supply) and (zero_c11 lt 0.1 * supply)
meas tran one_p12 find v(q12) at=20n
meas tran zero_a12 find v(q12) at=40n
meas tran one_b12 find v(q12) at=60n
meas tran zero_c12 find v(q12) at=74n
let rdcsff_ok = rdcsff_ok and (one_p12 gt 0.9 * supply) and (zero_a12 lt 0.1 * supply) and (one_b12 gt 0.9 * supply) and (zero_c12 lt 0.1 * supply)
meas tran one_p13 find v(q13) at=20n
meas tran zero_a13 find v(q13) at=40n
meas tran one_b13 find v(q13) at=60n
meas tran zero_c13 find v(q13) at=74n
let rdcsff_ok = rdcsff_ok and (one_p13 gt 0.9 * supply) and (zero_a13 lt 0.1 * supply) and (one_b13 gt 0.9 * supply) and (zero_c13 lt 0.1 * supply)
echo "rdcsff_capture_ok = $&rdcsff_ok"
.endc
.end
