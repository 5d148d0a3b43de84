// inv_2 with a two-bit input
module inv_2 (A, Y, VPWR, VGND, VPB, VNB);
  input [1:0] A;
  output Y;
  inout VPWR, VGND, VPB, VNB;

  assign Y = !A;
endmodule
