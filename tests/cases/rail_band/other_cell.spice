.subckt lsmid_x1 A Y VDD VDDH VSS
.ends
