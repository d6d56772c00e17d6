* a column with the pins of cl_sa_or2_1 and its inner nets, for the hand calculation's netlist reader
.subckt cl_sa_or2_1 A B_N CLK REF SAE Y VDD VSS
* precharge
XP_PREBL BL CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XP_PREBLN BL_N CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* legs
XN_LEGA BL A VG VSS sg13_lv_nmos w=0.60u l=0.13u
XN_LEGB BL B_N VG VSS sg13_lv_nmos w=0.60u l=0.13u
XN_REF BL_N REF VG VSS sg13_lv_nmos w=0.30u l=0.13u
XN_VG VG CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_OUT Y SAE VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ends cl_sa_or2_1
