<!-- written by python -m irtile.study.decap -->
# Decoupling capacitance

`python -m irtile.study.decap --report reports/decap.md` ran at commit 531b9a873a6a4518d4bd4ec1405d90d630301f3b. It ran benches/decap_6.sp, the deck of signoff's decap_6 rows, on the extracted netlists build/extracted/decap_6.spice, build/kit/sky130_fd_sc_hd__decap_8.spice, one ngspice run for each netlist and corner. The bench holds VPWR and VPB at the corner's supply and VGND and VNB at ground, reads the leakage into VPWR at that bias, and takes the capacitance from the current of a 1 V AC source at 1 MHz. sky130_fd_sc_hd__decap_8 stands in for decap_6 through a subcircuit that only reorders its ports. Areas are the LEF outlines.

| cell | corner | capacitance (fF) | leakage (pA) | area (um2) | capacitance per area (fF/um2) |
|---|---|---|---|---|---|
| decap_6 | tt_025C_1v80 | 32.77 | 1.4e-05 | 9.5904 | 3.417 |
| decap_6 | ss_100C_1v60 | 32.27 | 1e-05 | 9.5904 | 3.364 |
| sky130_fd_sc_hd__decap_8 | tt_025C_1v80 | 34.82 | 1e-05 | 10.0096 | 3.479 |
| sky130_fd_sc_hd__decap_8 | ss_100C_1v60 | 34.23 | 1.3e-05 | 10.0096 | 3.420 |
