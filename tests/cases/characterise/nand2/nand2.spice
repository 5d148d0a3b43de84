* nand2: a two-input gate for the characteriser's tests, not a library cell
.subckt nand2 A B Y VPWR VGND VPB VNB
XN0 Y A mid VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XN1 mid B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends nand2
