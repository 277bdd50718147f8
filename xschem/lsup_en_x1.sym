v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 0 50 0 70 {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VDD dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=VDDH dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {A} -55 -26.25 0 0 0.2 0.2 {}
T {EN} -55 13.75 0 0 0.2 0.2 {}
T {Y} 55 -6.25 0 1 0.2 0.2 {}
T {VDD} -20 -47.5 0 0 0.2 0.2 {hcenter=true}
T {VDDH} 20 -47.5 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 35 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -7.5 0 0 0.25 0.25 {hcenter=true}
T {@name} 62.5 -67.5 0 0 0.2 0.2 {}
