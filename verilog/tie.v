// written by python -m irtile.views.verilog
`timescale 1ns / 1ps
module tie (HI, LO, VPWR, VGND, VPB, VNB);
  output HI, LO;
  inout VPWR, VGND, VPB, VNB;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
