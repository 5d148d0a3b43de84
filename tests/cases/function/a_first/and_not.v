// Y = A & !B, with A first in the port list
module and_not (A, B, Y, VPWR, VGND, VPB, VNB);
  input A;
  input B;
  output Y;
  inout VPWR, VGND, VPB, VNB;

  assign Y = A & ~B;
endmodule
