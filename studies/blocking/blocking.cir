blocking circuit truth table, tt, 25 C, VDDH 3.3 V
.lib @MODELS@/cornerMOShv.lib mos_tt
.temp 25

* SUPPLIES AND LEVELS
VVDDH vddh 0 3.3
VVDD vdd 0 1.2
VGLOW g_low 0 0
VGHIGH g_high 0 3.3
VALOW a_low 0 0
VACORE a_core 0 1.2
VAHIGH a_high 0 3.3

* The inverter makes gb from g in both wirings. They differ only in which gate
* of the transmission gate g drives, because our copy of the thesis does not
* show figure 3.5's drawing.
.subckt g_on_nmos G A Y VDDH VSS
XMPI GB G VDDH VDDH sg13_hv_pmos w=4.8u l=0.5u ng=1
XMNI GB G VSS VSS sg13_hv_nmos w=2.4u l=0.6u ng=1
XMPT Y GB A VDDH sg13_hv_pmos w=4.8u l=0.5u ng=1
XMNT Y G A VSS sg13_hv_nmos w=2.4u l=0.6u ng=1
.ends g_on_nmos

.subckt g_on_pmos G A Y VDDH VSS
XMPI GB G VDDH VDDH sg13_hv_pmos w=4.8u l=0.5u ng=1
XMNI GB G VSS VSS sg13_hv_nmos w=2.4u l=0.6u ng=1
XMPT Y G A VDDH sg13_hv_pmos w=4.8u l=0.5u ng=1
XMNT Y GB A VSS sg13_hv_nmos w=2.4u l=0.6u ng=1
.ends g_on_pmos

* CASES
@CASES@

.control
op
let rail_vdd = v(vdd)
let rail_vddh = v(vddh)
echo "RESULT rail_vdd $&rail_vdd"
echo "RESULT rail_vddh $&rail_vddh"
@READINGS@
quit
.endc
.end
