// written by python -m irtile.views.verilog
`timescale 1ns / 1ps
module inv_2 (A, Y, VPWR, VGND, VPB, VNB);
  input A;
  output Y;
  inout VPWR, VGND, VPB, VNB;

  assign Y = !A;

  specify
    (A => Y) = (0.088052, 0.049694);
  endspecify
endmodule
