* test netlist whose subcircuit lacks the 3.3 V port
.subckt own_180 A Y VDD VSS
.ends
