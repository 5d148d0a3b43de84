// written by python -m irtile.tiler
module rca8_fb (A, B, CI, S, CO, VPWR, VGND);
  input [7:0] A;
  input [7:0] B;
  input CI;
  output [7:0] S;
  output CO;
  inout VPWR;
  inout VGND;

  wire [7:1] carry;

  tap tap0 (.VPWR(VPWR), .VGND(VGND));
  fa_fb_1 slice0 (.A(A[0]), .B(B[0]), .CI(CI), .S(S[0]), .CO(carry[1]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  fa_fb_1 slice1 (.A(A[1]), .B(B[1]), .CI(carry[1]), .S(S[1]), .CO(carry[2]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  fa_fb_1 slice2 (.A(A[2]), .B(B[2]), .CI(carry[2]), .S(S[2]), .CO(carry[3]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  tap tap1 (.VPWR(VPWR), .VGND(VGND));
  fa_fb_1 slice3 (.A(A[3]), .B(B[3]), .CI(carry[3]), .S(S[3]), .CO(carry[4]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  fa_fb_1 slice4 (.A(A[4]), .B(B[4]), .CI(carry[4]), .S(S[4]), .CO(carry[5]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  fa_fb_1 slice5 (.A(A[5]), .B(B[5]), .CI(carry[5]), .S(S[5]), .CO(carry[6]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  tap tap2 (.VPWR(VPWR), .VGND(VGND));
  fa_fb_1 slice6 (.A(A[6]), .B(B[6]), .CI(carry[6]), .S(S[6]), .CO(carry[7]), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  fa_fb_1 slice7 (.A(A[7]), .B(B[7]), .CI(carry[7]), .S(S[7]), .CO(CO), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  tap tap3 (.VPWR(VPWR), .VGND(VGND));
endmodule
