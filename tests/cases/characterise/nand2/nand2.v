module nand2 (A, B, Y, VPWR, VGND, VPB, VNB);
  input A, B;
  output Y;
  inout VPWR, VGND, VPB, VNB;

  assign Y = !(A & B);
endmodule
