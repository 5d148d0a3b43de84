// written by python -m irtile.views.verilog
`timescale 1ns / 1ps
module fa_fb_1 (A, B, CI, S, CO, VPWR, VGND, VPB, VNB);
  input A, B, CI;
  output S, CO;
  inout VPWR, VGND, VPB, VNB;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);

  specify
    (A => S) = (0.530623, 0.664898);
    (B => S) = (0.44376, 0.487599);
    (CI => S) = (0.50983, 0.554005);
    (A => CO) = (0.297635, 0.304116);
    (B => CO) = (0.302638, 0.310139);
    (CI => CO) = (0.29069, 0.319411);
  endspecify
endmodule
