// eph_m2c_x2: CML pair to CMOS with four times the output drive, Z follows INP while INP and INN are complements
`timescale 1ns / 1ps
`celldefine
module eph_m2c_x2 (INP, INN, Z, VBN);
  input INP;
  input INN;
  output Z;
  input VBN;

  buf (Z, INP);

  // Written by char/specify.py from eph_tt_1p20V_25C.lib at 0.15 ns input slew and 0.012 pF
  specify
    (INP => Z) = (0.2277, 0.2351);
    (INN => Z) = (0.2277, 0.2351);
  endspecify
endmodule
`endcelldefine
