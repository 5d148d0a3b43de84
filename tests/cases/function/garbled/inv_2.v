// inv_2 with a misspelt keyword
module inv_2 (A, Y, VPWR, VGND, VPB, VNB);
  input A;
  output Y;
  inout VPWR, VGND, VPB, VNB;

  assgin Y = !A;
endmodule
