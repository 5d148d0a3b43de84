// written by python -m irtile.views.verilog
`timescale 1ns / 1ps
module decap_6 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
