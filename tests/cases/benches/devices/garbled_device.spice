** A neighbour with the same devices, which the reader must pass over
.subckt lsup_other A Y VDD VDDH VSS
XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.2u
.ends

** lsup_x1 in the schematic's form, with continuation lines and extraction's R and C
.subckt lsup_x1 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
XMPI A_B A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNI A_B A VSS VSS
+ sg13_lv_nmos w=0.74u
+ l=130n ng=1 m=1
XMP1 N1 N2 VDDH VDDH SG13_HV_PMOS w=0.3u l=0.6u ng=1 m=1
XMN1 N1 A VSS VSS sg13_hv_nmos w=6u l=0.45u ng=3 m=1
XMK1 N1 N2 VSS VSS sg13_hv_nmos w=0.3u l=1e-6 ng=1 m=1
XMP2 N2 N1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XMN2 VSS A_B N2 VSS sg13_hv_nmos w=6u l=0.45u ng=3 m=1
XMK2 N2 N1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMPO Y N1 VDDH sg13_hv_pmos w=2u l=0.5u ng=2 m=1
XMNO Y N1 VSS VSS sg13_hv_nmos w=1.76u l=0.6u ng=4 m=1
R0 Y Y_out 12.5
C0 N1 VSS 1.2f
.ends
