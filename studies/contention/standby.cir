@TITLE@ standby after power-down with A @STATE@, VDDH @VDDH@ V, @CORNER@, @TEMP@ C
.lib @MODELS@/cornerMOSlv.lib mos_@CORNER@
.lib @MODELS@/cornerMOShv.lib mos_@CORNER@
.include @IO_NETLIST@
.include @CELL_NETLIST@
.temp @TEMP@

* Default gmin and abstol are 1 pS and 1 pA, the size of the currents read here.
* Gear integration, because trapezoidal steps of 20 us ring by hundreds of pA.
.option gmin=1e-15 abstol=1e-15 method=gear

* SUPPLIES AND INPUT
VDDH vddh 0 @VDDH@
VDD vdd 0 dc 0 pwl(0 @VDD@ 100n @VDD@ 200n 0)
EA a 0 vdd 0 @A_GAIN@

@INSTANCE0@
C0 y0 0 @LOAD@
.ic @SEED0@
.nodeset @SEED0@

.control
* Operating point with VDD at its dc value of 0 V, seeded with the held state.
op
let supply = -i(VDDH)
let n1_settled = v(x0.n1)
let i_settled = supply
echo "RESULT n1_settled $&n1_settled"
echo "RESULT i_settled $&i_settled"

tran 10n @STOP@ 0 @MAXSTEP@
let supply = -i(VDDH)
meas tran n1_1u find v(x0.n1) at=1u
meas tran n1_100u find v(x0.n1) at=100u
meas tran n1_1m find v(x0.n1) at=1m
meas tran n1_last find v(x0.n1) at=@LAST@
meas tran y_last find v(y0) at=@LAST@
meas tran i_1u find supply at=1u
meas tran i_100u find supply at=100u
meas tran i_1m find supply at=1m
meas tran i_last find supply at=@LAST@
echo "RESULT n1_1u $&n1_1u"
echo "RESULT n1_100u $&n1_100u"
echo "RESULT n1_1m $&n1_1m"
echo "RESULT n1_last $&n1_last"
echo "RESULT y_last $&y_last"
echo "RESULT i_1u $&i_1u"
echo "RESULT i_100u $&i_100u"
echo "RESULT i_1m $&i_1m"
echo "RESULT i_last $&i_last"
quit
.endc
.end
