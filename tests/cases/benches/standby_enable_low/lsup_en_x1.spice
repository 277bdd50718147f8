.subckt lsup_en_x1 A EN Y VDD VDDH VSS
XMPI A_B A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNI A_B A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMPB A_BUF A_B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMNB A_BUF A_B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XMN1 N1 A_BUF F1 VSS sg13_hv_nmos w=8u l=0.45u ng=4 m=1
XMN2 N2 A_B F2 VSS sg13_hv_nmos w=8u l=0.45u ng=4 m=1
XMF1 F1 EN VSS VSS sg13_hv_nmos w=6u l=0.6u ng=3 m=1
XMF2 F2 EN VSS VSS sg13_hv_nmos w=6u l=0.6u ng=3 m=1
XMC N1 EN VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMP1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XMP2 N2 N1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XMK1 N1 N2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMK2 N2 N1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMPO Y N1 VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=2 m=1
XMNO Y N1 VSS VSS sg13_hv_nmos w=1.76u l=0.6u ng=4 m=1
.ends
