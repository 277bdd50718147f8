@TITLE@ static hold of Y low with A high, VDDH @VDDH@ V, @CORNER@, @TEMP@ C
.lib @MODELS@/cornerMOSlv.lib mos_@CORNER@
.lib @MODELS@/cornerMOShv.lib mos_@CORNER@
.include @IO_NETLIST@
.include @CELL_NETLIST@
.temp @TEMP@

* SUPPLIES AND INPUT
VDD vdd 0 @VDD@
VDDH vddh 0 @VDDH@
EA a 0 vdd 0 1

@INSTANCE0@
.nodeset @SEED0@

.control
* Each sweep point starts from the last, so the seeded state is followed until it vanishes.
dc VDD @VDD@ @TOP@ 0.001
meas dc flip when v(y0)=@VDDH_HALF@ rise=1
echo "RESULT flip $&flip"
quit
.endc
.end
