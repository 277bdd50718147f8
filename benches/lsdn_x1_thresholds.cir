lsdn_x1 input thresholds on a slow ramp of A up and down

* SUPPLIES AND INPUT
* A ramps at 0.33 mV/us at VDDH 3.3 V, which keeps the latch on its own branch
* each way. The latch resolves slowly near its rising threshold, most of all
* when cold. At tt and -40 C, on the extracted cell, ramps of 0.33 V/us and
* 33 mV/us read that threshold 33 and 5 mV above a DC sweep, and this one 1 mV.
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VA a 0 pwl(0 0 1m 0 11m {vddh} 12m {vddh} 22m 0 23m 0)

X1 a y vdd vddh 0 lsdn_x1
C1 y 0 10f

.control
tran 5u 23m 0 5u
meas tran rail find v(vdd) at=0.5m
meas tran top find v(a) at=11.5m
meas tran y_start find v(y) at=0.9m
meas tran y_top find v(y) at=11.9m
meas tran y_end find v(y) at=22.9m
let zero_level = 0.1 * rail
let one_level = 0.9 * rail
meas tran zero_rising find v(a) when v(y)=$&zero_level rise=1 from=1m to=11.5m
meas tran one_rising find v(a) when v(y)=$&one_level rise=last from=1m to=11.5m
meas tran one_falling find v(a) when v(y)=$&one_level fall=1 from=11.5m to=22.5m
meas tran zero_falling find v(a) when v(y)=$&zero_level fall=last from=11.5m to=22.5m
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
