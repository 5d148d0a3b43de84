// written by python -m irtile.views.verilog
`timescale 1ns / 1ps
module tap (VPWR, VGND);
  inout VPWR, VGND;
endmodule
