* decap_6 without its well ports
.subckt decap_6 VPWR VGND
C1 VPWR VGND 9.5f
.ends decap_6
