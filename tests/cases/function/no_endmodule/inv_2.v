// inv_2 cut short before endmodule
module inv_2 (A, Y, VPWR, VGND, VPB, VNB);
  input A;
  output Y;
  inout VPWR, VGND, VPB, VNB;

  assign Y = !A;
