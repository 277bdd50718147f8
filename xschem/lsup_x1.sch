v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 80 20 220 {}
N -60 -80 -20 -80 {}
N -60 -80 -60 0 {}
N -60 0 -60 80 {}
N -60 80 -20 80 {}
N -240 0 -60 0 {}
N 20 -50 20 0 {}
N 20 0 20 50 {}
N 20 0 80 0 {}
N 20 -180 20 -80 {}
N 360 -80 380 -80 {}
N 360 80 380 80 {}
N 420 80 420 220 {}
N 200 80 220 80 {}
N 260 80 260 220 {}
N 420 -50 420 0 {}
N 420 0 420 50 {}
N 260 0 260 50 {}
N 260 0 420 0 {}
N 420 0 480 0 {}
N 420 -240 420 -80 {}
N 740 -80 760 -80 {}
N 740 80 760 80 {}
N 700 80 700 220 {}
N 900 80 920 80 {}
N 860 80 860 220 {}
N 700 -50 700 0 {}
N 700 0 700 50 {}
N 860 0 860 50 {}
N 700 0 860 0 {}
N 640 0 700 0 {}
N 700 -240 700 -80 {}
N 1060 80 1060 220 {}
N 1000 -80 1020 -80 {}
N 1000 -80 1000 0 {}
N 1000 0 1000 80 {}
N 1000 80 1020 80 {}
N 960 0 1000 0 {}
N 1060 -50 1060 0 {}
N 1060 0 1060 50 {}
N 1060 0 1140 0 {}
N 1060 -240 1060 -80 {}
N -240 -240 420 -240 {}
N 420 -240 700 -240 {}
N 700 -240 1060 -240 {}
N -240 -180 20 -180 {}
N -240 220 20 220 {}
N 20 220 260 220 {}
N 260 220 420 220 {}
N 420 220 700 220 {}
N 700 220 860 220 {}
N 860 220 1060 220 {}
N 1360 -180 1360 -80 {}
N 1360 80 1360 220 {}
N 1360 -50 1360 0 {}
N 1360 0 1360 50 {}
N 1360 0 1420 0 {}
N 1280 -80 1320 -80 {}
N 1280 -80 1280 0 {}
N 1280 0 1280 80 {}
N 1280 80 1320 80 {}
N 1240 0 1280 0 {}
C {devices/ipin.sym} -240 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 1140 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -240 -180 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -240 -240 0 1 {name=p4 lab=VDDH}
C {devices/iopin.sym} -240 220 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPI
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNI
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 0 2 0 {name=l1 sig_type=std_logic lab=A_B}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -80 0 0 {name=MP1
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -80 0 0 {name=l2 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=MN1
l=0.45u
w=6u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 80 0 0 {name=l3 sig_type=std_logic lab=A_BUF}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 80 0 0 {name=MK1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 80 0 0 {name=l4 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 480 0 2 0 {name=l5 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -80 0 1 {name=MP2
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -80 2 0 {name=l6 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 80 0 1 {name=MN2
l=0.45u
w=6u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 80 2 0 {name=l7 sig_type=std_logic lab=A_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 80 0 1 {name=MK2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 80 2 0 {name=l8 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 640 0 0 0 {name=l9 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -80 0 0 {name=MPO
l=0.5u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 80 0 0 {name=MNO
l=0.6u
w=1.76u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 0 0 0 {name=l10 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -80 0 0 {name=MPB
l=0.13u
w=2.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 80 0 0 {name=MNB
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l11 sig_type=std_logic lab=A_B}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l12 sig_type=std_logic lab=A_BUF}
C {devices/lab_pin.sym} 1360 -180 3 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 220 1 0 {name=l14 sig_type=std_logic lab=VSS}
