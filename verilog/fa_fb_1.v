// written by python -m irtile.views.verilog
`timescale 1ns / 1ps
module fa_fb_1 (A, B, CI, S, CO, VPWR, VGND, VPB, VNB);
  input A, B, CI;
  output S, CO;
  inout VPWR, VGND, VPB, VNB;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);

  specify
    (A => S) = (0.538872, 0.676642);
    (B => S) = (0.449142, 0.501037);
    (CI => S) = (0.51637, 0.560922);
    (A => CO) = (0.299582, 0.306852);
    (B => CO) = (0.304967, 0.312722);
    (CI => CO) = (0.292977, 0.321947);
  endspecify
endmodule
