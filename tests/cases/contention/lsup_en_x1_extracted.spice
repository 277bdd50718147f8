* lsup_en_x1, extracted by Magic
.subckt lsup_en_x1 A EN Y VDD VDDH VSS
X0 f2 EN VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.6u pre_layout=0
X1 VSS n1 n2 VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X2 f2 a_b n2 VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X3 f1 EN VSS VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.6u pre_layout=0
X4 a_b A VDD VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X5 VSS n1 Y VSS sg13_hv_nmos ad=0.1496p pd=1.56u as=83.6f ps=0.82u w=0.44u l=0.6u pre_layout=0
X6 f1 a_buf n1 VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X7 Y n1 VDDH VDDH sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X8 VSS a_b a_buf VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X9 VSS n1 Y VSS sg13_hv_nmos ad=0.1496p pd=1.56u as=83.6f ps=0.82u w=0.44u l=0.6u pre_layout=0
X10 f2 a_b n2 VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X11 a_buf a_b VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X12 f1 a_buf n1 VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X13 VDD a_b a_buf VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X14 Y n1 VSS VSS sg13_hv_nmos ad=83.6f pd=0.82u as=0.1496p ps=1.56u w=0.44u l=0.6u pre_layout=0
X15 n2 a_b f2 VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X16 VSS EN f2 VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.6u pre_layout=0
X17 n1 a_buf f1 VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X18 Y n1 VDDH VDDH sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X19 a_b A VSS VSS sg13_lv_nmos ad=0.187p pd=1.78u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X20 VSS EN f1 VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.6u pre_layout=0
X21 n1 EN VDDH VDDH sg13_hv_pmos ad=0.1655p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X22 VSS EN f2 VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.6u pre_layout=0
X23 Y n1 VSS VSS sg13_hv_nmos ad=83.6f pd=0.82u as=0.1496p ps=1.56u w=0.44u l=0.6u pre_layout=0
X24 a_buf a_b VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X25 VSS EN f1 VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.6u pre_layout=0
X26 n2 a_b f2 VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X27 VDDH n2 n1 VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.1655p ps=1.38u w=0.3u l=0.6u pre_layout=0
X28 VDDH n1 n2 VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.6u pre_layout=0
X29 n1 a_buf f1 VSS sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X30 VSS n2 n1 VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
Cw0 A VDD 1.2333e-16
Cw1 A VDDH 5.18e-18
Cw2 A VSS 2.0166e-16
Cw3 A a_b 7.577e-17
Cw4 A a_buf 1.193e-17
Cw5 A f1 1.24e-18
Cw6 EN VDD 9.7369e-16
Cw7 EN VDDH 4.4925e-16
Cw8 EN VSS 2.30343e-15
Cw9 EN a_b 4.715e-17
Cw10 EN a_buf 3.403e-17
Cw11 EN f1 2.1698e-16
Cw12 EN f2 2.1688e-16
Cw13 EN n1 2.5971e-16
Cw14 EN n2 6.298e-17
Cw15 VDD VDDH 6.6048e-16
Cw16 VDD VSS 7.5309e-16
Cw17 VDD Y 2.3727e-16
Cw18 VDD a_b 5.4244e-16
Cw19 VDD a_buf 5.0064e-16
Cw20 VDD f1 5.082e-17
Cw21 VDD f2 6.493e-17
Cw22 VDD n1 1.8335e-16
Cw23 VDD n2 8.48e-17
Cw24 VDDH VSS 8.5883e-16
Cw25 VDDH Y 2.6398e-16
Cw26 VDDH a_b 1.251e-16
Cw27 VDDH a_buf 1.2244e-16
Cw28 VDDH f1 3.809e-17
Cw29 VDDH f2 3.837e-17
Cw30 VDDH n1 1.06789e-15
Cw31 VDDH n2 6.0844e-16
Cw32 VSS Y 4.0449e-16
Cw33 VSS a_b 1.30111e-15
Cw34 VSS a_buf 1.17503e-15
Cw35 VSS f1 4.3388e-16
Cw36 VSS f2 4.418e-16
Cw37 VSS n1 1.94772e-15
Cw38 VSS n2 1.03362e-15
Cw39 Y n1 2.0504e-16
Cw40 Y n2 2.104e-16
Cw41 a_b a_buf 4.6088e-16
Cw42 a_b f1 4.75e-17
Cw43 a_b f2 2.5753e-16
Cw44 a_b n1 9.66e-18
Cw45 a_b n2 1.7478e-16
Cw46 a_buf f1 2.804e-16
Cw47 a_buf f2 1.909e-17
Cw48 a_buf n1 1.908e-16
Cw49 f1 f2 5.378e-17
Cw50 f1 n1 1.18879e-15
Cw51 f1 n2 2e-18
Cw52 f2 n1 8.11e-18
Cw53 f2 n2 1.175e-15
Cw54 n1 n2 8.2705e-16
.ends lsup_en_x1
