// written by python -m irtile.views.verilog
`timescale 1ns / 1ps
module fa_cfa_1 (A, B, CI, S, CO, VPWR, VGND, VPB, VNB);
  input A, B, CI;
  output S, CO;
  inout VPWR, VGND, VPB, VNB;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);

  specify
    (A => S) = (0.333951, 0.439365);
    (B => S) = (0.344813, 0.42626);
    (CI => S) = (0.322343, 0.412475);
    (A => CO) = (0.240267, 0.218348);
    (B => CO) = (0.226446, 0.224661);
    (CI => CO) = (0.227837, 0.20348);
  endspecify
endmodule
