// t_sa_or2: a flip-flop model on SAE for the specify writer's tests
`timescale 1ns / 1ps
module t_sa_or2 (A, B_N, SAE, Y);
  input A, B_N, SAE;
  output reg Y;

  always @(posedge SAE)
    Y <= A | B_N;
endmodule
