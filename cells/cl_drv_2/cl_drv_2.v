// cl_drv_2: both rails low while CLK is low
module cl_drv_2 (D, CLK, X, X_N);
  input D, CLK;
  output X, X_N;

  assign X = D & CLK;
  assign X_N = ~D & CLK;
endmodule
