* cl_drv_2: dual-rail literal driver, X = D & CLK, X_N = !D & CLK, double output drive
.subckt cl_drv_2 D CLK X X_N VDD VSS
* clock inverter
XN_CLKINV clk_b CLK VSS VSS sg13_lv_nmos w=0.96u l=0.13u
XP_CLKINV clk_b CLK VDD VDD sg13_lv_pmos w=1.24u l=0.13u
* X = NOR(d_b, clk_b), two fingers
XN_XDATA1 X d_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_XDATA2 X d_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_XCLOCK1 X clk_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_XCLOCK2 X clk_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP_XDATA1 x_stack1 d_b VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP_XCLOCK1 X clk_b x_stack1 VDD sg13_lv_pmos w=0.84u l=0.13u
XP_XDATA2 x_stack2 d_b VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP_XCLOCK2 X clk_b x_stack2 VDD sg13_lv_pmos w=0.84u l=0.13u
* X_N = NOR(D, clk_b), two fingers
XN_NCLOCK1 X_N clk_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_NCLOCK2 X_N clk_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_NDATA1 X_N D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN_NDATA2 X_N D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP_NCLOCK1 X_N clk_b xn_stack1 VDD sg13_lv_pmos w=0.84u l=0.13u
XP_NDATA1 xn_stack1 D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP_NCLOCK2 X_N clk_b xn_stack2 VDD sg13_lv_pmos w=0.84u l=0.13u
XP_NDATA2 xn_stack2 D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* data inverter
XN_DINV d_b D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP_DINV d_b D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends cl_drv_2
