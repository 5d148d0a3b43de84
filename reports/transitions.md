<!-- written by python -m irtile.characterise.regression -->

# Adder transition regression

`python -m irtile.characterise.regression --report reports/transitions.md` ran at commit 97021882483560be0de6e35bf1d96ed77d56fd2c. One ngspice session loaded the device models once and ran the extracted netlists of fa_fb_1 and fa_cfa_1 at tt_025C_1v80, then selected ss_100C_1v60 with `alterparam corner_factor` and `reset` and ran them again. Each adder went through its 8 input states and its 24 single-input transitions at each corner, with an input slew of 40 ps (20 % to 80 %), 5 fF on each output and a largest time step of 5 ps. Delays run from 50 % of the input to 50 % of the output. Every output settled within 10 % of the rail that the adder's function model gives in Icarus Verilog.

## Fresh-session check

A second session loaded the ss models on their own and repeated fa_fb_1 CI rise with A=1 B=0 at ss_100C_1v60. The two must agree within 1 %.

| output | regression (ps) | fresh session (ps) | difference (%) | within |
|---|---|---|---|---|
| CO | 396.29 | 396.29 | 0.000 | yes |
| S | 847.04 | 847.04 | 0.000 | yes |

## fa_fb_1

| input | edge | side state | S at tt_025C_1v80 (ps) | CO at tt_025C_1v80 (ps) | S at ss_100C_1v60 (ps) | CO at ss_100C_1v60 (ps) |
|---|---|---|---|---|---|---|
| A | rise | B=0 CI=0 | 128.3 |  | 196.0 |  |
| A | fall | B=0 CI=0 | 359.9 |  | 558.2 |  |
| A | rise | B=0 CI=1 | 618.3 | 235.3 | 1001.7 | 389.6 |
| A | fall | B=0 CI=1 | 229.2 | 113.8 | 342.7 | 157.6 |
| A | rise | B=1 CI=0 | 377.8 | 126.1 | 583.6 | 191.0 |
| A | fall | B=1 CI=0 | 479.2 | 249.9 | 726.3 | 358.4 |
| A | rise | B=1 CI=1 | 149.5 |  | 242.3 |  |
| A | fall | B=1 CI=1 | 203.0 |  | 317.4 |  |
| B | rise | A=0 CI=0 | 165.7 |  | 272.1 |  |
| B | fall | A=0 CI=0 | 423.8 |  | 650.8 |  |
| B | rise | A=0 CI=1 | 398.9 | 241.1 | 666.2 | 400.3 |
| B | fall | A=0 CI=1 | 231.4 | 116.1 | 345.9 | 161.0 |
| B | rise | A=1 CI=0 | 389.3 | 127.9 | 601.5 | 193.8 |
| B | fall | A=1 CI=0 | 386.2 | 257.1 | 572.5 | 369.5 |
| B | rise | A=1 CI=1 | 169.5 |  | 281.1 |  |
| B | fall | A=1 CI=1 | 441.8 |  | 677.9 |  |
| CI | rise | A=0 B=0 | 137.5 |  | 218.0 |  |
| CI | fall | A=0 B=0 | 441.9 |  | 672.3 |  |
| CI | rise | A=0 B=1 | 352.3 | 236.8 | 595.4 | 394.8 |
| CI | fall | A=0 B=1 | 461.2 | 269.7 | 690.2 | 385.9 |
| CI | rise | A=1 B=0 | 510.0 | 237.8 | 847.0 | 396.3 |
| CI | fall | A=1 B=0 | 389.1 | 270.5 | 571.1 | 386.2 |
| CI | rise | A=1 B=1 | 171.2 |  | 283.1 |  |
| CI | fall | A=1 B=1 | 334.0 |  | 496.4 |  |

## fa_cfa_1

| input | edge | side state | S at tt_025C_1v80 (ps) | CO at tt_025C_1v80 (ps) | S at ss_100C_1v60 (ps) | CO at ss_100C_1v60 (ps) |
|---|---|---|---|---|---|---|
| A | rise | B=0 CI=0 | 128.8 |  | 203.4 |  |
| A | fall | B=0 CI=0 | 386.7 |  | 601.0 |  |
| A | rise | B=0 CI=1 | 320.0 | 167.2 | 515.9 | 262.6 |
| A | fall | B=0 CI=1 | 280.0 | 170.9 | 411.6 | 241.1 |
| A | rise | B=1 CI=0 | 313.3 | 180.8 | 516.2 | 288.2 |
| A | fall | B=1 CI=0 | 278.9 | 165.2 | 415.9 | 235.0 |
| A | rise | B=1 CI=1 | 155.0 |  | 257.9 |  |
| A | fall | B=1 CI=1 | 280.1 |  | 424.9 |  |
| B | rise | A=0 CI=0 | 124.6 |  | 195.0 |  |
| B | fall | A=0 CI=0 | 371.0 |  | 573.3 |  |
| B | rise | A=0 CI=1 | 348.2 | 173.8 | 559.0 | 276.5 |
| B | fall | A=0 CI=1 | 283.8 | 176.3 | 416.0 | 247.6 |
| B | rise | A=1 CI=0 | 307.1 | 175.1 | 507.6 | 280.6 |
| B | fall | A=1 CI=0 | 290.0 | 176.4 | 426.8 | 247.5 |
| B | rise | A=1 CI=1 | 152.0 |  | 251.3 |  |
| B | fall | A=1 CI=1 | 256.1 |  | 389.2 |  |
| CI | rise | A=0 B=0 | 126.0 |  | 196.8 |  |
| CI | fall | A=0 B=0 | 360.7 |  | 564.3 |  |
| CI | rise | A=0 B=1 | 342.1 | 168.2 | 546.9 | 265.1 |
| CI | fall | A=0 B=1 | 258.3 | 147.0 | 390.2 | 213.1 |
| CI | rise | A=1 B=0 | 311.7 | 161.0 | 500.6 | 251.0 |
| CI | fall | A=1 B=0 | 267.0 | 154.7 | 396.5 | 219.2 |
| CI | rise | A=1 B=1 | 150.5 |  | 245.5 |  |
| CI | fall | A=1 B=1 | 232.4 |  | 360.2 |  |
