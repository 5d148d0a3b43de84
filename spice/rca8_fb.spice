* written by python -m irtile.tiler
* tap: ties the n-well to VPWR and the substrate to VGND, and holds no device
.subckt tap VPWR VGND
.ends tap

* Sized for the CI to CO path. Carry gate n 0.47 p 1.0, sum gate n 0.42 p 0.42, CO inverter n 0.82 p 0.64
* and S inverter n 0.52 p 0.84 gave a CI to CO rise of 161.8 ps and fall of 173.8 ps at tt, 25 C, 1.80 V, with
* a 40 ps input slew and 5 fF on S and CO (python -m irtile.characterise.sizing, commit dc99772).
.subckt fa_fb_1 A B CI S CO VPWR VGND VPB VNB
XCARRY_N1 CON A carry_down_left VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XCARRY_N2 carry_down_left B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XCARRY_N3 CON B carry_down_right VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XCARRY_N4 carry_down_right A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XCARRY_N5 carry_down_left CI carry_down_right VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XCARRY_P1 CON A carry_up_left VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XCARRY_P2 carry_up_left B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XCARRY_P3 CON B carry_up_right VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XCARRY_P4 carry_up_right A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XCARRY_P5 carry_up_left CI carry_up_right VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XSUM_N1 SN A sum_down_left VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSUM_N2 sum_down_left CON VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSUM_N3 SN CON sum_down_right VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSUM_N4 sum_down_right CI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSUM_N5 sum_down_left B sum_down_right VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSUM_P1 SN A sum_up_left VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSUM_P2 sum_up_left CON VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSUM_P3 SN CON sum_up_right VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSUM_P4 sum_up_right CI VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSUM_P5 sum_up_left B sum_up_right VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCO_N CO CON VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.82 l=0.15
XCO_P CO CON VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XS_N S SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XS_P S SN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends fa_fb_1

.subckt rca8_fb A[0] A[1] A[2] A[3] A[4] A[5] A[6] A[7] B[0] B[1] B[2] B[3] B[4] B[5] B[6] B[7] CI S[0] S[1] S[2] S[3] S[4] S[5] S[6] S[7] CO VPWR VGND
xtap0 VPWR VGND tap
xslice0 A[0] B[0] CI S[0] carry[1] VPWR VGND VPWR VGND fa_fb_1
xslice1 A[1] B[1] carry[1] S[1] carry[2] VPWR VGND VPWR VGND fa_fb_1
xslice2 A[2] B[2] carry[2] S[2] carry[3] VPWR VGND VPWR VGND fa_fb_1
xtap1 VPWR VGND tap
xslice3 A[3] B[3] carry[3] S[3] carry[4] VPWR VGND VPWR VGND fa_fb_1
xslice4 A[4] B[4] carry[4] S[4] carry[5] VPWR VGND VPWR VGND fa_fb_1
xslice5 A[5] B[5] carry[5] S[5] carry[6] VPWR VGND VPWR VGND fa_fb_1
xtap2 VPWR VGND tap
xslice6 A[6] B[6] carry[6] S[6] carry[7] VPWR VGND VPWR VGND fa_fb_1
xslice7 A[7] B[7] carry[7] S[7] CO VPWR VGND VPWR VGND fa_fb_1
xtap3 VPWR VGND tap
.ends rca8_fb
