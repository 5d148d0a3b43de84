* two cells in one library file, the second with ports named apart from its model's pins
.subckt other_cell A Y VPWR VGND VPB VNB
.ends
.subckt kit_adder A B CIN VGND VNB VPB VPWR COUT SUM
.ends
