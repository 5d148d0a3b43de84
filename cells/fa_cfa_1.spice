* Widths follow fa_fb_1 gate for gate, as the drive-1 mirror reference of like area.
* Series nets are named for the end of their stack that they sit next to.
.subckt fa_cfa_1 A B CI S CO VPWR VGND VPB VNB
XCARRY_N1 CON A carry_down_series VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XCARRY_N2 carry_down_series B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XCARRY_N3 CON CI carry_down_parallel VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XCARRY_N4 carry_down_parallel A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XCARRY_N5 carry_down_parallel B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
XCARRY_P1 CON A carry_up_series VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XCARRY_P2 carry_up_series B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XCARRY_P3 CON CI carry_up_parallel VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XCARRY_P4 carry_up_parallel A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XCARRY_P5 carry_up_parallel B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XSUM_N1 SN CON sum_down_parallel VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSUM_N2 sum_down_parallel A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSUM_N3 sum_down_parallel B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSUM_N4 sum_down_parallel CI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSUM_N5 SN CI sum_down_series_output VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSUM_N6 sum_down_series_output B sum_down_series_rail VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSUM_N7 sum_down_series_rail A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSUM_P1 SN CON sum_up_parallel VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSUM_P2 sum_up_parallel A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSUM_P3 sum_up_parallel B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSUM_P4 sum_up_parallel CI VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSUM_P5 SN CI sum_up_series_output VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSUM_P6 sum_up_series_output B sum_up_series_rail VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSUM_P7 sum_up_series_rail A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCO_N CO CON VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.82 l=0.15
XCO_P CO CON VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XS_N S SN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XS_P S SN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends fa_cfa_1
