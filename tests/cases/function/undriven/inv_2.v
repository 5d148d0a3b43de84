// inv_2 whose output has no assign
module inv_2 (A, Y, VPWR, VGND, VPB, VNB);
  input A;
  output Y;
  inout VPWR, VGND, VPB, VNB;
endmodule
