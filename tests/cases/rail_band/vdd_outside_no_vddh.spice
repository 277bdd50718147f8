.subckt vdd_outside A Y VDD VSS
.ends
