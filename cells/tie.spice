* tie: each output holds the other device's gate, so no gate sits on a rail
.subckt tie HI LO VPWR VGND VPB VNB
XN LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
.ends tie
