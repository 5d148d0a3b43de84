// the adder with its port list in another order than its declarations
module fa_fb_1 (CI, B, A, CO, S, VPWR, VGND, VPB, VNB);
  input A, B, CI;
  output S, CO;
  inout VPWR, VGND, VPB, VNB;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
