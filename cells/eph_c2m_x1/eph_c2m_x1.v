// eph_c2m_x1: CMOS input A to CML pair, OUTP follows A and OUTN is its complement
`timescale 1ns / 1ps
`celldefine
module eph_c2m_x1 (A, OUTP, OUTN, VBN);
  input A;
  output OUTP;
  output OUTN;
  input VBN;

  buf (OUTP, A);
  not (OUTN, A);

  // Written by char/specify.py from eph_tt_1p20V_25C.lib at 0.15 ns input slew and 0.012 pF
  specify
    (A => OUTP) = (0.1771, 0.1710);
    (A => OUTN) = (0.1672, 0.1731);
  endspecify
endmodule
`endcelldefine
