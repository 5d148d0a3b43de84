* inv_2: each transistor drawn as two fingers
.subckt inv_2 A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends inv_2
* a resistor with one node after the subcircuit, which ngspice ignores with a warning and goes on
r9 n4
