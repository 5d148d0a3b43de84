// written by python -m irtile.tiler
(* blackbox *)
module rca8_cfa (A, B, CI, S, CO, VPWR, VGND);
  input [7:0] A;
  input [7:0] B;
  input CI;
  output [7:0] S;
  output CO;
  inout VPWR;
  inout VGND;
endmodule
