.subckt sg13g2_LevelUp vdd iovdd
+ vss i o
X0 iovdd lvld_n lvld iovdd sg13_hv_pmos w=0.3u l=0.45u
X1 lvld_n lvld iovdd iovdd sg13_hv_pmos w=0.3u l=0.45u
X2 lvld_n i vss vss sg13_hv_nmos w=1.9u l=0.45u
X6 o lvld_n iovdd iovdd sg13_hv_pmos w=3.9u l=0.45u
X7 o lvld_n vss vss sg13_hv_nmos w=1.9u l=0.45u
.ends sg13g2_LevelUp
