* an adder whose third device has lost its model
.subckt fa_fb_1 A B CI S CO VPWR VGND VPB VNB
XN1 CON A mid VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XN2 mid B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XN3 CON B VGND w=0.47 l=0.15
.ends fa_fb_1
