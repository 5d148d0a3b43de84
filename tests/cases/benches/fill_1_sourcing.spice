* fill_1 that drives 1.1 pA into VPWR
.subckt fill_1 VPWR VGND VPB VNB
I1 VGND VPWR 1.1p
C1 VPWR VGND 0.05f
.ends fill_1
