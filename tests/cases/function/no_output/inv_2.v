// inv_2 with its input and no output
module inv_2 (A, VPWR, VGND, VPB, VNB);
  input A;
  inout VPWR, VGND, VPB, VNB;
endmodule
