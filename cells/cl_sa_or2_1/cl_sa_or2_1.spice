* cl_sa_or2_1: one PLA column, Y = A | !B sampled at SAE
.subckt cl_sa_or2_1 A B_N CLK REF SAE Y VDD VSS
* bit-line precharge and equaliser
XP_PREBL BL CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XP_EQ BL CLK BL_N VDD sg13_lv_pmos w=0.50u l=0.13u
XP_PREBLN BL_N CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* literal legs (type 1 on A, type 2 on B) and the reference leg at half width. The literal legs
* are twice as long, and their lower threshold turns them on first when a literal rises with REF.
XN_LEGA BL A VG VSS sg13_lv_nmos w=0.60u l=0.26u
XN_LEGB BL B_N VG VSS sg13_lv_nmos w=0.60u l=0.26u
XN_REF BL_N REF VG VSS sg13_lv_nmos w=0.30u l=0.13u
* VG controller on the inverted clock, and the MOS capacitor on VG
XN_CLKINV clk_b CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP_CLKINV clk_b CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XN_VG VG clk_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP_VGCAP VDD VG VDD VDD sg13_lv_pmos w=0.60u l=0.30u
* StrongARM amplifier with the keeper across its input pair's drains, its tail in two fingers
XN_TAILa tail SAE VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XN_TAILb tail SAE VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XN_IN1 x1 BL tail VSS sg13_lv_nmos w=0.96u l=0.28u
XN_IN2 x2 BL_N tail VSS sg13_lv_nmos w=0.96u l=0.28u
XN_KEEP x1 VDD x2 VSS sg13_lv_nmos w=0.20u l=1.33u
XN_LATCH1 out1 out2 x1 VSS sg13_lv_nmos w=0.95u l=0.30u
XN_LATCH2 out2 out1 x2 VSS sg13_lv_nmos w=0.95u l=0.30u
XP_LATCH1 out1 out2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XP_LATCH2 out2 out1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XP_RESET1 out1 SAE VDD VDD sg13_lv_pmos w=0.40u l=0.28u
XP_RESET2 out2 SAE VDD VDD sg13_lv_pmos w=0.40u l=0.28u
XP_RESET3 x1 SAE VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XP_RESET4 x2 SAE VDD VDD sg13_lv_pmos w=0.70u l=0.13u
* NAND output latch, set by out2 and reset by out1
XP_SET Y out2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XP_YHOLD Y y_n VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XN_SET y_stack out2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_YHOLD Y y_n y_stack VSS sg13_lv_nmos w=0.50u l=0.13u
XP_RESETL y_n out1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XP_NHOLD y_n Y VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XN_RESETL n_stack out1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_NHOLD y_n Y n_stack VSS sg13_lv_nmos w=0.50u l=0.13u
.ends cl_sa_or2_1
