// written by python -m irtile.views.verilog
`timescale 1ns / 1ps
module fa_cfa_1 (A, B, CI, S, CO, VPWR, VGND, VPB, VNB);
  input A, B, CI;
  output S, CO;
  inout VPWR, VGND, VPB, VNB;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);

  specify
    (A => S) = (0.331828, 0.437967);
    (B => S) = (0.341672, 0.425691);
    (CI => S) = (0.320329, 0.410619);
    (A => CO) = (0.238958, 0.216775);
    (B => CO) = (0.22459, 0.222198);
    (CI => CO) = (0.226731, 0.202025);
  endspecify
endmodule
