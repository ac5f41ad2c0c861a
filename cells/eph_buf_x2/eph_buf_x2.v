// eph_buf_x2: buffer, twice the output drive of eph_inv_x1
`timescale 1ns / 1ps
`celldefine
module eph_buf_x2 (A, X);
  input A;
  output X;

  buf (X, A);

  // Written by char/specify.py from eph_tt_1p20V_25C.lib at 0.15 ns input slew and 0.012 pF
  specify
    (A => X) = (0.1204, 0.1248);
  endspecify
endmodule
`endcelldefine
