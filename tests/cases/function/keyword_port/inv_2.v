// inv_2 whose input is a Verilog keyword, which only Icarus refuses
module inv_2 (reg, Y, VPWR, VGND, VPB, VNB);
  input reg;
  output Y;
  inout VPWR, VGND, VPB, VNB;

  assign Y = !reg;
endmodule
