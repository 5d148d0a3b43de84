* decap_6 with 31.4 fF between the rails and a 2.53 Mohm path beside it, which conducts twice its susceptance at 1 MHz
.subckt decap_6 VPWR VGND VPB VNB
C1 VPWR VGND 31.4f
R1 VPWR VGND 2.53431e+06
.ends decap_6
