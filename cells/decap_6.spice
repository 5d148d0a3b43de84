* decap_6: nfet gates on VPWR over VGND channels, pfet gates on VGND under VPWR channels
.subckt decap_6 VPWR VGND VPB VNB
XN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XN2 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XP2 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
.ends decap_6
