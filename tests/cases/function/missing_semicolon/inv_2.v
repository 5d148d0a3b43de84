// inv_2 whose assign has no semicolon
module inv_2 (A, Y, VPWR, VGND, VPB, VNB);
  input A;
  output Y;
  inout VPWR, VGND, VPB, VNB;

  assign Y = !A
endmodule
