@TITLE@ conversion at VDD @VDD@ V, VDDH @VDDH@ V, @CORNER@, @TEMP@ C
.lib @MODELS@/cornerMOSlv.lib mos_@CORNER@
.lib @MODELS@/cornerMOShv.lib mos_@CORNER@
.include @IO_NETLIST@
.include @CELL_NETLIST@
.temp @TEMP@

* SUPPLIES AND INPUT
VDD vdd 0 @VDD@
VDDH vddh 0 @VDDH@
VA a 0 pwl(0 0 @EDGE1@ 0 @EDGE1_END@ @VDD@ @EDGE2@ @VDD@ @EDGE2_END@ 0 @EDGE3@ 0 @EDGE3_END@ @VDD@)

* ONE COPY PER STARTING LATCH STATE
@INSTANCE0@
@INSTANCE1@
C0 y0 0 @LOAD@
C1 y1 0 @LOAD@
.ic @SEED0@ @SEED1@

.control
tran @STEP@ @STOP@
meas tran y0_1 find v(y0) at=@CHECK1@
meas tran y0_2 find v(y0) at=@CHECK2@
meas tran y0_3 find v(y0) at=@CHECK3@
meas tran y1_1 find v(y1) at=@CHECK1@
meas tran y1_2 find v(y1) at=@CHECK2@
meas tran y1_3 find v(y1) at=@CHECK3@
echo "RESULT y0_1 $&y0_1"
echo "RESULT y0_2 $&y0_2"
echo "RESULT y0_3 $&y0_3"
echo "RESULT y1_1 $&y1_1"
echo "RESULT y1_2 $&y1_2"
echo "RESULT y1_3 $&y1_3"
quit
.endc
.end
