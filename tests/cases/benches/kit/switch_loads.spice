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
