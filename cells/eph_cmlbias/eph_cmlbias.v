// eph_cmlbias: bias voltage VBN for the CML tails, no logic
`timescale 1ns / 1ps
`celldefine
module eph_cmlbias (VBN);
  output VBN;

  // VBN is an analog bias. The model holds it high, so that CML models
  // that take it see their tails on.
  assign VBN = 1'b1;
endmodule
`endcelldefine
