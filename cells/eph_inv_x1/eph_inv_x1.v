// eph_inv_x1: inverter
`timescale 1ns / 1ps
`celldefine
module eph_inv_x1 (A, Y);
  input A;
  output Y;

  not (Y, A);

  // Written by char/specify.py from eph_tt_1p20V_25C.lib at 0.15 ns input slew and 0.012 pF
  specify
    (A => Y) = (0.1076, 0.1009);
  endspecify
endmodule
`endcelldefine
