// eph_tie: constant outputs, HI at 1 and LO at 0
`timescale 1ns / 1ps
`celldefine
module eph_tie (HI, LO);
  output HI;
  output LO;

  buf (HI, 1'b1);
  buf (LO, 1'b0);
endmodule
`endcelldefine
