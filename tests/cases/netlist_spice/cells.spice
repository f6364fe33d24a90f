* cells for the netlist_spice test, port orders as in the kit library
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
MN0 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
