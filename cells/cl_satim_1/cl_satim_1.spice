* cl_satim_1: SAE = REF delayed by a replica bit-line with dummy legs
.subckt cl_satim_1 REF SAE VDD VSS
* replica bit-line, precharged while REF is low
XP_PRE rbl REF VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* discharge leg on REF
XN_LEG rbl REF VSS VSS sg13_lv_nmos w=0.60u l=0.13u
* dummy legs
XN_DUMMY1 rbl VSS VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XN_DUMMY2 rbl VSS VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XN_DUMMY3 rbl VSS VSS VSS sg13_lv_nmos w=0.60u l=0.13u
* detector and SAE buffer, two fingers
XN_SAE1 SAE rbl VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_SAE2 SAE rbl VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP_SAE1 SAE rbl VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP_SAE2 SAE rbl VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends cl_satim_1
