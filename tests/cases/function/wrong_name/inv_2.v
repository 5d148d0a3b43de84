// inv_2 whose module is named inv_1
module inv_1 (A, Y, VPWR, VGND, VPB, VNB);
  input A;
  output Y;
  inout VPWR, VGND, VPB, VNB;

  assign Y = !A;
endmodule
