* inv_2 with the first pfet 0.18 um long
.subckt inv_2 A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.18
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends inv_2
