// Y = A & !B, with B first in the port list
module and_not (B, A, Y, VPWR, VGND, VPB, VNB);
  input A;
  input B;
  output Y;
  inout VPWR, VGND, VPB, VNB;

  assign Y = A & ~B;
endmodule
