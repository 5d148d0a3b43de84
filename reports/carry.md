<!-- written by python -m irtile.study.carry -->
# CI to CO delay

`python -m irtile.study.carry` ran these transients at commit 97021882483560be0de6e35bf1d96ed77d56fd2c. CI has a straight ramp of 40 ps from 20 % to 80 % of the supply, and CO and S each carry 5 fF. A delay runs from CI crossing 50 % of the supply to CO crossing 50 %, with a largest time step of 5 ps. Each delay is the slower of the two side states with A and B apart, which the table names. The netlists are build/extracted/fa_fb_1.spice (extracted), cells/fa_fb_1.spice (schematic), build/extracted/fa_cfa_1.spice (extracted), cells/fa_cfa_1.spice (schematic), $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (spice), build/kit/sky130_fd_sc_hd__fa_1.spice (extracted).

The cycle energy is what VPWR delivers over a CI rise and the following fall, each taken as the mean of the two side states. It includes the charge of each rising output's load, the same for every cell.

| cell | netlist | corner | CI to CO rise (ps) | slowest side state | CI to CO fall (ps) | slowest side state | CI cycle energy (fJ) |
|---|---|---|---:|---|---:|---|---:|
| fa_fb_1 | extracted | tt_025C_1v80 | 237.8 | A=1 B=0 | 270.5 | A=1 B=0 | 102.2 |
| fa_fb_1 | extracted | ss_100C_1v60 | 396.3 | A=1 B=0 | 386.2 | A=1 B=0 | 80.6 |
| fa_fb_1 | schematic | tt_025C_1v80 | 161.8 | A=1 B=0 | 173.8 | A=1 B=0 | 70.7 |
| fa_fb_1 | schematic | ss_100C_1v60 | 262.1 | A=1 B=0 | 243.4 | A=1 B=0 | 55.8 |
| fa_cfa_1 | extracted | tt_025C_1v80 | 168.2 | A=0 B=1 | 154.7 | A=1 B=0 | 92.1 |
| fa_cfa_1 | extracted | ss_100C_1v60 | 265.1 | A=0 B=1 | 219.2 | A=1 B=0 | 73.5 |
| fa_cfa_1 | schematic | tt_025C_1v80 | 120.0 | A=0 B=1 | 99.6 | A=1 B=0 | 65.2 |
| fa_cfa_1 | schematic | ss_100C_1v60 | 182.5 | A=0 B=1 | 137.0 | A=1 B=0 | 51.6 |
| sky130_fd_sc_hd__fa_1 | spice | tt_025C_1v80 | 125.8 | A=0 B=1 | 263.0 | A=0 B=1 | 65.8 |
| sky130_fd_sc_hd__fa_1 | spice | ss_100C_1v60 | 198.9 | A=0 B=1 | 436.1 | A=0 B=1 | 51.6 |
| sky130_fd_sc_hd__fa_1 | extracted | tt_025C_1v80 | 176.5 | A=0 B=1 | 401.8 | A=0 B=1 | 87.5 |
| sky130_fd_sc_hd__fa_1 | extracted | ss_100C_1v60 | 290.9 | A=0 B=1 | 687.9 | A=0 B=1 | 68.6 |

## Area

| cell | area (um2) | LEF |
|---|---:|---|
| fa_fb_1 | 25.57 | lef/fa_fb_1.lef |
| fa_cfa_1 | 27.17 | lef/fa_cfa_1.lef |
| sky130_fd_sc_hd__fa_1 | 20.02 | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef |
