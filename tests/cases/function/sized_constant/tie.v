// tie with a two-bit constant
module tie (HI, LO, VPWR, VGND, VPB, VNB);
  output HI, LO;
  inout VPWR, VGND, VPB, VNB;

  assign HI = 2'b01;
  assign LO = 1'b0;
endmodule
