* cl_satim_1's devices under another subcircuit name
.subckt test_satim REF SAE VDD VSS
XP_PRE rbl REF VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN_LEG rbl REF VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XN_DUMMY1 rbl VSS VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XN_SAE1 SAE rbl VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_SAE2 SAE rbl VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP_SAE1 SAE rbl VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP_SAE2 SAE rbl VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends test_satim
