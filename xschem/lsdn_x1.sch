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
N 20 -240 20 -80 {}
N 260 80 260 220 {}
N 180 80 220 80 {}
N 260 0 260 50 {}
N 260 0 300 0 {}
N 460 80 460 220 {}
N 380 80 420 80 {}
N 460 0 460 50 {}
N 460 0 500 0 {}
N 260 -50 260 0 {}
N 200 -80 220 -80 {}
N 260 -180 260 -80 {}
N 460 -50 460 0 {}
N 500 -80 520 -80 {}
N 460 -180 460 -80 {}
N 780 80 780 220 {}
N 700 -80 740 -80 {}
N 700 -80 700 0 {}
N 700 0 700 80 {}
N 700 80 740 80 {}
N 660 0 700 0 {}
N 780 -50 780 0 {}
N 780 0 780 50 {}
N 780 0 860 0 {}
N 780 -180 780 -80 {}
N -240 -240 20 -240 {}
N -240 -180 260 -180 {}
N 260 -180 460 -180 {}
N 460 -180 780 -180 {}
N -240 220 20 220 {}
N 20 220 260 220 {}
N 260 220 460 220 {}
N 460 220 780 220 {}
C {devices/ipin.sym} -240 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 860 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -240 -180 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -240 -240 0 1 {name=p4 lab=VDDH}
C {devices/iopin.sym} -240 220 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MPI
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MNI
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 0 2 0 {name=l1 sig_type=std_logic lab=A_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 80 0 0 {name=MN1
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 80 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 300 0 2 0 {name=l3 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 80 0 0 {name=MN2
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 80 0 0 {name=l4 sig_type=std_logic lab=A_B}
C {devices/lab_pin.sym} 500 0 2 0 {name=l5 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -80 0 0 {name=MP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l6 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -80 0 1 {name=MP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -80 2 0 {name=l7 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -80 0 0 {name=MPO
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 80 0 0 {name=MNO
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 0 0 0 {name=l8 sig_type=std_logic lab=N1}
