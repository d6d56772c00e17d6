// cl_sa_or2_1: Y takes A | B_N at the rising edge of SAE and holds it until the next
`timescale 1ns / 1ps
module cl_sa_or2_1 (A, B_N, CLK, REF, SAE, Y);
  input A, B_N, CLK, REF, SAE;
  output reg Y;

  always @(posedge SAE)
    Y <= A | B_N;
endmodule
