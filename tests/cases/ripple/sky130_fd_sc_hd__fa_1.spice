* ports of sky130_fd_sc_hd__fa_1 in the order of its extracted netlist, devices left out
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
.ends
