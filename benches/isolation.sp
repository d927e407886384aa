* scdoze_iso0_1 with ISO high and VDD off: X with A at 0, at VDDAO/2 and at VDDAO, and the VDDAO current of each
VVSS VSS 0 0
VVDD VDD 0 0
VISO iso 0 {vdd}

* A AT 0
VAO1 ao1 0 {vdd}
VA1 a1 0 0
X1 a1 iso x1 VDD ao1 VSS scdoze_iso0_1
C1 x1 0 5f

* A AT VDDAO/2
VAO2 ao2 0 {vdd}
VA2 a2 0 {vdd / 2}
X2 a2 iso x2 VDD ao2 VSS scdoze_iso0_1
C2 x2 0 5f

* A AT VDDAO
VAO3 ao3 0 {vdd}
VA3 a3 0 {vdd}
X3 a3 iso x3 VDD ao3 VSS scdoze_iso0_1
C3 x3 0 5f

.control
set num_threads=1
op
let supply = v(ao1)
let x_zero = v(x1)
let x_half = v(x2)
let x_full = v(x3)
let i_zero = -i(VAO1)
let i_half = -i(VAO2)
let i_full = -i(VAO3)
print supply x_zero x_half x_full i_zero i_half i_full
let ok = (abs(x_zero) lt 0.1 * supply) and (abs(x_half) lt 0.1 * supply) and (abs(x_full) lt 0.1 * supply)
let ratio = i_half / i_zero
echo "iso0_clamp_ok = $&ok"
echo "iso0_float_ratio = $&ratio"
.endc
.end
