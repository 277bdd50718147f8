lsup_en_x1 quiescent current with EN high and A held high and held low

* Gear integration, because trapezoidal steps of 1 us ring by microamps in the
* supply currents and lift Y above VDDH.
.option method=gear

* A HIGH
VDD_HIGH vdd_high 0 {vdd}
VDDH_HIGH vddh_high 0 {vddh}
VA_HIGH a_high 0 pwl(0 0 10n 0 10.02n {vdd})
XHIGH a_high vddh_high y_high vdd_high vddh_high 0 lsup_en_x1

* A LOW
VDD_LOW vdd_low 0 {vdd}
VDDH_LOW vddh_low 0 {vddh}
VA_LOW a_low 0 pwl(0 {vdd} 10n {vdd} 10.02n 0)
XLOW a_low vddh_low y_low vdd_low vddh_low 0 lsup_en_x1

.control
tran 10p 100u 0 1u
let i_vdd_high = -i(VDD_HIGH)
let i_vddh_high = -i(VDDH_HIGH)
let i_vdd_low = -i(VDD_LOW)
let i_vddh_low = -i(VDDH_LOW)
meas tran vdd_high_1u find i_vdd_high at=1u
meas tran vdd_high_100u find i_vdd_high at=100u
meas tran vddh_high_1u find i_vddh_high at=1u
meas tran vddh_high_100u find i_vddh_high at=100u
meas tran vdd_low_1u find i_vdd_low at=1u
meas tran vdd_low_100u find i_vdd_low at=100u
meas tran vddh_low_1u find i_vddh_low at=1u
meas tran vddh_low_100u find i_vddh_low at=100u
meas tran rail find v(vddh_high) at=100u
meas tran y_a_high find v(y_high) at=100u
meas tran y_a_low find v(y_low) at=100u
echo "RESULT vdd_high_1u $&vdd_high_1u"
echo "RESULT vdd_high_100u $&vdd_high_100u"
echo "RESULT vddh_high_1u $&vddh_high_1u"
echo "RESULT vddh_high_100u $&vddh_high_100u"
echo "RESULT vdd_low_1u $&vdd_low_1u"
echo "RESULT vdd_low_100u $&vdd_low_100u"
echo "RESULT vddh_low_1u $&vddh_low_1u"
echo "RESULT vddh_low_100u $&vddh_low_100u"
echo "RESULT rail $&rail"
echo "RESULT y_a_high $&y_a_high"
echo "RESULT y_a_low $&y_a_low"
quit
.endc
.end
