<!-- written by python -m irtile.study.ripple -->
# Carry ripple of the macros

`python -m irtile.study.ripple --report reports/ripple.md` ran at commit 791a4ccbaae4cfb6634b92307bc7d348e97b8ef3. One ngspice session loaded the device models once and ran the extracted netlists build/extracted/rca8_fb.spice, build/extracted/rca8_cfa.spice, build/extracted/rca8_fb_ci0.spice, build/kit/sky130_fd_sc_hd__fa_1.spice at tt_025C_1v80, then at ss_100C_1v60 through the characteriser's corner switch. The kit's sky130_fd_sc_hd__fa_1 stands eight times in a chain, each CO driving the next CI with no wire between them. The switched input has a straight ramp of 40 ps from 20 % to 80 % of the supply, the other inputs are held at the pattern, and every output carries 5 fF. A delay runs from the input crossing 50 % of the supply to the output crossing 50 %, with a largest time step of 5 ps. Every output settled within 10 % of the rail that the sum gives, before and after the edge.

OpenSTA timed the same path of each macro case on the macro's structural Verilog with the library's Liberty of that corner, the same input transition and the same loads, the pattern set by `set_case_analysis`. The two figures must agree within 10 % of the ngspice figure.

Beside the plan's cases, each macro also runs with A=0x7F B=0x00 (A=0x7F B[7:1]=0 for rca8_fb_ci0), which holds bit 7, so that S[7] follows the carry into it the same way and CO stays still. A Liberty arc into S[7] is the slower of that path and the one through bit 7, and the Liberty comparison below takes the slowest of both patterns.

## Macro cases

| macro | pattern | input edge | output | corner | ngspice (ps) | OpenSTA (ps) | difference (%) | within 10 % |
|---|---|---|---|---|---:|---:|---:|---|
| rca8_fb | A=0xFF B=0x00 | CI rise | CO rise | tt_025C_1v80 | 1916.0 | 1867.4 | -2.5 | yes |
| rca8_fb | A=0xFF B=0x00 | CI rise | S[7] fall | tt_025C_1v80 | 2183.5 | 2134.9 | -2.2 | yes |
| rca8_fb | A=0xFF B=0x00 | CI fall | CO fall | tt_025C_1v80 | 2121.5 | 2110.6 | -0.5 | yes |
| rca8_fb | A=0xFF B=0x00 | CI fall | S[7] rise | tt_025C_1v80 | 2238.0 | 2298.2 | +2.7 | yes |
| rca8_fb | A=0x00 B=0xFF | CI rise | CO rise | tt_025C_1v80 | 1909.9 | 1867.4 | -2.2 | yes |
| rca8_fb | A=0x00 B=0xFF | CI rise | S[7] fall | tt_025C_1v80 | 2023.3 | 2134.9 | +5.5 | yes |
| rca8_fb | A=0x00 B=0xFF | CI fall | CO fall | tt_025C_1v80 | 2108.7 | 2110.6 | +0.1 | yes |
| rca8_fb | A=0x00 B=0xFF | CI fall | S[7] rise | tt_025C_1v80 | 2297.1 | 2298.2 | +0.0 | yes |
| rca8_cfa | A=0xFF B=0x00 | CI rise | CO rise | tt_025C_1v80 | 1540.6 | 1539.7 | -0.1 | yes |
| rca8_cfa | A=0xFF B=0x00 | CI rise | S[7] fall | tt_025C_1v80 | 1685.3 | 1708.2 | +1.4 | yes |
| rca8_cfa | A=0xFF B=0x00 | CI fall | CO fall | tt_025C_1v80 | 1273.8 | 1277.1 | +0.3 | yes |
| rca8_cfa | A=0xFF B=0x00 | CI fall | S[7] rise | tt_025C_1v80 | 1386.5 | 1389.7 | +0.2 | yes |
| rca8_cfa | A=0x00 B=0xFF | CI rise | CO rise | tt_025C_1v80 | 1604.5 | 1539.7 | -4.0 | yes |
| rca8_cfa | A=0x00 B=0xFF | CI rise | S[7] fall | tt_025C_1v80 | 1773.8 | 1708.2 | -3.7 | yes |
| rca8_cfa | A=0x00 B=0xFF | CI fall | CO fall | tt_025C_1v80 | 1225.3 | 1277.1 | +4.2 | yes |
| rca8_cfa | A=0x00 B=0xFF | CI fall | S[7] rise | tt_025C_1v80 | 1337.0 | 1389.7 | +3.9 | yes |
| rca8_fb_ci0 | A=0xFF B[7:1]=0 | B[0] rise | CO rise | tt_025C_1v80 | 1806.0 | 1870.5 | +3.6 | yes |
| rca8_fb_ci0 | A=0xFF B[7:1]=0 | B[0] rise | S[7] fall | tt_025C_1v80 | 2073.5 | 2138.0 | +3.1 | yes |
| rca8_fb_ci0 | A=0xFF B[7:1]=0 | B[0] fall | CO fall | tt_025C_1v80 | 2108.1 | 2096.9 | -0.5 | yes |
| rca8_fb_ci0 | A=0xFF B[7:1]=0 | B[0] fall | S[7] rise | tt_025C_1v80 | 2224.6 | 2284.6 | +2.7 | yes |
| rca8_fb | A=0x7F B=0x00 | CI rise | S[7] rise | tt_025C_1v80 | 1816.6 | 1798.8 | -1.0 | yes |
| rca8_fb | A=0x7F B=0x00 | CI fall | S[7] fall | tt_025C_1v80 | 2291.0 | 2272.5 | -0.8 | yes |
| rca8_cfa | A=0x7F B=0x00 | CI rise | S[7] rise | tt_025C_1v80 | 1496.0 | 1521.1 | +1.7 | yes |
| rca8_cfa | A=0x7F B=0x00 | CI fall | S[7] fall | tt_025C_1v80 | 1478.4 | 1480.6 | +0.1 | yes |
| rca8_fb_ci0 | A=0x7F B[7:1]=0 | B[0] rise | S[7] rise | tt_025C_1v80 | 1706.7 | 1801.8 | +5.6 | yes |
| rca8_fb_ci0 | A=0x7F B[7:1]=0 | B[0] fall | S[7] fall | tt_025C_1v80 | 2277.6 | 2258.8 | -0.8 | yes |
| rca8_fb | A=0xFF B=0x00 | CI rise | CO rise | ss_100C_1v60 | 3249.1 | 3175.1 | -2.3 | yes |
| rca8_fb | A=0xFF B=0x00 | CI rise | S[7] fall | ss_100C_1v60 | 3692.7 | 3619.9 | -2.0 | yes |
| rca8_fb | A=0xFF B=0x00 | CI fall | CO fall | ss_100C_1v60 | 3063.0 | 3041.9 | -0.7 | yes |
| rca8_fb | A=0xFF B=0x00 | CI fall | S[7] rise | ss_100C_1v60 | 3244.9 | 3340.1 | +2.9 | yes |
| rca8_fb | A=0x00 B=0xFF | CI rise | CO rise | ss_100C_1v60 | 3239.3 | 3175.1 | -2.0 | yes |
| rca8_fb | A=0x00 B=0xFF | CI rise | S[7] fall | ss_100C_1v60 | 3437.3 | 3619.9 | +5.3 | yes |
| rca8_fb | A=0x00 B=0xFF | CI fall | CO fall | ss_100C_1v60 | 3052.4 | 3041.9 | -0.3 | yes |
| rca8_fb | A=0x00 B=0xFF | CI fall | S[7] rise | ss_100C_1v60 | 3351.8 | 3340.1 | -0.3 | yes |
| rca8_cfa | A=0xFF B=0x00 | CI rise | CO rise | ss_100C_1v60 | 2434.7 | 2445.6 | +0.4 | yes |
| rca8_cfa | A=0xFF B=0x00 | CI rise | S[7] fall | ss_100C_1v60 | 2678.0 | 2722.8 | +1.7 | yes |
| rca8_cfa | A=0xFF B=0x00 | CI fall | CO fall | ss_100C_1v60 | 1840.5 | 1842.2 | +0.1 | yes |
| rca8_cfa | A=0xFF B=0x00 | CI fall | S[7] rise | ss_100C_1v60 | 2018.5 | 2018.9 | +0.0 | yes |
| rca8_cfa | A=0x00 B=0xFF | CI rise | CO rise | ss_100C_1v60 | 2553.7 | 2445.6 | -4.2 | yes |
| rca8_cfa | A=0x00 B=0xFF | CI rise | S[7] fall | ss_100C_1v60 | 2831.3 | 2722.8 | -3.8 | yes |
| rca8_cfa | A=0x00 B=0xFF | CI fall | CO fall | ss_100C_1v60 | 1815.1 | 1842.2 | +1.5 | yes |
| rca8_cfa | A=0x00 B=0xFF | CI fall | S[7] rise | ss_100C_1v60 | 1992.6 | 2018.9 | +1.3 | yes |
| rca8_fb_ci0 | A=0xFF B[7:1]=0 | B[0] rise | CO rise | ss_100C_1v60 | 3045.3 | 3178.7 | +4.4 | yes |
| rca8_fb_ci0 | A=0xFF B[7:1]=0 | B[0] rise | S[7] fall | ss_100C_1v60 | 3489.0 | 3623.5 | +3.9 | yes |
| rca8_fb_ci0 | A=0xFF B[7:1]=0 | B[0] fall | CO fall | ss_100C_1v60 | 3046.2 | 3024.6 | -0.7 | yes |
| rca8_fb_ci0 | A=0xFF B[7:1]=0 | B[0] fall | S[7] rise | ss_100C_1v60 | 3228.0 | 3322.9 | +2.9 | yes |
| rca8_fb | A=0x7F B=0x00 | CI rise | S[7] rise | ss_100C_1v60 | 3075.5 | 3062.7 | -0.4 | yes |
| rca8_fb | A=0x7F B=0x00 | CI fall | S[7] fall | ss_100C_1v60 | 3347.8 | 3315.0 | -1.0 | yes |
| rca8_cfa | A=0x7F B=0x00 | CI rise | S[7] rise | ss_100C_1v60 | 2370.2 | 2424.8 | +2.3 | yes |
| rca8_cfa | A=0x7F B=0x00 | CI fall | S[7] fall | ss_100C_1v60 | 2181.7 | 2181.2 | -0.0 | yes |
| rca8_fb_ci0 | A=0x7F B[7:1]=0 | B[0] rise | S[7] rise | ss_100C_1v60 | 2871.8 | 3066.4 | +6.8 | yes |
| rca8_fb_ci0 | A=0x7F B[7:1]=0 | B[0] fall | S[7] fall | ss_100C_1v60 | 3330.9 | 3297.7 | -1.0 | yes |

## Macro Liberty

The macros' own Liberty, which `python -m irtile.tiler.timing` writes, read at the same input slew and load by linear interpolation between its grid points, beside the slowest case of each output edge in ngspice, whichever input edge makes it. The same 10 % applies.

| macro | output edge | corner | Liberty (ps) | ngspice, slowest case (ps) | slowest input edge | difference (%) | within 10 % |
|---|---|---|---:|---:|---|---:|---|
| rca8_fb | CO rise | tt_025C_1v80 | 1867.2 | 1916.0 | CI rise | -2.5 | yes |
| rca8_fb | S[7] fall | tt_025C_1v80 | 2272.5 | 2291.0 | CI fall | -0.8 | yes |
| rca8_fb | CO fall | tt_025C_1v80 | 2111.3 | 2121.5 | CI fall | -0.5 | yes |
| rca8_fb | S[7] rise | tt_025C_1v80 | 2299.5 | 2297.1 | CI fall | +0.1 | yes |
| rca8_cfa | CO rise | tt_025C_1v80 | 1540.4 | 1604.5 | CI rise | -4.0 | yes |
| rca8_cfa | S[7] fall | tt_025C_1v80 | 1718.1 | 1773.8 | CI rise | -3.1 | yes |
| rca8_cfa | CO fall | tt_025C_1v80 | 1278.0 | 1273.8 | CI fall | +0.3 | yes |
| rca8_cfa | S[7] rise | tt_025C_1v80 | 1521.3 | 1496.0 | CI rise | +1.7 | yes |
| rca8_fb_ci0 | CO rise | tt_025C_1v80 | 1870.3 | 1806.0 | B[0] rise | +3.6 | yes |
| rca8_fb_ci0 | S[7] fall | tt_025C_1v80 | 2258.9 | 2277.6 | B[0] fall | -0.8 | yes |
| rca8_fb_ci0 | CO fall | tt_025C_1v80 | 2097.7 | 2108.1 | B[0] fall | -0.5 | yes |
| rca8_fb_ci0 | S[7] rise | tt_025C_1v80 | 2285.9 | 2224.6 | B[0] fall | +2.8 | yes |
| rca8_fb | CO rise | ss_100C_1v60 | 3174.7 | 3249.1 | CI rise | -2.3 | yes |
| rca8_fb | S[7] fall | ss_100C_1v60 | 3622.0 | 3692.7 | CI rise | -1.9 | yes |
| rca8_fb | CO fall | ss_100C_1v60 | 3042.7 | 3063.0 | CI fall | -0.7 | yes |
| rca8_fb | S[7] rise | ss_100C_1v60 | 3340.8 | 3351.8 | CI fall | -0.3 | yes |
| rca8_cfa | CO rise | ss_100C_1v60 | 2446.6 | 2553.7 | CI rise | -4.2 | yes |
| rca8_cfa | S[7] fall | ss_100C_1v60 | 2737.7 | 2831.3 | CI rise | -3.3 | yes |
| rca8_cfa | CO fall | ss_100C_1v60 | 1842.8 | 1840.5 | CI fall | +0.1 | yes |
| rca8_cfa | S[7] rise | ss_100C_1v60 | 2424.9 | 2370.2 | CI rise | +2.3 | yes |
| rca8_fb_ci0 | CO rise | ss_100C_1v60 | 3178.3 | 3045.3 | B[0] rise | +4.4 | yes |
| rca8_fb_ci0 | S[7] fall | ss_100C_1v60 | 3625.6 | 3489.0 | B[0] rise | +3.9 | yes |
| rca8_fb_ci0 | CO fall | ss_100C_1v60 | 3025.4 | 3046.2 | B[0] fall | -0.7 | yes |
| rca8_fb_ci0 | S[7] rise | ss_100C_1v60 | 3323.6 | 3228.0 | B[0] fall | +3.0 | yes |

## Kit chain

| pattern | input edge | output | corner | ngspice (ps) |
|---|---|---|---|---:|
| A=0xFF B=0x00 | CI rise | CO rise | tt_025C_1v80 | 1533.8 |
| A=0xFF B=0x00 | CI rise | S[7] fall | tt_025C_1v80 | 1752.0 |
| A=0xFF B=0x00 | CI fall | CO fall | tt_025C_1v80 | 3025.9 |
| A=0xFF B=0x00 | CI fall | S[7] rise | tt_025C_1v80 | 3180.5 |
| A=0x00 B=0xFF | CI rise | CO rise | tt_025C_1v80 | 1540.5 |
| A=0x00 B=0xFF | CI rise | S[7] fall | tt_025C_1v80 | 1791.8 |
| A=0x00 B=0xFF | CI fall | CO fall | tt_025C_1v80 | 3288.8 |
| A=0x00 B=0xFF | CI fall | S[7] rise | tt_025C_1v80 | 3428.5 |
| A=0xFF B=0x00 | CI rise | CO rise | ss_100C_1v60 | 2563.4 |
| A=0xFF B=0x00 | CI rise | S[7] fall | ss_100C_1v60 | 2963.3 |
| A=0xFF B=0x00 | CI fall | CO fall | ss_100C_1v60 | 5253.4 |
| A=0xFF B=0x00 | CI fall | S[7] rise | ss_100C_1v60 | 5532.1 |
| A=0x00 B=0xFF | CI rise | CO rise | ss_100C_1v60 | 2583.9 |
| A=0x00 B=0xFF | CI rise | S[7] fall | ss_100C_1v60 | 3038.0 |
| A=0x00 B=0xFF | CI fall | CO fall | ss_100C_1v60 | 5684.7 |
| A=0x00 B=0xFF | CI fall | S[7] rise | ss_100C_1v60 | 5935.1 |

## Slowest case

The cycle energy is what the subject's supply delivers over the slowest case's input edge and the edge back, on the same pattern, with the loads that rise included.

| corner | subject | slowest case | delay (ps) | cycle energy (fJ) |
|---|---|---|---:|---:|
| tt_025C_1v80 | rca8_fb | CI fall with A=0x00 B=0xFF to S[7] | 2297.1 | 795.0 |
| tt_025C_1v80 | rca8_cfa | CI rise with A=0x00 B=0xFF to S[7] | 1773.8 | 775.2 |
| tt_025C_1v80 | rca8_fb_ci0 | B[0] fall with A=0x7F B[7:1]=0 to S[7] | 2277.6 | 752.7 |
| tt_025C_1v80 | fa_1 chain | CI fall with A=0x00 B=0xFF to S[7] | 3428.5 | 696.5 |
| ss_100C_1v60 | rca8_fb | CI rise with A=0xFF B=0x00 to S[7] | 3692.7 | 636.8 |
| ss_100C_1v60 | rca8_cfa | CI rise with A=0x00 B=0xFF to S[7] | 2831.3 | 619.0 |
| ss_100C_1v60 | rca8_fb_ci0 | B[0] rise with A=0xFF B[7:1]=0 to S[7] | 3489.0 | 640.5 |
| ss_100C_1v60 | fa_1 chain | CI fall with A=0x00 B=0xFF to S[7] | 5935.1 | 551.4 |

| corner | rca8_fb (ps) | rca8_cfa (ps) | rca8_fb / rca8_cfa | fa_1 chain (ps) |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 2297.1 | 1773.8 | 1.295 | 3428.5 |
| ss_100C_1v60 | 3692.7 | 2831.3 | 1.304 | 5935.1 |

## Area

Macros by their LEF outline, the chain as eight times the LEF area of sky130_fd_sc_hd__fa_1.

| subject | area (um2) |
|---|---:|
| rca8_fb | 211.0 |
| rca8_cfa | 223.8 |
| rca8_fb_ci0 | 215.8 |
| fa_1 chain | 160.2 |

## Misses of the 10 % agreement

None.
