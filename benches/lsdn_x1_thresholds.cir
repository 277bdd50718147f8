lsdn_x1 input thresholds on a slow ramp of A up and down

* SUPPLIES AND INPUT
* A ramps at 0.33 V/us at VDDH 3.3 V, slowly enough that the readings agree
* with a DC sweep, and the transient keeps the latch on its own branch each way.
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VA a 0 pwl(0 0 1u 0 11u {vddh} 12u {vddh} 22u 0 23u 0)

X1 a y vdd vddh 0 lsdn_x1
C1 y 0 10f

.control
tran 5n 23u 0 5n
meas tran rail find v(vdd) at=0.5u
meas tran top find v(a) at=11.5u
meas tran y_start find v(y) at=0.9u
meas tran y_top find v(y) at=11.9u
meas tran y_end find v(y) at=22.9u
let zero_level = 0.1 * rail
let one_level = 0.9 * rail
meas tran zero_rising find v(a) when v(y)=$&zero_level rise=1 from=1u to=11.5u
meas tran one_rising find v(a) when v(y)=$&one_level rise=last from=1u to=11.5u
meas tran one_falling find v(a) when v(y)=$&one_level fall=1 from=11.5u to=22.5u
meas tran zero_falling find v(a) when v(y)=$&zero_level fall=last from=11.5u to=22.5u
echo "RESULT rail $&rail"
echo "RESULT top $&top"
echo "RESULT y_start $&y_start"
echo "RESULT y_top $&y_top"
echo "RESULT y_end $&y_end"
echo "RESULT zero_rising $&zero_rising"
echo "RESULT one_rising $&one_rising"
echo "RESULT one_falling $&one_falling"
echo "RESULT zero_falling $&zero_falling"
quit
.endc
.end
