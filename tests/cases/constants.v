// Constant outputs beside an inverter, for tie cells from our Liberty
module constants (a, one, zero, y);
  input a;
  output one, zero, y;

  assign one = 1'b1;
  assign zero = 1'b0;
  not (y, a);
endmodule
