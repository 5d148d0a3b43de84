* decap_6 with a 1.1 pA path from the n-well to VGND at 1.8 V
.subckt decap_6 VPWR VGND VPB VNB
R1 VPB VGND 1.63636e12
C1 VPWR VGND 9.5f
.ends decap_6
