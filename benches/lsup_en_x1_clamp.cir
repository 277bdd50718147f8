lsup_en_x1 clamp, Y 1 us after VDD falls with EN low

* A follows VDD, so the cell starts with Y high. EN falls at 30 ns, then VDD
* falls from 100 ns to 200 ns. A cell without its clamp keeps Y high for far
* longer than the 1 us read here.
.option method=gear

* SUPPLIES AND INPUTS
VDD vdd 0 pwl(0 {vdd} 100n {vdd} 200n 0)
VDDH vddh 0 {vddh}
EA a 0 vdd 0 1
VEN en 0 pwl(0 {vddh} 30n {vddh} 30.1n 0)

XCLAMP a en y vdd vddh 0 lsup_en_x1
CY y 0 45f

.control
tran 0.1n 1.3u 0 10n
meas tran rail find v(vddh) at=1.2u
meas tran y_enable_high find v(y) at=25n
meas tran y_enable_low find v(y) at=90n
meas tran y_vdd_off find v(y) at=1.2u
echo "RESULT rail $&rail"
echo "RESULT y_enable_high $&y_enable_high"
echo "RESULT y_enable_low $&y_enable_low"
echo "RESULT y_vdd_off $&y_vdd_off"
quit
.endc
.end
