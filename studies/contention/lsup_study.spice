.subckt lsup_study A Y VDD VDDH VSS w_down=6u ng_down=3 l_down=0.45u w_load=0.3u ng_load=1 l_load=0.6u
+ keeper=1 w_keep=0.3u l_keep=1u w_outp=2u ng_outp=2 l_outp=0.5u w_outn=1.76u ng_outn=4 l_outn=0.6u
+ enable=0 w_foot=6u ng_foot=3 l_foot=0.6u w_clamp=1u l_clamp=0.5u

* INPUT STAGE
XMPI A_B A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMNI A_B A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XMPB A_BUF A_B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XMNB A_BUF A_B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2

* CROSS-COUPLED LOADS
XMP1 N1 N2 VDDH VDDH sg13_hv_pmos w={w_load} l={l_load} ng={ng_load}
XMP2 N2 N1 VDDH VDDH sg13_hv_pmos w={w_load} l={l_load} ng={ng_load}

* KEEPERS
.if (keeper == 1)
XMK1 N1 N2 VSS VSS sg13_hv_nmos w={w_keep} l={l_keep} ng=1
XMK2 N2 N1 VSS VSS sg13_hv_nmos w={w_keep} l={l_keep} ng=1
.endif

* PULL-DOWNS
.if (enable == 0)
XMN1 N1 A_BUF VSS VSS sg13_hv_nmos w={w_down} l={l_down} ng={ng_down}
XMN2 N2 A_B VSS VSS sg13_hv_nmos w={w_down} l={l_down} ng={ng_down}
.endif

* PULL-DOWNS ON FOOTERS, AND CLAMP
* EN is tied to VDDH, so the footers conduct and the clamp is off.
.if (enable == 1)
XMN1 N1 A_BUF F1 VSS sg13_hv_nmos w={w_down} l={l_down} ng={ng_down}
XMN2 N2 A_B F2 VSS sg13_hv_nmos w={w_down} l={l_down} ng={ng_down}
XMF1 F1 VDDH VSS VSS sg13_hv_nmos w={w_foot} l={l_foot} ng={ng_foot}
XMF2 F2 VDDH VSS VSS sg13_hv_nmos w={w_foot} l={l_foot} ng={ng_foot}
XMC N1 VDDH VDDH VDDH sg13_hv_pmos w={w_clamp} l={l_clamp} ng=1
.endif

* OUTPUT INVERTER
XMPO Y N1 VDDH VDDH sg13_hv_pmos w={w_outp} l={l_outp} ng={ng_outp}
XMNO Y N1 VSS VSS sg13_hv_nmos w={w_outn} l={l_outn} ng={ng_outn}
.ends lsup_study
