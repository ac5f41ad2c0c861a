// One instance of each row cell but the fillers, as a block user wires them
module block_cells (a, y, z, z2, x, w, one, zero);
  input a;
  output y, z, z2, x, w, one, zero;
  wire a_n, vbn, outp, outn;

  eph_inv_x1 u_inv (.A(a), .Y(a_n));
  eph_inv_x4 u_inv4 (.A(a_n), .Y(w));
  eph_buf_x2 u_buf (.A(a), .X(x));
  eph_tie u_tie (.HI(one), .LO(zero));
  eph_cmlbias u_bias (.VBN(vbn));
  eph_c2m_x1 u_c2m (.A(a_n), .OUTP(outp), .OUTN(outn), .VBN(vbn));
  eph_m2c_x1 u_m2c (.INP(outp), .INN(outn), .Z(z), .VBN(vbn));
  eph_m2c_x2 u_m2c2 (.INP(outp), .INN(outn), .Z(z2), .VBN(vbn));
  eph_tap u_tap ();

  assign y = a_n;
endmodule
