* Retention bench case: the balloon, SAVE and RESTORE stacks and slave clear of scdoze_rdcsff_1 (scdoze_balloon), in deep standby with a 1 saved
VAO ao 0 {vdd}
X1 0 0 0 0 0 0 ao 0 scdoze_balloon
.ic v(x1.b)={vdd} v(x1.bb)=0

.tran 10p 20n 0 0.5n
.control
set num_threads=1
run
meas tran supply find v(ao) at=20n
meas tran i_balloon avg i(VAO) from=10n to=20n
let balloon_pw = -1e12 * supply * i_balloon
echo "balloon_pw = $&balloon_pw"
.endc
.end
