* Stand-ins whose Y follows A from a VDD of threshold up and stays low below it
.subckt lsup_x1 a y vdd vddh vss
BY y vss v = v(vdd) >= {threshold} && v(a) > v(vdd) / 2 ? v(vddh) : 0
R1 n1 vss 1meg
R2 n2 vss 1meg
.ends lsup_x1

.subckt lsup_en_x1 a en y vdd vddh vss
BY y vss v = v(vdd) >= {threshold} && v(a) > v(vdd) / 2 && v(en) > v(vddh) / 2 ? v(vddh) : 0
R1 n1 vss 1meg
R2 n2 vss 1meg
.ends lsup_en_x1
