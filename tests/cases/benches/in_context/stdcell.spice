* Stand-in for the kit's standard-cell netlist. The bench reads only the
* buffers' ports, and ngspice is a stand-in too.
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n
.ends

.subckt sg13g2_buf_4 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XN1 X net1 VSS VSS sg13_lv_nmos w=2.96u l=130.00n
XP1 X net1 VDD VDD sg13_lv_pmos w=4.48u l=130.00n
XP0 net1 A VDD VDD sg13_lv_pmos w=1.68u l=130.00n
.ends
