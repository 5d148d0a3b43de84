// written by python -m irtile.views.verilog
`timescale 1ns / 1ps
module fill_1 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
