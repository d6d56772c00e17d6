// t_buf: a buffer model for the specify writer's tests
`timescale 1ns / 1ps
module t_buf (A, Y);
  input A;
  output Y;

  assign Y = A;
endmodule
