* test netlist of another cell
.subckt other_cell A Y VDD VDDH VSS
.ends
