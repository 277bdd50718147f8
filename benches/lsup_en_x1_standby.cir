lsup_en_x1 standby current with EN high after a power-down from A held high and held low

* Default gmin and abstol are 1 pS and 1 pA, the size of the currents read here.
* Gear integration, because trapezoidal steps of 20 us ring. At tt and 25 C the
* copy with A high then reads 6 pA at 10 ms, where it draws 0.8 pA.
.option gmin=1e-15 abstol=1e-15 method=gear

* SUPPLIES AND INPUTS
VDD vdd 0 pwl(0 {vdd} 100n {vdd} 200n 0)
VDDH_HIGH vddh_high 0 {vddh}
VDDH_LOW vddh_low 0 {vddh}
EA_HIGH a_high 0 vdd 0 1

* ONE CELL PER STATE
XHIGH a_high vddh_high y_high vdd vddh_high 0 lsup_en_x1
XLOW 0 vddh_low y_low vdd vddh_low 0 lsup_en_x1

.control
tran 10n 10.01m 0 20u
let i_high = -i(VDDH_HIGH)
let i_low = -i(VDDH_LOW)
meas tran rail find v(vddh_high) at=10m
meas tran y_high_up find v(y_high) at=90n
meas tran y_low_up find v(y_low) at=90n
meas tran i_high_1m find i_high at=1m
meas tran i_high_10m find i_high at=10m
meas tran i_low_1m find i_low at=1m
meas tran i_low_10m find i_low at=10m
meas tran n1_high_1m find v(xhigh.n1) at=1m
meas tran n1_high_10m find v(xhigh.n1) at=10m
meas tran n2_high_1m find v(xhigh.n2) at=1m
meas tran n2_high_10m find v(xhigh.n2) at=10m
meas tran a_b_high_10m find v(xhigh.a_b) at=10m
meas tran y_high_10m find v(y_high) at=10m
meas tran n1_low_1m find v(xlow.n1) at=1m
meas tran n1_low_10m find v(xlow.n1) at=10m
meas tran n2_low_1m find v(xlow.n2) at=1m
meas tran n2_low_10m find v(xlow.n2) at=10m
meas tran a_b_low_10m find v(xlow.a_b) at=10m
meas tran y_low_10m find v(y_low) at=10m
echo "RESULT rail $&rail"
echo "RESULT y_high_up $&y_high_up"
echo "RESULT y_low_up $&y_low_up"
echo "RESULT i_high_1m $&i_high_1m"
echo "RESULT i_high_10m $&i_high_10m"
echo "RESULT i_low_1m $&i_low_1m"
echo "RESULT i_low_10m $&i_low_10m"
echo "RESULT n1_high_1m $&n1_high_1m"
echo "RESULT n1_high_10m $&n1_high_10m"
echo "RESULT n2_high_1m $&n2_high_1m"
echo "RESULT n2_high_10m $&n2_high_10m"
echo "RESULT a_b_high_10m $&a_b_high_10m"
echo "RESULT y_high_10m $&y_high_10m"
echo "RESULT n1_low_1m $&n1_low_1m"
echo "RESULT n1_low_10m $&n1_low_10m"
echo "RESULT n2_low_1m $&n2_low_1m"
echo "RESULT n2_low_10m $&n2_low_10m"
echo "RESULT a_b_low_10m $&a_b_low_10m"
echo "RESULT y_low_10m $&y_low_10m"
quit
.endc
.end
