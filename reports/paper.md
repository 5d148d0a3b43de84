<!-- written by python -m irtile.study.paper -->
# The paper's figures beside irtile's adders

`python -m irtile.study.paper` wrote this report at commit 97021882483560be0de6e35bf1d96ed77d56fd2c, from the files below.

| file | read for |
|---|---|
| cells/fa_cfa_1.spice | transistors of fa_cfa_1 |
| cells/fa_fb_1.spice | transistors of fa_fb_1 |
| lef/fa_cfa_1.lef | SIZE of fa_cfa_1 |
| lef/fa_fb_1.lef | SIZE of fa_fb_1 |
| lib/irtile__tt_025C_1v80.lib | pin capacitance of A, B, CI of fa_cfa_1 and fa_fb_1 |
| build/study/carry.json | CI to CO delays, written by python -m irtile.study.carry at commit 97021882483560be0de6e35bf1d96ed77d56fd2c |

The paper is "High Performance Bridge Style Full Adder Structure". It names the mirror adder CFA, the full bridge FB and the half bridge HB, and its figures come from post-layout simulation in a 90 nm CMOS process. They are held in irtile/study/paper.py as the project's reference copy of the paper prints them. That copy is a plain-text capture which lost the paper's figures and most numbers of its Tables 1 to 3. Our figures come from SKY130.

## Table 1

| figure | paper CFA | paper FB | paper HB | paper, column unknown | fa_cfa_1 | fa_fb_1 | fa_hb_1 |
|---|---|---|---|---|---|---|---|
| transistors | missing in the reference copy | missing or unplaced | missing or unplaced | 24, FB or HB | 28 | 24 | not drawn yet |
| transistors, reduction (%) | base | 14 | 14 | none | base | 14.3 | not drawn yet |
| layout area (um2) | missing in the reference copy | missing in the reference copy | missing in the reference copy | none | 27.17 | 25.57 | not drawn yet |
| layout area, reduction (%) | base | missing or unplaced | missing or unplaced | 5, FB or HB | base | 5.9 | not drawn yet |
| input capacitance of A (fF) | missing in the reference copy | missing or unplaced | missing or unplaced | 1.77, FB or HB | 8.99 | 6.42 | not drawn yet |
| capacitance of A, reduction (%) | base | missing or unplaced | missing or unplaced | 32, FB or HB | base | 28.6 | not drawn yet |
| input capacitance of B (fF) | missing in the reference copy | missing or unplaced | missing or unplaced | 1.74, FB or HB | 8.29 | 6.84 | not drawn yet |
| capacitance of B, reduction (%) | base | missing or unplaced | missing or unplaced | 32, FB or HB | base | 17.5 | not drawn yet |
| input capacitance of C, our CI (fF) | missing in the reference copy | missing in the reference copy | missing in the reference copy | none | 6.41 | 3.96 | not drawn yet |
| capacitance of C, reduction (%) | base | missing or unplaced | missing or unplaced | 25, FB or HB | base | 38.3 | not drawn yet |

"missing in the reference copy" marks a figure that the copy lost. "missing or unplaced" marks the FB and HB cells of a row that keeps one figure of FB or HB without showing which. That figure stands under "paper, column unknown", and the other cell is missing. fa_hb_1 has no layout yet.

Our figures are the transistors of the schematic with parallel fingers merged, the width times the height of the LEF SIZE, and the pin capacitance of the Liberty. A reduction is the base's figure less the cell's, as a share of the base's, in %. The base is fa_cfa_1 for ours and CFA for the paper's, so a negative reduction is a figure larger than the base's.

### Reading of the copy

The copy prints Table 1 as the text below. It drops every capital H, so the HB column is headed B.

> Parameters Cell Type CFA FB B No. of Transistors (14%) 24 (14%) Layout area (µm 2 ) (5%) A (32%) 1.77 Input Parasitic capacitance (ff) B (32%) 1.74 C (25%)

* The percentages stand in the FB and HB columns, since CFA is the base. The transistor row's 14 % is (28 - 24) / 28, with the 28 of CFA that sections 2 and 3 of the paper give. A share of 24 would give 17 %. The copy prints no sign, and section 3 calls all three rows an improvement of the bridge cells over the mirror cell, so every percentage is read as a reduction.
* The transistor row keeps two percentages, one for each bridge column, and one 24. The two 14 % give both bridge cells 24, but the copy keeps only one of the two figures.
* The area row and the rows of A, B and C keep one percentage each, and the copy does not show whether it is FB's or HB's.
* The 1.77 of A and the 1.74 of B each follow a percentage, and CFA carries none, so they are FB's or HB's if the copy kept the left-to-right order of each row. The copy does not show which of the two. If it did not keep the order, they could also be CFA's.
* The paper's input C is our CI.

## Delay ranking

Section 4 of the paper ranks the cells by their mean delay over Monte Carlo samples in its ring setup at 90 nm, over a sweep of the supply. The copy prints it as follows.

> Fig. 5, and Table 3, show that bridge style cells reduce the mean value of delay. Between the two preferable candidates, FB also shows better performance than B.

The copy's B is HB. Both bridge cells are faster than CFA and FB is the fastest, so the paper's order from the fastest is FB, HB, CFA. The figures behind it, in its Table 3 and Figure 5, are missing in the reference copy.

Our order is that of the CI to CO delay of one cell on its extracted netlist, at an input slew of 0.04 ns and a load of 0.005 pF, by the slower of the rise and the fall at each corner. It includes the kit's sky130_fd_sc_hd__fa_1, which the paper does not have. fa_hb_1 is not drawn yet.

| corner | place | cell | rise (ps) | fall (ps) | slower (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | fa_cfa_1 | 168.2 | 154.7 | 168.2 |
| tt_025C_1v80 | 2 | fa_fb_1 | 237.8 | 270.5 | 270.5 |
| tt_025C_1v80 | 3 | sky130_fd_sc_hd__fa_1 | 176.5 | 401.8 | 401.8 |
| ss_100C_1v60 | 1 | fa_cfa_1 | 265.1 | 219.2 | 265.1 |
| ss_100C_1v60 | 2 | fa_fb_1 | 396.3 | 386.2 | 396.3 |
| ss_100C_1v60 | 3 | sky130_fd_sc_hd__fa_1 | 290.9 | 687.9 | 687.9 |

At tt_025C_1v80 fa_fb_1 is 102.3 ps slower than fa_cfa_1, against the paper's order of FB before CFA.
At ss_100C_1v60 fa_fb_1 is 131.2 ps slower than fa_cfa_1, against the paper's order of FB before CFA.

## Use

None of these figures is a pass mark. They are printed for comparison only, and no check reads this report.
