* scdoze_rdcsff_1 saving, losing VDD and restoring a 1 and a 0, and its deep-standby power against sg13g2_dfrbp_1
VVSS VSS 0 0

* SEQUENCE
* D has the other level at the edge at 10 ns, so the edge at 25 ns writes the value to be held.
* SAVE is high from 40 to 50 ns, VDD is off from 110 to 300 ns and RESTORE is high from 350 to
* 360 ns. D falls with VDD, because its driver is on VDD, and is the other level after wake.
* One more edge, at 330 ns after VDD is back, writes that other level into the slave, so that
* RESTORE must write each value against a slave that holds the opposite one, whatever state the
* slave woke in. The plan's wake keeps CLK stopped; this edge only makes the bench harder.
VCLK clk 0 PWL(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 330n 0 330.1n {vdd} 335n {vdd} 335.1n 0)
VSAVE save 0 PWL(0 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
VVDD VDD 0 PWL(0 {vdd} 100n {vdd} 110n 0 300n 0 310n {vdd})
VRESTORE restore 0 PWL(0 0 350n 0 350.1n {vdd} 360n {vdd} 360.1n 0)

* HOLDS A 1
VAO1 ao1 0 {vdd}
VD1 d1 0 PWL(0 0 15n 0 15.1n {vdd} 100n {vdd} 110n 0)
X1 q1 clk d1 restore save VDD ao1 VSS scdoze_rdcsff_1
CQ1 q1 0 5f

* HOLDS A 0
VAO0 ao0 0 {vdd}
VD0 d0 0 PWL(0 {vdd} 15n {vdd} 15.1n 0 320n 0 320.1n {vdd})
X0 q0 clk d0 restore save VDD ao0 VSS scdoze_rdcsff_1
CQ0 q0 0 5f

* DEEP STANDBY, STATIC
* The standby power is not taken in the off interval above, because nodes that VDD leaves floating
* decay there for microseconds and their junctions draw displacement current from VDDAO. These
* copies have VDD at 0 V from the start and .ic puts the value in the balloon, so the initial
* operating point is the settled deep-standby state and their currents stay flat.
VSVDD svdd 0 0
VSAO1 sao1 0 {vdd}
XS1 sq1 VSS VSS VSS VSS svdd sao1 VSS scdoze_rdcsff_1
VSAO0 sao0 0 {vdd}
XS0 sq0 VSS VSS VSS VSS svdd sao0 VSS scdoze_rdcsff_1
.ic v(xs1.b)={vdd} v(xs1.bb)=0 v(xs0.b)=0 v(xs0.bb)={vdd}

* KIT FLOP STORING A 1 AND A 0, STATIC, CLK LOW, D EQUAL TO Q, RESET_B HIGH
* net5 is its slave node, equal to Q, and net2 is the complement.
VK1 vk1 0 {vdd}
XK1 qk1 qnk1 VSS vk1 vk1 vk1 VSS sg13g2_dfrbp_1
VK0 vk0 0 {vdd}
XK0 qk0 qnk0 VSS VSS vk0 vk0 VSS sg13g2_dfrbp_1
.ic v(xk1.net5)={vdd} v(xk1.net2)=0 v(xk0.net5)=0 v(xk0.net2)={vdd}

.tran 10p 400n 0 0.1n
.control
set num_threads=1
run
meas tran supply find v(ao1) at=390n

* RETENTION
meas tran q1_low min v(q1) from=370n to=400n
meas tran q0_high max v(q0) from=370n to=400n
let held_one = q1_low gt 0.9 * supply
let held_zero = q0_high lt 0.1 * supply
echo "held_one = $&held_one"
echo "held_zero = $&held_zero"

* SLAVE LOW POINT
* Read from 150 ns, 40 ns after VDD reaches 0 V, to the end of the off interval.
meas tran qi1 max v(x1.qi) from=150n to=300n
meas tran qb1 max v(x1.qb) from=150n to=300n
meas tran qi0 max v(x0.qi) from=150n to=300n
meas tran qb0 max v(x0.qb) from=150n to=300n
let high1 = 0.5 * (qi1 + qb1 + abs(qi1 - qb1))
let high0 = 0.5 * (qi0 + qb0 + abs(qi0 - qb0))
let slave = 500 * (high1 + high0 + abs(high1 - high0))
echo "slave_low_mv = $&slave"

* STANDBY, THE GREATER OF THE TWO VALUES OVER THE KIT FLOP'S MEAN
meas tran b1 find v(xs1.b) at=300n
meas tran b0 find v(xs0.b) at=300n
meas tran k1 find v(qk1) at=300n
meas tran k0 find v(qk0) at=300n
meas tran i_one avg i(VSAO1) from=200n to=300n
meas tran i_zero avg i(VSAO0) from=200n to=300n
meas tran i_kit1 avg i(VK1) from=200n to=300n
meas tran i_kit0 avg i(VK0) from=200n to=300n
let standby_one_pw = -1e12 * supply * i_one
let standby_zero_pw = -1e12 * supply * i_zero
let kit_one_pw = -1e12 * supply * i_kit1
let kit_zero_pw = -1e12 * supply * i_kit0
print standby_one_pw standby_zero_pw kit_one_pw kit_zero_pw
let standby = 0.5 * (standby_one_pw + standby_zero_pw + abs(standby_one_pw - standby_zero_pw))
let ratio = 2 * standby / (kit_one_pw + kit_zero_pw)
let kept = (b1 gt 0.9 * supply) and (b0 lt 0.1 * supply) and (k1 gt 0.9 * supply) and (k0 lt 0.1 * supply)
if kept
  echo "standby_ratio = $&ratio"
else
  echo "Error: a standby copy lost the value that .ic gave it"
end
.endc
.end
