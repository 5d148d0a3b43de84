* sky130_fd_sc_hd__fa_1 with a port X that is neither a supply nor a pin of a full adder
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM X
.ends
