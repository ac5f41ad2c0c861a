// eph_inv_x4: inverter, four times the drive of eph_inv_x1
`timescale 1ns / 1ps
`celldefine
module eph_inv_x4 (A, Y);
  input A;
  output Y;

  not (Y, A);

  // Written by char/specify.py from eph_tt_1p20V_25C.lib at 0.15 ns input slew and 0.012 pF
  specify
    (A => Y) = (0.0610, 0.0597);
  endspecify
endmodule
`endcelldefine
