* scdoze_dcsff_1 capturing a 1 and then a 0 on CLK edges of every slew of the kit's grid
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VD d 0 PWL(0 0 2n 0 2.05n {vdd} 14n {vdd} 14.05n 0)

* SLEW 0.0186 NS, 20 TO 80 PERCENT
VC0 c0 0 PWL(0.0000n 0 0.5000n 0 0.5310n {vdd} 3.0000n {vdd} 3.0310n 0 8.0000n 0 8.0310n {vdd} 12.0000n {vdd} 12.0310n 0 20.0000n 0 20.0310n {vdd})
X0 q0 c0 d VDD VSS scdoze_dcsff_1
CQ0 q0 0 1f

* SLEW 0.0966 NS, 20 TO 80 PERCENT
VC1 c1 0 PWL(0.0000n 0 0.5000n 0 0.6610n {vdd} 3.0000n {vdd} 3.1610n 0 8.0000n 0 8.1610n {vdd} 12.0000n {vdd} 12.1610n 0 20.0000n 0 20.1610n {vdd})
X1 q1 c1 d VDD VSS scdoze_dcsff_1
CQ1 q1 0 1f

* SLEW 0.174 NS, 20 TO 80 PERCENT
VC2 c2 0 PWL(0.0000n 0 0.5000n 0 0.7900n {vdd} 3.0000n {vdd} 3.2900n 0 8.0000n 0 8.2900n {vdd} 12.0000n {vdd} 12.2900n 0 20.0000n 0 20.2900n {vdd})
X2 q2 c2 d VDD VSS scdoze_dcsff_1
CQ2 q2 0 1f

* SLEW 0.3294 NS, 20 TO 80 PERCENT
VC3 c3 0 PWL(0.0000n 0 0.5000n 0 1.0490n {vdd} 3.0000n {vdd} 3.5490n 0 8.0000n 0 8.5490n {vdd} 12.0000n {vdd} 12.5490n 0 20.0000n 0 20.5490n {vdd})
X3 q3 c3 d VDD VSS scdoze_dcsff_1
CQ3 q3 0 1f

* SLEW 0.6408 NS, 20 TO 80 PERCENT
VC4 c4 0 PWL(0.0000n 0 0.5000n 0 1.5680n {vdd} 3.0000n {vdd} 4.0680n 0 8.0000n 0 9.0680n {vdd} 12.0000n {vdd} 13.0680n 0 20.0000n 0 21.0680n {vdd})
X4 q4 c4 d VDD VSS scdoze_dcsff_1
CQ4 q4 0 1f

* SLEW 1.263 NS, 20 TO 80 PERCENT
VC5 c5 0 PWL(0.0000n 0 0.5000n 0 2.6050n {vdd} 3.0000n {vdd} 5.1050n 0 8.0000n 0 10.1050n {vdd} 12.0000n {vdd} 14.1050n 0 20.0000n 0 22.1050n {vdd})
X5 q5 c5 d VDD VSS scdoze_dcsff_1
CQ5 q5 0 1f

* SLEW 2.5074 NS, 20 TO 80 PERCENT
VC6 c6 0 PWL(0.0000n 0 0.5000n 0 4.6790n {vdd} 3.0000n {vdd} 7.1790n 0 8.0000n 0 12.1790n {vdd} 12.0000n {vdd} 16.1790n 0 20.0000n 0 24.1790n {vdd})
X6 q6 c6 d VDD VSS scdoze_dcsff_1
CQ6 q6 0 1f

.tran 5p 28n
.control
set num_threads=1
run
meas tran supply find v(VDD) at=27n
let ok = 1
meas tran one0 find v(q0) at=12.0310n
meas tran zero0 find v(q0) at=27n
let ok = ok and (one0 gt 0.9 * supply) and (zero0 lt 0.1 * supply)
meas tran one1 find v(q1) at=12.1610n
meas tran zero1 find v(q1) at=27n
let ok = ok and (one1 gt 0.9 * supply) and (zero1 lt 0.1 * supply)
meas tran one2 find v(q2) at=12.2900n
meas tran zero2 find v(q2) at=27n
let ok = ok and (one2 gt 0.9 * supply) and (zero2 lt 0.1 * supply)
meas tran one3 find v(q3) at=12.5490n
meas tran zero3 find v(q3) at=27n
let ok = ok and (one3 gt 0.9 * supply) and (zero3 lt 0.1 * supply)
meas tran one4 find v(q4) at=13.0680n
meas tran zero4 find v(q4) at=27n
let ok = ok and (one4 gt 0.9 * supply) and (zero4 lt 0.1 * supply)
meas tran one5 find v(q5) at=14.1050n
meas tran zero5 find v(q5) at=27n
let ok = ok and (one5 gt 0.9 * supply) and (zero5 lt 0.1 * supply)
meas tran one6 find v(q6) at=16.1790n
meas tran zero6 find v(q6) at=27n
let ok = ok and (one6 gt 0.9 * supply) and (zero6 lt 0.1 * supply)
echo "dcsff_capture_ok = $&ok"
.endc
.end
