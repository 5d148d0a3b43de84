* decap_6 with 8.9 fF between the rails and a 10 Mohm path beside it, which conducts twice its susceptance at 1 MHz
.subckt decap_6 VPWR VGND VPB VNB
C1 VPWR VGND 8.9f
R1 VPWR VGND 1e7
.ends decap_6
