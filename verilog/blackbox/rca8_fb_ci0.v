// written by python -m irtile.tiler
(* blackbox *)
module rca8_fb_ci0 (A, B, S, CO, VPWR, VGND);
  input [7:0] A;
  input [7:0] B;
  output [7:0] S;
  output CO;
  inout VPWR;
  inout VGND;
endmodule
