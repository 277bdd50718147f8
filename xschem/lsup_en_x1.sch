v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 -240 1460 -240 {}
N -240 -180 300 -180 {}
N -240 340 1460 340 {}
N 20 -180 20 -80 {}
N 20 -50 20 0 {}
N 20 0 20 50 {}
N 20 0 80 0 {}
N 20 80 20 340 {}
N -60 -80 -20 -80 {}
N -60 -80 -60 0 {}
N -60 0 -60 80 {}
N -60 80 -20 80 {}
N -240 0 -60 0 {}
N 300 -180 300 -80 {}
N 300 -50 300 0 {}
N 300 0 300 50 {}
N 300 0 360 0 {}
N 300 80 300 340 {}
N 220 -80 260 -80 {}
N 220 -80 220 0 {}
N 220 0 220 80 {}
N 220 80 260 80 {}
N 180 0 220 0 {}
N 580 -240 580 -80 {}
N 580 -50 580 0 {}
N 580 0 580 50 {}
N 580 0 640 0 {}
N 580 80 640 80 {}
N 580 110 580 150 {}
N 580 150 580 190 {}
N 580 150 640 150 {}
N 580 220 580 340 {}
N 500 -80 540 -80 {}
N 500 80 540 80 {}
N 500 220 540 220 {}
N 820 -240 820 -80 {}
N 820 -50 820 0 {}
N 820 0 820 50 {}
N 820 0 880 0 {}
N 820 80 880 80 {}
N 820 110 820 150 {}
N 820 150 820 190 {}
N 820 150 880 150 {}
N 820 220 820 340 {}
N 740 -80 780 -80 {}
N 740 80 780 80 {}
N 740 220 780 220 {}
N 1060 -240 1060 -80 {}
N 1060 -50 1060 0 {}
N 1060 0 1060 50 {}
N 1060 0 1120 0 {}
N 1060 80 1060 340 {}
N 980 -80 1020 -80 {}
N 980 80 1020 80 {}
N 1260 50 1260 0 {}
N 1260 0 1320 0 {}
N 1260 80 1260 340 {}
N 1180 80 1220 80 {}
N 1460 -240 1460 -80 {}
N 1460 -50 1460 0 {}
N 1460 0 1460 50 {}
N 1460 0 1540 0 {}
N 1460 80 1460 340 {}
N 1380 -80 1420 -80 {}
N 1380 -80 1380 0 {}
N 1380 0 1380 80 {}
N 1380 80 1420 80 {}
N 1340 0 1380 0 {}
N -240 120 -200 120 {}
C {devices/ipin.sym} -240 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -240 120 0 0 {name=p2 lab=EN}
C {devices/opin.sym} 1540 0 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -240 -180 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -240 -240 0 1 {name=p5 lab=VDDH}
C {devices/iopin.sym} -240 340 0 1 {name=p6 lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -80 0 0 {name=MPB
l=0.13u
w=2.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 80 0 0 {name=MNB
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 80 0 0 {name=MN1
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MN2
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 220 0 0 {name=MF1
l=0.6u
w=6u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 220 0 0 {name=MF2
l=0.6u
w=6u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -80 0 0 {name=MC
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -80 0 0 {name=MP1
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -80 0 0 {name=MP2
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 80 0 0 {name=MK1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 80 0 0 {name=MK2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -80 0 0 {name=MPO
l=0.5u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 80 0 0 {name=MNO
l=0.6u
w=1.76u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 0 2 0 {name=l1 sig_type=std_logic lab=A_B}
C {devices/lab_pin.sym} 360 0 2 0 {name=l2 sig_type=std_logic lab=A_BUF}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=A_B}
C {devices/lab_pin.sym} 640 0 2 0 {name=l4 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 640 80 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 150 2 0 {name=l6 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l7 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 500 80 0 0 {name=l8 sig_type=std_logic lab=A_BUF}
C {devices/lab_pin.sym} 500 220 0 0 {name=l9 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 880 0 2 0 {name=l10 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 880 80 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 150 2 0 {name=l12 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 740 -80 0 0 {name=l13 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 740 80 0 0 {name=l14 sig_type=std_logic lab=A_B}
C {devices/lab_pin.sym} 740 220 0 0 {name=l15 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l16 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l17 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 980 80 0 0 {name=l18 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l19 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l20 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l21 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -200 120 2 0 {name=l22 sig_type=std_logic lab=EN}
