* decap_6 with its nfet split in two
.subckt decap_6 VPWR VGND VPB VNB
XN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.675 l=1.04
XN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.675 l=1.04
XP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=2.08
.ends decap_6
