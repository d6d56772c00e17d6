* test cell for empty columns, a lone gate and a VSS tie: Y = !A, pulled down by B, with two dummy legs on Y
.subckt test_legs A B Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 Y B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_DUMMY1 Y VSS VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_DUMMY2 Y VSS VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends test_legs
