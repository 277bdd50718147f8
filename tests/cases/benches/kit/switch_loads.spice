* Ideal loads for a VDD of 1.2 V. Y follows A through two switches, so only
* the comparison's 45 fF load takes charge from VDDH.
.model switch_on_high sw vt=0.6 vh=0.05 ron=1k roff=1e15
.model switch_on_low sw vt=-0.6 vh=0.05 ron=1k roff=1e15

.subckt switch_load a y vdd vddh vss
S1 vddh y a vss switch_on_high
S2 y vss vss a switch_on_low
.ends switch_load

* With Y high, 1 MOhm draws 10.9 uW, so 0.109 pJ over the 10 ns that Y is high.
.subckt leaky_load a y vdd vddh vss
S1 vddh y a vss switch_on_high
S2 y vss vss a switch_on_low
R1 y vss 1meg
.ends leaky_load

* A 100 fF node switched from VDD takes 0.144 pJ per cycle from VDD.
.subckt core_load a y vdd vddh vss
S1 vddh y a vss switch_on_high
S2 y vss vss a switch_on_low
S3 vdd core a vss switch_on_high
S4 core vss vss a switch_on_low
C1 core vss 100f
.ends core_load

* Latch nodes with known extremes. N1 dips to 0.25 V below VSS after A
* rises, so a load PMOS on it would see VDDH plus 0.25 V. N2 overshoots VDDH
* by 0.15 V after A falls, less than that.
.subckt latched_load a y vdd vddh vss
S1 vddh y a vss switch_on_high
S2 y vss vss a switch_on_low
V1 n1 vss pwl(0 {vddh} 2.1n {vddh} 2.2n -0.25 2.4n 0)
V2 n2 vss pwl(0 0 12.1n 0 12.2n {vddh + 0.15} 12.4n {vddh})
.ends latched_load

* A level-down load, whose Y swings on VDD and so takes C VDD^2 per cycle
* from VDD alone.
.subckt down_load a y vdd vddh vss
S1 vdd y a vss switch_on_high
S2 y vss vss a switch_on_low
.ends down_load
