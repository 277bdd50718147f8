@TITLE@ delay into @LOAD@ at VDD @VDD@ V, VDDH @VDDH@ V, @CORNER@, @TEMP@ C
.lib @MODELS@/cornerMOSlv.lib mos_@CORNER@
.lib @MODELS@/cornerMOShv.lib mos_@CORNER@
.include @IO_NETLIST@
.include @CELL_NETLIST@
.temp @TEMP@

* SUPPLIES AND INPUT
VDD vdd 0 @VDD@
VDDH vddh 0 @VDDH@
VA a 0 pwl(0 0 1n 0 @RISE_END@ @VDD@ 6n @VDD@ @FALL_END@ 0)

@INSTANCE0@
C0 y0 0 @LOAD@
.ic @SEED0@

.control
tran 5p 11n
meas tran rise trig v(a) val=@VDD_HALF@ rise=1 targ v(y0) val=@VDDH_HALF@ rise=1
meas tran fall trig v(a) val=@VDD_HALF@ fall=1 targ v(y0) val=@VDDH_HALF@ fall=1
meas tran charge integ i(VDDH) from=0.5n to=10.5n
meas tran high find v(y0) at=5.9n
meas tran low find v(y0) at=10.9n
echo "RESULT rise $&rise"
echo "RESULT fall $&fall"
echo "RESULT charge $&charge"
echo "RESULT high $&high"
echo "RESULT low $&low"
quit
.endc
.end
