lsup_x1 swing into 10, 45 and 90 fF

* SUPPLIES AND INPUT
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VA a 0 pwl(0 0 5n 0 5.02n {vdd} 25n {vdd} 25.02n 0)

* ONE CELL PER LOAD
X10 a y10 vdd vddh 0 lsup_x1
X45 a y45 vdd vddh 0 lsup_x1
X90 a y90 vdd vddh 0 lsup_x1
C10 y10 0 10f
C45 y45 0 45f
C90 y90 0 90f

.control
* The largest step is 20 ps rather than the print step of 10 ps, as the levels
* are read settled and the input's corners are breakpoints. With 50 ps steps
* some V_OH read up to 20 uV lower than with 10 ps. With 20 ps every V_OH reads
* the same and every V_OL lies within 1 uV.
tran 10p 35n 0 20p
meas tran y10_high find v(y10) at=10.02n
meas tran y45_high find v(y45) at=10.02n
meas tran y90_high find v(y90) at=10.02n
meas tran y10_low find v(y10) at=30.02n
meas tran y45_low find v(y45) at=30.02n
meas tran y90_low find v(y90) at=30.02n
meas tran rail find v(vddh) at=10n
echo "RESULT rail $&rail"
echo "RESULT y10_high $&y10_high"
echo "RESULT y45_high $&y45_high"
echo "RESULT y90_high $&y90_high"
echo "RESULT y10_low $&y10_low"
echo "RESULT y45_low $&y45_low"
echo "RESULT y90_low $&y90_low"
quit
.endc
.end
