* fill_1 with a 1.1 pA path from VPWR to the substrate at 1.8 V
.subckt fill_1 VPWR VGND VPB VNB
R1 VPWR VNB 1.63636e12
C1 VPWR VGND 0.05f
.ends fill_1
