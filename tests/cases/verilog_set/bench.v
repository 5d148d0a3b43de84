`timescale 1ns / 1ps
module bench;
  supply1 vpwr;
  supply0 vgnd;

  reg [7:0] a, b;
  reg ci;
  reg [16:0] vectors [0:15];
  integer count, index;

  wire [7:0] fb_s, cfa_s, ci0_s;
  wire fb_co, cfa_co, ci0_co;
  wire fa_fb_s, fa_fb_co, fa_cfa_s, fa_cfa_co;
  wire inv_y, tie_hi, tie_lo;

  rca8_fb fb (.A(a), .B(b), .CI(ci), .S(fb_s), .CO(fb_co), .VPWR(vpwr), .VGND(vgnd));
  rca8_cfa cfa (.A(a), .B(b), .CI(ci), .S(cfa_s), .CO(cfa_co), .VPWR(vpwr), .VGND(vgnd));
  rca8_fb_ci0 ci0 (.A(a), .B(b), .S(ci0_s), .CO(ci0_co), .VPWR(vpwr), .VGND(vgnd));

  fa_fb_1 fa_fb (.A(a[0]), .B(b[0]), .CI(ci), .S(fa_fb_s), .CO(fa_fb_co), .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
  fa_cfa_1 fa_cfa (.A(a[0]), .B(b[0]), .CI(ci), .S(fa_cfa_s), .CO(fa_cfa_co), .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
  inv_2 inverter (.A(a[0]), .Y(inv_y), .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
  tie tie_cell (.HI(tie_hi), .LO(tie_lo), .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
  tap tap_cell (.VPWR(vpwr), .VGND(vgnd));
  fill_1 fill (.VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
  decap_6 decap (.VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));

  initial begin
    // {a, b, ci}, first the carries that ripple through all eight bits
    vectors[0] = {8'hff, 8'h01, 1'b0};
    vectors[1] = {8'hff, 8'h01, 1'b1};
    vectors[2] = {8'h01, 8'hff, 1'b0};
    vectors[3] = {8'hff, 8'h00, 1'b1};
    vectors[4] = {8'h00, 8'hff, 1'b1};
    vectors[5] = {8'h55, 8'haa, 1'b1};
    vectors[6] = {8'h7f, 8'h81, 1'b0};
    vectors[7] = {8'hff, 8'hff, 1'b0};
    vectors[8] = {8'hff, 8'hff, 1'b1};
    vectors[9] = {8'h00, 8'h00, 1'b0};
    vectors[10] = {8'h00, 8'h00, 1'b1};
    vectors[11] = {8'h01, 8'h00, 1'b0};
    vectors[12] = {8'haa, 8'h55, 1'b0};
    vectors[13] = {8'h80, 8'h80, 1'b0};
    vectors[14] = {8'h3c, 8'hc3, 1'b1};
    vectors[15] = {8'h12, 8'h34, 1'b0};
    count = 16;

    for (index = 0; index < count; index = index + 1) begin
      {a, b, ci} = vectors[index];
      #10;
      $display("a=%0d b=%0d ci=%0d rca8_fb=%0d rca8_cfa=%0d rca8_fb_ci0=%0d fa_fb_1=%0d fa_cfa_1=%0d inv_2=%0d tie=%b%b",
               a, b, ci, {fb_co, fb_s}, {cfa_co, cfa_s}, {ci0_co, ci0_s}, {fa_fb_co, fa_fb_s}, {fa_cfa_co, fa_cfa_s},
               inv_y, tie_hi, tie_lo);
    end
    $display("done %0d", count);
    $finish;
  end
endmodule
