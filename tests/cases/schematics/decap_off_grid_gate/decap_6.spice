* decap_6 with a pfet gate 2 nm off the 5 nm grid
.subckt decap_6 VPWR VGND VPB VNB
XN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.675 l=2.08
XP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=2.082
.ends decap_6
