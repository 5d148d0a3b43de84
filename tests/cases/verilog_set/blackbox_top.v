module blackbox_top (
  input [7:0] a, b,
  input ci,
  output [7:0] fb_s, cfa_s, ci0_s,
  output fb_co, cfa_co, ci0_co, inv_y
);
  supply1 vpwr;
  supply0 vgnd;

  rca8_fb fb (.A(a), .B(b), .CI(ci), .S(fb_s), .CO(fb_co), .VPWR(vpwr), .VGND(vgnd));
  rca8_cfa cfa (.A(a), .B(b), .CI(ci), .S(cfa_s), .CO(cfa_co), .VPWR(vpwr), .VGND(vgnd));
  rca8_fb_ci0 ci0 (.A(a), .B(b), .S(ci0_s), .CO(ci0_co), .VPWR(vpwr), .VGND(vgnd));
  inv_2 inverter (.A(ci), .Y(inv_y), .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
endmodule
