* decap_6 with 33.3 fF between the rails, above its least capacitance and under the kit's density in its area
.subckt decap_6 VPWR VGND VPB VNB
C1 VPWR VGND 33.3f
.ends decap_6
