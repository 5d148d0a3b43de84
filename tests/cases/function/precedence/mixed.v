// operators whose Verilog precedence differs from Liberty's
module mixed (A, B, C, X, Y, Z, VPWR, VGND, VPB, VNB);
  input A, B, C;
  output X, Y, Z;
  inout VPWR, VGND, VPB, VNB;

  assign X = A & B ^ C;
  assign Y = A | B & C;
  /* logical operators bind
     below the bitwise ones */
  assign Z = ~A && B ^ C || !(A | C);
endmodule
