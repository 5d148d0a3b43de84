* fa_fb_1 with a resistor, which a transistor count cannot place
.subckt fa_fb_1 A B CI S CO VPWR VGND VPB VNB
X0 CON A cn1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.64 l=0.15
X1 cn1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.64 l=0.15
X2 CON B cn2 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.64 l=0.15
X3 cn2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.64 l=0.15
X4 cn1 CI cn2 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.84 l=0.15
X5 CON A cp1 VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1.12 l=0.15
X6 cp1 B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1.12 l=0.15
X7 CON B cp2 VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1.12 l=0.15
X8 cp2 A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1.12 l=0.15
X9 cp1 CI cp2 VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1.4 l=0.15
X10 SN A sn1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.64 l=0.15
X11 sn1 CON VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.64 l=0.15
X12 SN CON sn2 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.64 l=0.15
X13 sn2 CI VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.64 l=0.15
X14 sn1 B sn2 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.64 l=0.15
X15 SN A sp1 VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1.12 l=0.15
X16 sp1 CON VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1.12 l=0.15
X17 SN CON sp2 VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1.12 l=0.15
X18 sp2 CI VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1.12 l=0.15
X19 sp1 B sp2 VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1.12 l=0.15
X20 CO CON VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.64 l=0.15
X21 CO CON VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1.12 l=0.15
X22 S SN VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2
+ w=0.64 l=0.15
X23 S SN VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=1.12 l=0.15 $ output inverter
Cw0 A VGND 5.5e-17
Cw1 CON VNB 2.6e-16
Cw2 CI CON 9.1e-17
Cw3 SN VPWR 6.3e-17
Rfloat0 VNB 0 1e15
.ends fa_fb_1
