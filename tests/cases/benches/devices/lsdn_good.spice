** lsdn_x1 in the schematic's form, sizes made up
.subckt lsdn_x1 A Y VDD VDDH VSS
XMPI A_B A VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMNI A_B A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMN1 N1 A VSS VSS sg13_hv_nmos w=2u l=0.6u ng=2 m=1
XMN2 N2 A_B VSS VSS sg13_hv_nmos w=2u l=0.6u ng=2 m=1
XMP1 N1 N2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP2 N2 N1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPO Y N1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNO Y N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
