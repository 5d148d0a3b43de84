* a library in the form of the kit's SPICE netlist without the full adder
.subckt sky130_fd_sc_hd__ha_1 A B VGND VNB VPB VPWR COUT SUM
.ends
