@TITLE@ swing into @LOAD@ at VDD @VDD@ V, VDDH @VDDH@ V, @CORNER@, @TEMP@ C
.lib @MODELS@/cornerMOSlv.lib mos_@CORNER@
.lib @MODELS@/cornerMOShv.lib mos_@CORNER@
.include @IO_NETLIST@
.include @CELL_NETLIST@
.temp @TEMP@

* SUPPLIES AND INPUT
VDD vdd 0 @VDD@
VDDH vddh 0 @VDDH@
VA a 0 pwl(0 0 1n 0 1.02n @VDD@ 11n @VDD@ 11.02n 0)

* BOTH CELLS ON ONE INPUT
@INSTANCE0@
@INSTANCE1@
C0 y0 0 @LOAD@
C1 y1 0 @LOAD@
.ic @SEED0@ @SEED1@

.control
tran 5p 17n 0 5p
meas tran y0_high find v(y0) at=6n
meas tran y0_low find v(y0) at=16n
meas tran y0_rise trig v(a) val=@VDD_HALF@ rise=1 targ v(y0) val=@VDDH_HALF@ rise=1
meas tran y0_fall trig v(a) val=@VDD_HALF@ fall=1 targ v(y0) val=@VDDH_HALF@ fall=1
meas tran y0_rise_time trig v(y0) val=@VDDH_10@ rise=1 targ v(y0) val=@VDDH_90@ rise=1
meas tran y1_high find v(y1) at=6n
meas tran y1_low find v(y1) at=16n
meas tran y1_rise trig v(a) val=@VDD_HALF@ rise=1 targ v(y1) val=@VDDH_HALF@ rise=1
meas tran y1_fall trig v(a) val=@VDD_HALF@ fall=1 targ v(y1) val=@VDDH_HALF@ fall=1
meas tran y1_rise_time trig v(y1) val=@VDDH_10@ rise=1 targ v(y1) val=@VDDH_90@ rise=1
echo "RESULT y0_high $&y0_high"
echo "RESULT y0_low $&y0_low"
echo "RESULT y0_rise $&y0_rise"
echo "RESULT y0_fall $&y0_fall"
echo "RESULT y0_rise_time $&y0_rise_time"
echo "RESULT y1_high $&y1_high"
echo "RESULT y1_low $&y1_low"
echo "RESULT y1_rise $&y1_rise"
echo "RESULT y1_fall $&y1_fall"
echo "RESULT y1_rise_time $&y1_rise_time"
quit
.endc
.end
