.subckt vdd_outside A Y VDD VDDH VSS
.ends
