// rowtest: clsense row cells between kit flip-flops

module rowtest (clk, reset_n, a, b, a_x_q, a_x_n_q, b_x_q, b_x_n_q, sae_q, y_q);
  input clk;
  input reset_n;
  input a;
  input b;
  output a_x_q;
  output a_x_n_q;
  output b_x_q;
  output b_x_n_q;
  output sae_q;
  output y_q;

  wire a_q;
  wire b_q;
  wire a_d;
  wire b_d;
  wire a_x;
  wire a_x_n;
  wire b_x;
  wire b_x_n;
  wire ref_high;
  wire ref_x;
  wire sae;
  wire a_x_held;
  wire a_x_n_held;
  wire b_x_held;
  wire b_x_n_held;
  wire sae_held;
  wire y;

  // launch
  sg13g2_dfrbpq_1 a_launch (.D(a), .CLK(clk), .RESET_B(reset_n), .Q(a_q));
  sg13g2_dfrbpq_1 b_launch (.D(b), .CLK(clk), .RESET_B(reset_n), .Q(b_q));

  // driver inputs
  // A driver's D may only move while clk is low, so the flip-flop's output passes a latch that is transparent while clk is low.
  sg13g2_dllrq_1 a_latch (.D(a_q), .GATE_N(clk), .RESET_B(reset_n), .Q(a_d));
  sg13g2_dllrq_1 b_latch (.D(b_q), .GATE_N(clk), .RESET_B(reset_n), .Q(b_d));

  // drivers
  cl_drv_1 a_drv (.D(a_d), .CLK(clk), .X(a_x), .X_N(a_x_n));
  cl_drv_2 b_drv (.D(b_d), .CLK(clk), .X(b_x), .X_N(b_x_n));

  // REF and SAE
  sg13g2_tiehi ref_tie (.L_HI(ref_high));
  cl_drv_1 ref_drv (.D(ref_high), .CLK(clk), .X(ref_x), .X_N());
  cl_satim_1 sae_timer (.REF(ref_x), .SAE(sae));

  // column
  // Y = a | !b, taken at SAE from the A rail and the B_N rail, and held through precharge
  cl_sa_or2_1 column (.A(a_x), .B_N(b_x_n), .CLK(clk), .REF(ref_x), .SAE(sae), .Y(y));

  // rail capture
  // The rails and SAE return to zero when clk falls, so they are held by latches that are transparent while clk is high.
  sg13g2_dlhrq_1 a_x_latch (.D(a_x), .GATE(clk), .RESET_B(reset_n), .Q(a_x_held));
  sg13g2_dlhrq_1 a_x_n_latch (.D(a_x_n), .GATE(clk), .RESET_B(reset_n), .Q(a_x_n_held));
  sg13g2_dlhrq_1 b_x_latch (.D(b_x), .GATE(clk), .RESET_B(reset_n), .Q(b_x_held));
  sg13g2_dlhrq_1 b_x_n_latch (.D(b_x_n), .GATE(clk), .RESET_B(reset_n), .Q(b_x_n_held));
  sg13g2_dlhrq_1 sae_latch (.D(sae), .GATE(clk), .RESET_B(reset_n), .Q(sae_held));

  // capture
  sg13g2_dfrbpq_1 a_x_capture (.D(a_x_held), .CLK(clk), .RESET_B(reset_n), .Q(a_x_q));
  sg13g2_dfrbpq_1 a_x_n_capture (.D(a_x_n_held), .CLK(clk), .RESET_B(reset_n), .Q(a_x_n_q));
  sg13g2_dfrbpq_1 b_x_capture (.D(b_x_held), .CLK(clk), .RESET_B(reset_n), .Q(b_x_q));
  sg13g2_dfrbpq_1 b_x_n_capture (.D(b_x_n_held), .CLK(clk), .RESET_B(reset_n), .Q(b_x_n_q));
  sg13g2_dfrbpq_1 sae_capture (.D(sae_held), .CLK(clk), .RESET_B(reset_n), .Q(sae_q));
  sg13g2_dfrbpq_1 y_capture (.D(y), .CLK(clk), .RESET_B(reset_n), .Q(y_q));
endmodule
