# irtile

irtile is a small standard-cell library for the SkyWater SKY130 process (the sky130A kit under `$PDK_ROOT`), drawn in Python with gdstk. Its purpose is an 8-bit ripple-carry adder macro whose slices are the full-bridge full adder of "High Performance Bridge Style Full Adder Structure", built beside a macro of 28-transistor mirror adders, so that the two can be compared after extraction.

So far the library holds seven drawn cells, among them both adders, the channel router, and the tiler that builds the three 8-bit macros from the adders. The macros' timing views and the routed block are not built yet. `signoff/pending` lists every part of the plan that is still open, and `make` prints it.

## Cells

Every cell sits in one row of 3.33 um on sites of 0.48 um (`irtile_site`) and is tapless. Devices are `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8`, with L = 0.15 um in every cell but decap_6, whose two gates are 2.08 um long.

| cell | function | width in sites | state |
|---|---|---|---|
| inv_2 | Y = !A | 3 | drawn, DRC and LVS clean, characterised at tt and ss |
| tap | ties the n-well to VPWR and the substrate to VGND | 1 | drawn, DRC and LVS clean, bench at tt and ss |
| tie | HI = 1, LO = 0 | 3 | drawn, DRC and LVS clean, characterised at tt and ss |
| fill_1 | none | 1 | drawn, DRC and LVS clean, bench at tt and ss |
| decap_6 | VPWR to VGND capacitance | 6 | drawn, DRC and LVS clean, bench at tt and ss |
| fa_fb_1 | S = A ^ B ^ CI, CO = maj(A, B, CI), full bridge, 24 transistors | 16 | drawn, DRC and LVS clean, characterised at tt and ss |
| fa_cfa_1 | as fa_fb_1, mirror adder, 28 transistors | 17 | drawn, DRC and LVS clean, characterised at tt and ss |
| fa_fb_2, fa_hb_1, buf_4 | adders and buffer | | not drawn yet |

The states are those of `signoff run signoff/irtile.toml` in `.ci/run` on a clone of commit 10ed4c6, where drc, lvs, logic, liberty, arcs and spec passed for every drawn cell that they apply to. The transistor counts are those that `python -m irtile.study.count fa_fb_1 fa_cfa_1` printed at commit 7838619, for the schematic and the extracted netlist alike, and no device of either adder has changed since.

Each cell has a hand-written schematic `cells/NAME.spice`, which states the device sizes once, a function model `cells/NAME.v` without delays, and a layout generator `irtile/cells/NAME.py`. The models of tap, fill_1 and decap_6 declare only the power pins of their schematics, so that a netlist that places them can be read and simulated. The row template is `irtile/template.py` and the design-rule table is `irtile/tech.py`.

signoff's abutment check lays every cell beside every other cell and beside the eight hs cells of the kit that `library.abuts` in `signoff/irtile.toml` names, in every flip. The template states the implant edges that every cell keeps for its neighbours. irtile's logic cells turn from nsdm to psdm at the well edge, y = 1.66 um, and the kit's hs fill and decap cells 5 nm below it, so the tap ends its p-tap's psdm psdm.1 below y = 1.655 um.

### Decoupling

decap_6 is one nfet of 0.675 um with its gate on VPWR and one pfet of 1.255 um with its gate on VGND, both 2.08 um long. Each gate reaches into the band between the devices along one half of the cell, where its contact row sits beside the other's. The table gives the figures of `python -m irtile.study.decap --report reports/decap.md` at commit 531b9a8, which runs the bench of decap_6's spec rows on the netlists that `signoff extract` writes, beside the kit's hd decap_8 run the same way.

| cell | capacitance, tt (fF) | capacitance, ss (fF) | leakage into VPWR, tt (pA) | area (um2) | capacitance per area, tt (fF/um2) |
|---|---|---|---|---|---|
| decap_6 | 32.77 | 32.27 | 1.4e-05 | 9.59 | 3.42 |
| sky130_fd_sc_hd__decap_8 | 34.82 | 34.23 | 1.0e-05 | 10.01 | 3.48 |

decap_6 holds 98 % of the kit cell's capacitance per area. Six sites leave 2.08 um of gate between the diffusion contacts at the cell's ends, and the template leaves 1.93 um of device width, since lvtn's inset holds the nfet 0.37 um above VGND, poly.2 to the next row holds the pfet's poly 0.105 um under VPWR, and the p gate's contact row needs 0.795 um between the devices. The goal decap_6_cap_per_area in `signoff/irtile.limits.toml` asks for the kit's density at tt and stands open in `signoff/pending`. Both leakages are solver residue, since the models have gate tunnelling off and every junction of the cells sits at zero bias.

| fault | change | must fail |
|---|---|---|
| decap_n_gate_open | no li1 from the n gate's contact row to VPWR | spec row decap_6_cap |
| tap_implant_at_well_edge | the template's lowest neighbour psdm back at the well edge, so the tap's psdm ends at 1.28 um | abutment beside the kit's hs fill_1 and decap_4 |

signoff's faults check cannot register the second catch, since the abutment item passes and fails under different names, so `tests/test_tap_implant.py` plants that fault in a copy and `signoff/pending` holds the check's item.

## Adders

The adders are drawn by one module, `irtile/cells/adder.py`, from a table in each cell's generator. The table gives the diffusion strips with the net of every contact, the gate signal of every column, where each gate contact sits, and each route between two contacts, gate contacts, n to p straps or pin access points, on a met1 track or an li1 lane. Device widths come from the schematic, and a device of the table that the schematic lacks stops the build. Every contact holds one licon at the rail end of its diffusion, which keeps li1 lanes free between the diffusions and the gate-contact row. A met1 route is a 0.14 um wire with a 0.23 um landing around each of its two mcons. The sizes of fa_fb_1 were chosen for the CI to CO path, as `doc/sizing.rst` records, and fa_cfa_1 takes the same widths gate for gate.

| pin | site of fa_fb_1 | site of fa_cfa_1 | met1 track |
|---|---|---|---|
| CI | 0 | 0 | 4, the carry track |
| A | 2 | 2 | 4 in fa_fb_1, 5 in fa_cfa_1 |
| B | 7 | 11 | 5 |
| S | 13 | 14 | 1 |
| CO | 15 | 16 | 4, the carry track |

| cell | sites | area (um2) |
|---|---|---|
| fa_fb_1 | 16 | 25.57 |
| fa_cfa_1 | 17 | 27.17 |
| sky130_fd_sc_hs__fa_1 | 18 | 28.77 |
| sky130_fd_sc_hd__fa_1 | 16 of 0.46 um | 20.02 |

The areas of fa_fb_1 and fa_cfa_1 are the figures `fa_fb_1.area_um2` and `fa_cfa_1.area_um2` that `signoff run signoff/irtile.toml` printed at commit 9714aa5, and the kit cells' are the sizes in the sky130hs platform's LEF and the kit's sky130_fd_sc_hd LEF. fa_fb_1 misses its aim of 15 sites by one, which the open item `plan:area:fa_fb_1` records.

## Pin access

The router reaches a pin from met2 through the platform's two default vias stacked on its access point, L1M1_PR and M1M2_PR of the sky130hs technology LEF. Every pin of every cell keeps room for both met1 landings, 0.29 um by 0.23 um and 0.32 um by 0.26 um, with m1.2 around them. Cell met1 of another net may pass the pin on the next track as a 0.14 um wire, but no mcon landing of it may lie beside the pin. Met1 of the pin's own net may run through the access point, where the landing merges with it, and the LEF then lists that met1 with the pin. The build refuses a cell that breaks this.

`python -m irtile.access`, which `make cells` runs after the cells, draws a test cell for each pin of every drawn cell that is not an adder. The cell sits between two taps with L1M1_PR, M1M2_PR and a met2 wire from the access point to 0.48 um (`MET2_REACH`) past the top edge, labelled with the pin's name. A cell added to the library gets its test cells with no change to the command. An adder, which is any cell that the tiler takes as a slice, gets none, and naming one on the command line is an error.

| test cell | cell | pin on the via stack |
|---|---|---|
| access_inv_2_A | inv_2 | A |
| access_inv_2_Y | inv_2 | Y |
| access_tie_HI | tie | HI |
| access_tie_LO | tie | LO |

`signoff run signoff/access.toml` holds the test cells to the kit's KLayout deck, Magic's rules and LVS against the cell's schematic with its wells on the rails. Each test cell also has a spec row on its height, named after the cell and pin (`inv_2_A_height` and so on). The height is that of the bounding box, from the bottom of the VGND rail to the end of the met2 wire, so it must be the 3.33 um row, half of the 0.48 um rail and `MET2_REACH`, 4.05 um in all. A test cell whose wire falls short of the reach, or whose metal leaves that box, fails its row. signoff 1.6c still leaves the spec check open, because for the analog kind it counts only rows that a bench measures, and the `tool:` row `access:spec:run` of `signoff/pending` records this.

The adders' pins have no test cells because the macros hold them. Each macro draws L1M1_PR, M1M2_PR and a met2 stub on the access point of every slice's A, B and S, and those stacks are the macro's pins, so drc and lvs of the macros in `signoff/irtile.toml` judge adder pin access in the form that a block's router meets. CI and CO are joined inside the macro by met1 jumpers on the carry track, and the router reaches only the first CI, where it is a pin, and the last CO, at the macro's edges.

## Channel router

`irtile/router/` routes a two-sided channel between two rows of the template. Its input is a list of columns on the 0.48 um li1 and met2 pitch, with the net of the pin above and of the pin below each column. Trunks are met1 on the 0.37 um tracks of the platform's grid, branches are met2 on the columns, and each branch ends on an li1 pin through the same via stack as the pin access test cells. The router writes the channel's GDS and its connection list, and prints a report line for each channel.

| step | rule |
|---|---|
| span | a net's trunk runs from its leftmost to its rightmost pin column |
| constraint graph | a networkx DiGraph with an edge from the top net to the bottom net of each column that holds two different nets |
| same-net column | adds no edge, and is one met2 wire from the top pin to the bottom pin |
| cycles | broken by doglegs, each splitting a net at one of its own pin columns into two trunks joined by that pin's branch |
| unbreakable cycle | reported with its nets and columns, and nothing is written |
| tracks | assigned top down by the constrained left-edge rule |
| one track | two trunks keep one column or more between one's right end and the next one's left end |
| predecessor | a trunk lies at least two tracks below every predecessor, since both end in via1 landings in the column they share |

Two via1 landings of different nets on neighbouring tracks in one column would leave 0.11 um of met1 and 0.05 um of met2, under the 0.14 um of m1.2 and m2.2. The predecessor rule therefore leaves a track between them in that column, and another trunk may still use that track. A track that ends up with no trunk at all is reported as an empty track. The outermost tracks lie 0.555 um inside the channel's edges, on the platform's grid and clear of the rows' rails, so a channel of T tracks is (T + 2) times 0.37 um high.

A channel file holds one `columns N` line and then one line a pin, `top COLUMN NET` or `bottom COLUMN NET`, with columns counted from 0. The router refuses a garbled line, a pin beyond the last column, a second pin on one side of a column and a net with one pin.

| command | does |
|---|---|
| `python -m irtile.router FILE ... --out DIR` | routes each channel, with its pins at the template's pin height in the rows on either side, and writes `NAME.gds` and the connection list `NAME.txt` |
| `python -m irtile.router.generate` | writes the test channels into `tests/cases/channels/`, where they are committed |

### Test channels

Each routable test channel sits between a row of inv_2 cells below and a flipped row of inv_2 cells above, with taps at both ends and at the template's spacing. The top row starts one site later, so that a column holds an inv_2 output below and an input above. Every channel net has one inv_2 output as its driver. The frame joins the two rows' n-wells and psdm across the channel, joins their VGND rails with a met2 strap over the left taps and their VPWR rails over the right taps, and labels each net at its driver. Unused inv_2 pins are ports of their own. The framed cell's schematic is written from the connection list, never from the layout, and `signoff run signoff/channels.toml` holds every framed channel to the kit's KLayout deck, Magic's rules and netgen LVS.

| channel | holds | columns | density | tracks | empty tracks | doglegs |
|---|---|---|---|---|---|---|
| straight | two nets that each go straight up their own column, and a trunk that crosses one of them | 12 | 1 | 1 | 0 | 0 |
| constrained | a chain of two vertical constraints | 14 | 3 | 5 | 2 | 0 |
| cycle2 | a cycle of two nets, broken by a dogleg | 12 | 2 | 5 | 2 | a at column 4 |
| cycle3 | a cycle of three nets, broken by a dogleg | 12 | 3 | 7 | 3 | a at column 4 |
| dense | random nets, each of one inv_2 output and one to three inputs of other inv_2 cells within 20 columns of it, seed 1 | 64 | 7 | 9 | 0 | 0 |

The figures are those that `make channels` printed at commit 8464ceb. The channels without a dogleg should use as many tracks as their density, apart from empty tracks. The dense channel misses that by two tracks, because the left-edge order puts a long trunk on the first track ahead of a short one that heads a constraint chain of three nets, and the open item `plan:router:dense_tracks` records it. The file `unroutable/cycle_two_pin.channel` holds two crossing two-pin nets, whose cycle no dogleg can break. It is not framed, and pytest expects the router's error naming both nets and both columns.

The fault `router_shared_track` of `signoff/channels.toml` lets every ready trunk take the current track, whatever its span. The faults check expects lvs of the dense channel to fail.

### Benchmark

`make bench-router` routes and draws random channels of the dense channel's kind at 100, 1,000 and 10,000 columns, five times each, and prints the median times. Where a channel holds a cycle that no dogleg can break, it first removes the bottom pin of the cycle's first column, and says how many it removed. The chain bound is the fewest tracks that the longest path of the constraint graph needs, two tracks a step. On commit 8464ceb, pinned to one core with `taskset -c 4 make bench-router`, it printed:

| columns | nets | density | chain bound | tracks | empty tracks | doglegs | pins removed | route (s) | draw (s) |
|---|---|---|---|---|---|---|---|---|---|
| 100 | 28 | 8 | 9 | 10 | 1 | 0 | 0 | 0.0021 | 0.0150 |
| 1,000 | 332 | 10 | 11 | 14 | 0 | 0 | 2 | 0.0233 | 0.1220 |
| 10,000 | 3,388 | 12 | 15 | 17 | 0 | 19 | 21 | 0.2960 | 1.1950 |

Routing and drawing together took 8.5 times as long for 1,000 columns as for 100, and 10.3 times as long for 10,000 as for 1,000, within the plan's 15 for each tenfold step.

## Macros

`irtile/tiler/` builds an N-bit ripple-carry macro from one adder cell. The macros of the plan have 8 bits.

| macro | slices | carry-in |
|---|---|---|
| rca8_fb | fa_fb_1 | pin CI |
| rca8_cfa | fa_cfa_1 | pin CI |
| rca8_fb_ci0 | fa_fb_1 | tied low by a tie cell's LO, no pin |

### Row

The macro is one row of the template. Its outline is the row, 3.33 um high and a whole number of 0.48 um sites wide, with the VGND and VPWR rails on its bottom and top edges like any cell. The row starts with a tap, and the slices follow in bit order. A tap goes in before any slice that would otherwise end more than 60 sites past the last tap, and a closing tap ends the row when its end lies more than 15 um from the nearest tap's centre. In rca8_fb_ci0 the tie cell stands between the first tap and slice 0.

Each slice's CO joins the next slice's CI through a met1 jumper on the carry track, track 4, with an L1M1_PR landing on each pin. CI is a met1 pin from the left edge to slice 0's CI on the same track, and CO a met1 pin from the last slice's CO to the right edge. In rca8_fb_ci0 the jumper runs from the tie cell's LO to slice 0's CI instead.

### Pins

Each slice's A, B and S stays where the slice has it. The tiler stacks L1M1_PR and M1M2_PR of the sky130hs technology LEF on the slice's access point and adds a met2 stub 0.14 um wide along the column, 0.37 um above and below the point. The M1M2_PR landing and the stub are the pin, so the block's router makes the connections.

| pin | layer | place |
|---|---|---|
| A[i], B[i], S[i] | met2 | over slice i's access point |
| CI (rca8_fb and rca8_cfa only) | met1 | left edge, carry track |
| CO | met1 | right edge, carry track |
| VPWR, VGND | met1 | top and bottom rails |

A slice's access points, in um from the slice's lower left corner, lie on the 0.48 um met2 pitch and the 0.37 um met1 tracks:

| adder | A | B | S |
|---|---|---|---|
| fa_fb_1 | 1.20, 1.665 | 3.60, 2.035 | 6.48, 0.555 |
| fa_cfa_1 | 1.20, 2.035 | 5.52, 2.035 | 6.96, 0.555 |

### Edge form

`--pins edge` keeps the earlier form for a block that wants the A, B and S buses in bus order on the top edge. A channel above the row, routed by the channel router, joins each slice pin to a met2 pin on the top edge. The top pins take only columns that hold no pin of a slice or of the tie cell, so the channel has no vertical constraint, and each bus spreads evenly over a run of such columns, with the two boundaries between the runs taken from a grid of 41 points as the pair that gives the least density, then the least trunk length. The row sits one site in from the left and right edges and one met1 pitch up from the bottom edge. The density of a top edge in bus order is at least N, so the channel's height grows with N. A row made wider than its cells, which happens only when the top pins need more columns than the row gives, takes decap_6 cells from the last slice while six sites are left and fill_1 in the rest.

`make channels` builds rca8_fb_edge, whose slices and connection list are rca8_fb's, and `signoff/channels.toml` holds it to drc, lvs, pex and the spec row `rca8_fb_edge_height`.

### Figures

`python -m irtile.tiler` and `python -m irtile.tiler --pins edge`, which `make` runs, printed these at commit f568e41. The area is the LEF outline, which is the figure that a floorplan spends. `signoff run` prints `area_um2` as the layout's bounding box instead, which takes in the outer halves of the rails and the n-well and implants past the row's ends (242.85 um2 for rca8_fb).

| macro | width (um) | height (um) | area (um2) | cells | before (um2) |
|---|---|---|---|---|---|
| rca8_fb | 63.36 | 3.33 | 211.0 | 8 fa_fb_1, 4 tap | 499.8 |
| rca8_cfa | 67.20 | 3.33 | 223.8 | 8 fa_cfa_1, 4 tap | 529.6 |
| rca8_fb_ci0 | 64.80 | 3.33 | 215.8 | 8 fa_fb_1, 4 tap, 1 tie | 511.0 |
| rca8_fb_edge | 64.32 | 7.77 | 499.8 | 8 fa_fb_1, 4 tap | |

The last column gives the earlier form's LEF outline at commit d61e630, whose 4.07 um channel was the most of its 7.77 um height.

### Views

The tiler writes each macro's GDS with its cells as references, a LEF, a structural Verilog netlist, a black-box Verilog module and a SPICE schematic. The Verilog, the black-box and the schematic come from the tiler's own connection list, never from the layout. The schematic holds the subcircuits of the cells that it uses. The structural Verilog instantiates the cells and includes nothing, so `verilog/` reads as one set, and the black-box module in `verilog/blackbox/` gives synthesis the macro's ports alone.

The LEF is CLASS BLOCK with no site. Each pin's shape lies on its own metal, and the rest of the li1, met1 and met2 is an obstruction with the pin shapes cut out. Each macro pin carries the antenna figures of the cell pins on its net.

`signoff/irtile.toml` lists the three macros with `row = false`, and gives the logic check each macro's Verilog with the models of its cells. Their LEF, Liberty, Verilog, black-box and schematic are committed in `lef/`, `lib/`, `verilog/`, `verilog/blackbox/` and `spice/`, and the rebuilt check compares them with a fresh build.

| fault | change | must fail |
|---|---|---|
| carry_jumper_dropped | no jumper between slices 3 and 4 | lvs of rca8_fb |
| a_pin_via_dropped | no via1 in the stack of A[5] | lvs of rca8_fb |
| access_one_landing | the access check keeps room for L1M1_PR alone, and the adders widen their met1 routes | drc of rca8_fb_edge, in `signoff/channels.toml` |
| macro_liberty_edges_swapped | the macro Liberty gives each output edge the other edge's delay | spec row rca8_cfa_co_rise, in `signoff/macros.toml` |

### Timing

`python -m irtile.tiler.timing`, which `make` runs after the cells' timing views, writes each macro's Liberty at both corners and its Verilog view. OpenSTA reads the structural Verilog that the tiler writes into `build/macros/`, links it to the cells' Liberty of the corner and writes a timing model with `write_timing_model` at each input slew of the adders' grid. The command merges the five models into tables over input slew and output load, groups the pins into their buses, adds each output's function and the two power pins, and takes the area from the LEF outline. The Verilog view in `verilog/` is the structural netlist with a specify block that holds the middle point of each tt table.

| item | value |
|---|---|
| files | `lib/NAME__tt_025C_1v80.lib` and `lib/NAME__ss_100C_1v60.lib`, one cell each |
| arcs | every input to every output that it reaches, 97 in rca8_fb and rca8_cfa and 88 in rca8_fb_ci0 |
| input slew | the adders' 0.01, 0.04, 0.15, 0.5 and 1.5 ns |
| output load | the adders' 0.0005, 0.002, 0.008, 0.025 and 0.08 pF |
| pin capacitance | the sum of the cell pins on the net, as OpenSTA writes it to 0.1 fF |

The model holds no internal power or leakage, since `write_timing_model` writes neither. OpenSTA's Verilog reader refuses a specify block, so a flow that times through the macro reads its Liberty and the black-box module, never `verilog/NAME.v`.

`signoff/macros.toml`, of kind models, judges the macros' Liberty on their extracted netlists. Its liberty check reads the files with OpenSTA and Yosys and holds pins, area, senses and the specify block to the other views. Its arcs check cannot serve here. For rca8_fb at tt_025C_1v80 it wrote 8 decks of 35 transients of about 1 us each and had run 58 of them after 22 minutes on eight cores, so the three macros at two corners would take hours on the two cores of CI. Each macro's `[[cell]]` entry therefore names the bench `benches/ripple.sp` in its place. The bench runs the three macros with A = 0xFF and B = 0, ripples CI (B[0] of rca8_fb_ci0) up and down with a 40 ps slew and 5 fF on every output, and `python -m irtile.study.ratio` prints the Liberty's CI to CO delay at the same slew and load over the measured one. Six spec rows hold each ratio between 0.9 and 1.1, the plan's agreement between OpenSTA and ngspice. The macros' logic check stays in `signoff/irtile.toml`, and `plan:arcs:NAME` rows in `signoff/pending` keep the arcs check open.

### In a block

A block uses a macro as a hard macro, placed like a wide cell.

| item | rule |
|---|---|
| grid | x a multiple of 0.48 um and y on a row boundary, so that the pins meet the met2 tracks and the rails meet the rows |
| orientation | R0 on a row whose bottom rail is VGND, MX on a flipped row |
| power | the platform's macro grid joins met4 to met5 only, so its `pdn.tcl` needs `add_pdn_connect -grid {CORE_macro_grid_1} -layers {met1 met4}` for the met4 straps to drop via stacks onto the rails |
| taps | `tapcell ... -halo_width_x 0 -halo_width_y 0` in the platform's tapcell script, and `MACRO_PLACE_HALO = 0 0` in the block's config.mk |
| synthesis | `verilog/blackbox/NAME.v` with the block's sources |
| timing | `lib/NAME__CORNER.lib` beside the platform's Liberty of the same corner |

The power, tap and orientation lines come from trials of the installed flow that the plan, irtile architecture, records in its section Tiler, and the project's routed block has not run them yet. A wrong orientation lays VGND on the VDD followpin, and neither pdngen nor the flow's power check reports it, while the LVS of the routed check does. The platform's tapcell cuts a macro with OpenROAD's default halo of 2 um, which in those trials cut three rows around a one-row stand-in macro of this form (681 um2 for a 211 um2 outline) and left short row stubs untapped, where an earlier trial found Magic latch-up errors. With a halo of 0 the same trial cut one row and kept every tap row whole.

### Installed command

`pip install .` installs the package with the schematics and function models of `cells/`, and gives the command `irtile`.

| command | does |
|---|---|
| `irtile macro --adder CELL --bits N --out DIR` | writes the macro's GDS, LEF, Verilog, black-box and schematic into DIR, with the function model of each cell that its Verilog instantiates |
| `irtile macro --adder CELL --bits N --tie-ci-low --out DIR` | the same, with the carry-in tied low and no CI pin |
| `irtile macro --adder CELL --bits N --pins edge --out DIR` | the same in the edge form, named with `_edge` |

CELL is fa_fb_1 or fa_cfa_1, and the macro is named rcaN_fb or rcaN_cfa, with `_ci0` when the carry-in is tied low. An unknown adder, an adder of the plan with no layout yet (fa_fb_2 and fa_hb_1), a bit count that is not a whole number of 1 or more, and an output folder that cannot be written each stop the command with status 1 and one line that names the input, and leave no view in the folder.

### Benchmark

`make bench-tiler` builds the fa_fb_1 macro of the stack form at 8, 32 and 128 bits, each size in its own process, three times, and prints the median wall time of building and writing the views, the peak resident set and its growth over the resident set after the imports. On commit f568e41, pinned to one core with `taskset -c 5 build/venv/bin/python -m irtile.tiler.benchmark`, it printed:

| bits | width (um) | height (um) | cells | time (s) | peak (MiB) | growth (MiB) |
|---|---|---|---|---|---|---|
| 8 | 63.36 | 3.33 | 12 | 0.135 | 50.8 | 1.6 |
| 32 | 251.52 | 3.33 | 44 | 0.458 | 51.9 | 2.6 |
| 128 | 1004.16 | 3.33 | 172 | 1.769 | 58.0 | 8.8 |

For four times the bits, the time grew 3.39 times from 8 to 32 bits and 3.86 times from 32 to 128, and the growth of the resident set 1.63 and 3.41 times, so the cost is linear in N. The peak includes the interpreter and the libraries, about 49 MiB.

## Tools

The project needs Python 3.11 with `venv`, GNU Make, the sky130A kit in `$PDK_ROOT/sky130A`, and the machine's tools Magic, Netgen, KLayout, ngspice, Icarus Verilog, OpenSTA and Yosys, and the sign-off command `signoff`. `signoff run signoff/irtile.toml` judges the library and `signoff run signoff/macros.toml` the macros' Liberty; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items, which `make` prints.

## Use

| command | does |
|---|---|
| `make` | installs the Python dependencies into `build/venv`, builds every view into `build/`, runs `signoff run` and prints `signoff/pending` |
| `make test` | installs the Python dependencies and runs pytest |
| `make views` | builds the LEF, Liberty, Verilog, black-box and macro schematic views and copies them into `lef/`, `lib/`, `verilog/`, `verilog/blackbox/` and `spice/`, where they are committed |
| `make lef` | builds the cells and the macros and copies their LEF into `lef/` |
| `make regression` | runs the adders' transition regression and its fresh-session check, and writes `build/reports/transitions.md` |
| `make study` | extracts the kit's `sky130_fd_sc_hd__fa_1` and `sky130_fd_sc_hd__decap_8`, then writes `reports/transitions.md`, `reports/carry.md`, `reports/ripple.md`, `reports/paper.md` and `reports/decap.md` |
| `make bench-char` | times the characterisation of inv_2 at tt in one session against one session a run, and prints the ratio |
| `make channels` | frames and routes the router's test channels, and builds rca8_fb_edge, into `build/channels/` |
| `make bench-router` | times the router on random channels of 100, 1,000 and 10,000 columns, and prints the ratios |
| `make macros` | builds the three 8-bit macros into `build/` |
| `make bench-tiler` | times the tiler on the fa_fb_1 macro at 8, 32 and 128 bits, and prints the ratios |

Every target installs the Python dependencies before it runs any of the project's commands. A target that needs the kit first checks `PDK_ROOT`, and stops with one line before it builds anything if `PDK_ROOT` is unset or holds no `sky130A`.

Each stage prints its wall time. `.ci/run` installs what it needs and runs `make test` and then `make`. At commit 3aa06d0 on a clean clone pinned to two cores with `taskset -c 2,3`, `.ci/run` took 1,325 s after its installs, of which pytest took 148 s, the macros 1.0 s, the test channels 1.5 s, characterisation 265 s, the timing views 4.1 s, the adder regression 30 s and `signoff run` of the four configurations 845 s. Within that run the logic check of the library took 649 s, most of it on the three macros, whose ngspice runs at two corners sample the macros' 17 or 16 inputs.

`make bench-char` runs serially on one core and prints a line every 10 runs of its second part. On a fresh clone of commit 7838619, pinned to one core with `taskset -c 7 make bench-char`, it took 774 s in all. Of that, one session took 7.3 s and one session a run 746.4 s, a ratio of 102.9.

## Views

| view | made by | committed |
|---|---|---|
| GDS | `python -m irtile.build`, into `build/gds/` | no |
| LEF and the site LEF | `python -m irtile.build`, into `build/lef/`, with ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on outputs read from the layout | `lef/`, by `make views` |
| schematic | written by hand | `cells/NAME.spice` |
| function model | written by hand | `cells/NAME.v` |
| extracted netlist | `signoff extract`, into `build/extracted/` | no |
| test channel GDS, schematic and connection list | `python -m irtile.router.frame`, into `build/channels/` | no; the channel files are committed in `tests/cases/channels/` |
| macro GDS | `python -m irtile.tiler`, into `build/gds/` | no |
| macro LEF and black-box | `python -m irtile.tiler`, into `build/lef/` and `build/verilog/blackbox/` | `lef/` and `verilog/blackbox/`, by `make views` |
| macro structural Verilog | `python -m irtile.tiler`, into `build/macros/` | no |
| macro Liberty and Verilog | `python -m irtile.tiler.timing`, into `build/lib/` and `build/verilog/` | `lib/` and `verilog/`, by `make views` |
| edge form GDS and schematic | `python -m irtile.tiler --pins edge`, into `build/channels/` | no |
| macro schematic | `python -m irtile.tiler`, into `build/spice/` | `spice/`, by `make views` |
| Liberty | `python -m irtile.characterise` and `python -m irtile.views.liberty`, into `build/lib/` | `lib/`, by `make views` |
| Verilog | `python -m irtile.views.verilog`, the function model with a specify block from the tt Liberty, into `build/verilog/` | `verilog/`, by `make views` |

The LEF writer traces each signal pin's net through the drawn li1, mcon, met1, licon and poly. ANTENNAGATEAREA is the area of poly over diffusion of every gate on the net, and ANTENNADIFFAREA the area of the source and drain diffusion that a licon of the net lands on. A pin that reaches both, such as the tie cell's HI and LO, carries both, and the writer refuses a pin whose layout reaches a gate or a diffusion that its schematic does not.

## Timing views

The characteriser measures each cell on the netlist that `signoff extract` writes, in ngspice sessions of one thread each. A session loads the `ss` section of the kit's combined models once and selects a corner with `alterparam corner_factor` (0 for tt, 1 for ss) and `reset`, then sets the temperature and supply. Sessions run side by side, one run folder each under `build/char/sessions/`, and a session fails on any ngspice error, ignored line or skipped command, on a missing measurement, and on an output that does not settle within 10 % of the rail that the function model gives. Expected outputs come from the function model, simulated in Icarus Verilog.

| item | value |
|---|---|
| libraries | `lib/irtile__tt_025C_1v80.lib` (tt, 25 C, 1.80 V) and `lib/irtile__ss_100C_1v60.lib` (ss, 100 C, 1.60 V) |
| input slew, single-stage cells | 0.01, 0.025, 0.06, 0.15, 0.35, 0.8 and 1.5 ns |
| output load, single-stage cells | 0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06 and 0.15 pF |
| input slew, adders | 0.01, 0.04, 0.15, 0.5 and 1.5 ns |
| output load, adders | 0.0005, 0.002, 0.008, 0.025 and 0.08 pF |
| input waveform | a straight ramp |
| delay threshold | 50 % |
| slew thresholds | 20 % and 80 % |
| largest time step | 5 ps |

The cells' and the macros' views cover these two corners alone. At the ss process and 1.60 V the adders are slower at -40 C than at 100 C, so ss_100C_1v60 does not bound a chip that may run cold.

An arc's delay at each point is that of the slowest side state of its sense, and its slew the largest. The sum output S of each adder has a positive-unate and a negative-unate arc from each input, since an input moves S the same way or the other way according to the other two. Its internal energy is the mean over side states of the energy drawn from the supply, less leakage and, for a rising output, the load's C V squared. An edge that moves two outputs gives each of them half of that energy. Pin capacitance is the charge from the input's source over the swing, at the middle slew and the smallest load, the largest over side states. Leakage is taken from an operating point at every input state, and the Liberty writer refuses a results file that lacks the leakage of any input state or holds one twice. The Verilog view's delays are the tt tables' middle points.

tap, fill_1 and decap_6 have no logic. Each has a bench in `benches/` whose spec rows in `signoff/irtile.limits.toml` bound its leakage and its capacitance between the rails, in place of the logic and arcs checks.

## Adder regression

`python -m irtile.characterise.regression`, which `make` runs after the timing views, takes every drawn adder through its 8 input states and its 24 single-input transitions in one ngspice session. The session loads the models once, runs all adders at tt, selects ss with `alterparam corner_factor` and `reset`, and runs them again. Each transition has a 40 ps input slew and 5 fF on S and on CO, and its outputs must settle at the rails that the function model gives. A second session loads the ss models on their own and repeats fa_fb_1's CI rise with A = 1 and B = 0. The delays of that transition to S and to CO must agree within 1 % between the two sessions, or the command fails. The report gives the delay of every transition at each corner.

## Study

`make study` writes five reports, each naming the command and the commit that made it. Run it on a committed tree.

| report | holds |
|---|---|
| `reports/transitions.md` | the adder regression above |
| `reports/carry.md` | CI to CO delay and the energy of a CI cycle of fa_fb_1, fa_cfa_1 and the kit's sky130_fd_sc_hd__fa_1 at tt and ss, with a 40 ps input slew and 5 fF on each output, and the three areas |
| `reports/ripple.md` | the carry ripple of the three macros on their extracted netlists at tt and ss, each case beside OpenSTA and the macros' Liberty beside ngspice, eight extracted kit fa_1 chained beside them, the energy of a carry-in cycle and the areas |
| `reports/decap.md` | the capacitance and leakage of decap_6 and the kit's sky130_fd_sc_hd__decap_8 between their rails at tt and ss, and their areas |
| `reports/paper.md` | the legible figures of Table 1 and the delay ranking of "High Performance Bridge Style Full Adder Structure", beside the same figures of our adders |

The carry table runs our adders on their extracted netlists and on their schematics, and the kit cell on its SPICE netlist and on the netlist that `signoff extract` gives for its layout. The kit cell is drawn with nfet_01v8 and pfet_01v8_hvt devices, and our adders with nfet_01v8_lvt and pfet_01v8. The paper's figures are printed for comparison only and are never a pass mark.

The carry table below comes from `make study` at commit 9702188, on the extracted netlists. Delays are the slower side state of each edge.

| cell | CI to CO rise, tt (ps) | fall, tt (ps) | rise, ss (ps) | fall, ss (ps) | CI cycle energy, tt (fJ) | area (um2) |
|---|---|---|---|---|---|---|
| fa_fb_1 | 237.8 | 270.5 | 396.3 | 386.2 | 102.2 | 25.57 |
| fa_cfa_1 | 168.2 | 154.7 | 265.1 | 219.2 | 92.1 | 27.17 |
| sky130_fd_sc_hd__fa_1 | 176.5 | 401.8 | 290.9 | 687.9 | 87.5 | 20.02 |

fa_fb_1 is slower than fa_cfa_1 on both edges at both corners, by 41 % to 76 %, because its CI passes three devices in series where the mirror's passes two. Against the kit's fa_1 it is slower on the rising edge and faster on the falling edge, and its slower edge is the faster of the two cells' slower edges at both corners.

Two stretch rows of `signoff/irtile.limits.toml`, read from `benches/carry.sp`, print fa_fb_1's CI to CO delay over fa_cfa_1's for each edge at each corner and gate nothing.

The adders' met1 routes were narrowed and partly moved at commit 31bedb5 for pin access, and `make study` has not been run since. The two stretch rows moved by less than 0.3 % between `make` at commit 7838619 and `.ci/run` at commit 10ed4c6, and the tt Liberty's CI to CO delays at 40 ps and 2 fF fell by about 1 % in both adders.

### Carry ripple

`python -m irtile.study.ripple` runs one ngspice session that loads the models once and holds the extracted rca8_fb, rca8_cfa and rca8_fb_ci0 and a chain of eight extracted sky130_fd_sc_hd__fa_1, each CO driving the next CIN with no wire. Each macro and the chain ripple CI up and down with A = 0xFF and B = 0 and with A = 0 and B = 0xFF, and rca8_fb_ci0 ripples B[0] with A = 0xFF and B[7:1] = 0. Each case is timed to CO and to S[7] at tt_025C_1v80 and then at ss_100C_1v60, through the characteriser's corner switch, with the characteriser's 40 ps ramp and 5 fF on every output. The macros also run with A = 0x7F, which holds bit 7, since a Liberty arc into S[7] may come from that path.

OpenSTA times the same path of every macro case on the tiler's structural Verilog with the cells' Liberty of the corner, with the pattern set by `set_case_analysis`. Each case must agree with ngspice within 10 %, and the command prints each miss with its key in `signoff/pending`. The report also reads the macros' own Liberty at 40 ps and 5 fF for each output edge, beside the slowest ngspice case of that edge.

`python -m irtile.study.ripple --report reports/ripple.md`, the line of `make study` that writes the report, gave these slowest cases at commit 791a4cc, each an edge that ends on S[7].

| corner | rca8_fb (ps) | rca8_cfa (ps) | rca8_fb / rca8_cfa | rca8_fb_ci0 (ps) | eight kit fa_1 (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2297.1 | 1773.8 | 1.295 | 2277.6 | 3428.5 |
| ss_100C_1v60 | 3692.7 | 2831.3 | 1.304 | 3489.0 | 5935.1 |

After extraction the bridge macro is not faster than the mirror macro. Its slowest ripple is 30 % longer at both corners, in line with the single cells' CI to CO delays, and both macros ripple faster than the chain of the kit's fa_1, whose falling carry is slow. All 52 macro cases agree with OpenSTA within 6.8 %, and the macros' Liberty delays meet ngspice within 4.4 % on every edge into CO and S[7]. The study compares no output transition, and the Liberty's output transitions fail the arcs check's bound of 5 % or 2 ps at small loads. At 40 ps and 5 fF, rca8_cfa's CO fall at ss_100C_1v60 and rca8_fb's S[7] rise at tt_025C_1v80 are shorter in the Liberty than in ngspice. The run took 1,131 s of one core.

The design review and the test or run that covers each of its findings are in `doc/design_review.rst`.

## Licence

irtile is released under the Apache License 2.0, the licence of the SKY130 kit. Its text is in `LICENSE`.
