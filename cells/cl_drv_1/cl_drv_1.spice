* cl_drv_1: dual-rail literal driver, X = D & CLK, X_N = !D & CLK
.subckt cl_drv_1 D CLK X X_N VDD VSS
* clock inverter
XN_CLKINV clk_b CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP_CLKINV clk_b CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* X = NOR(d_b, clk_b)
XN_XDATA X d_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_XCLOCK X clk_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP_XDATA x_stack d_b VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP_XCLOCK X clk_b x_stack VDD sg13_lv_pmos w=0.84u l=0.13u
* X_N = NOR(D, clk_b)
XN_NCLOCK X_N clk_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_NDATA X_N D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP_NCLOCK X_N clk_b xn_stack VDD sg13_lv_pmos w=0.84u l=0.13u
XP_NDATA xn_stack D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* data inverter
XN_DINV d_b D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP_DINV d_b D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends cl_drv_1
