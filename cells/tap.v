module tap (VPWR, VGND);
  inout VPWR, VGND;
endmodule
