* decap_6 with an nfet 5 nm wider than the p gate's contact row leaves room for
.subckt decap_6 VPWR VGND VPB VNB
XN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.68 l=2.08
XP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=2.08
.ends decap_6
