.subckt lsup_x1 A Y VDD VDDH VSS
X0 n1 A VSS VSS sg13_hv_nmos w=2u l=0.45u
X1 a_b A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 net7 a_b VSS VSS sg13_hv_nmos w=2u l=0.45u
X3 Y n1 VDDH VDDH sg13_hv_pmos w=1u l=0.5u
X4 net7 n1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.7u
X5 n1 net7 VDDH VDDH sg13_hv_pmos w=0.3u l=0.7u
Cw0 n1 net7 1.36825e-15
.ends lsup_x1
