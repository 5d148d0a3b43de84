* decap_6 with an nfet gate 5 nm under the logic length
.subckt decap_6 VPWR VGND VPB VNB
XN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.675 l=0.145
XP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=2.08
.ends decap_6
