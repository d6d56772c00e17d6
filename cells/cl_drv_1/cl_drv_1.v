// cl_drv_1: both rails low while CLK is low
module cl_drv_1 (D, CLK, X, X_N);
  input D, CLK;
  output X, X_N;

  assign X = D & CLK;
  assign X_N = ~D & CLK;
endmodule
