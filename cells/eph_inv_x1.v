// eph_inv_x1: inverter
`timescale 1ns / 1ps
`celldefine
module eph_inv_x1 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
