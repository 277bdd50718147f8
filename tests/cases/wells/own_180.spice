* test netlist for the well-spacing measurement
.subckt own_180 A Y VDD VDDH VSS
.ends
