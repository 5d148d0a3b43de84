* decap_6 with 10 fF between the rails and no DC path
.subckt decap_6 VPWR VGND VPB VNB
C1 VPWR VGND 10f
.ends decap_6
