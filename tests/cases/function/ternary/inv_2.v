// inv_2 written with a conditional operator
module inv_2 (A, Y, VPWR, VGND, VPB, VNB);
  input A;
  output Y;
  inout VPWR, VGND, VPB, VNB;

  assign Y = A ? 1'b0 : 1'b1;
endmodule
