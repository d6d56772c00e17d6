* test inverter for the schematic reader and the layout generator
.subckt test_inv A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=840n
+ l=130n
.ends test_inv
