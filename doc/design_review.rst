Design review findings
======================

This table lists the findings of the design review of the architecture in the review's order, followed by two cases that a second reading of the plan found without simulating anything, one case that the characteriser's time-step runs found, four cases that drawing the adders found, one case that the carry table found, one case that a CI run found, one case that a trial of the installed flow found, one case that a random fault draw found, two cases that the router's test channels found, one case that the tiler's issue named, two cases that the tiler's benchmark found, three cases that a trial of rca8_fb as a hard macro in a block found, two findings of the later review of the one-row macro, one case that a random fault draw on the macros found, five cases that the macros' timing views found, and two cases that measurements of the tap and decap_6 found. Each row names the test, the run or the row of the project's list of open items that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Switching a session from tt to ss by altering the ``sw_`` parameters drops those that carry a Monte Carlo term with only a note in the log, so ss delays come out fast. A temperature set before ``reset`` is also lost.
     - Serious
     - Load the ``ss`` section once and select the corner with ``alterparam corner_factor`` and ``reset``, then set temperature and supply. One transition is repeated in a fresh ss session and must agree within 1 %.
     - ``tests/test_characterise.py`` runs one inv_2 transition at ss after tt in one session and again in a fresh session that loads the ss section at 100 C and 1.60 V, and holds the two delays within 1 %. ``make`` runs ``python -m irtile.characterise.regression``, which repeats fa_fb_1's CI rise with A = 1 and B = 0 in a fresh ss session after the regression's own switch from tt, and fails when a delay to S or CO differs by more than 1 %.
   * - When a column has one net on top and another below, the router puts the second net on the next track, and the via landings of the two nets break m1.2 and m2.2.
     - Serious
     - A subnet keeps one empty track below every predecessor with which it shares a column. A test channel with such a column must pass both decks.
     - ``irtile/router/route.py`` places a trunk two tracks below each predecessor. ``tests/test_router.py`` holds a successor two tracks below, never one, and measures the via1 landings of every constrained column of every test channel against m1.2 and m2.2. ``signoff run signoff/channels.toml`` passes drc of the constrained, cycle2, cycle3 and dense channels, each of which holds constrained columns.
   * - A column with the same net on top and bottom adds an edge from the net to itself, which the router takes for a cycle that no dogleg can break.
     - Serious
     - Such a column adds no edge and is drawn as one met2 wire through the channel. A test channel holds such a column.
     - ``tests/test_router.py`` gives such a column and finds no edge, and finds the net's met2 running from one pin to the other. The straight test channel holds two such columns and passes drc and lvs in ``signoff run signoff/channels.toml``.
   * - Top-edge pins in bus order placed on slice-pin columns make cycles of two-pin nets in the macro's channel. Doglegs at pin columns cannot break them, so no macro is built.
     - Serious
     - The tiler puts top-edge pins only on columns that hold no slice pin, so the macro's channel has no vertical constraint.
     - ``tests/test_tiler.py`` finds no top pin on a pin column of a slice or of the tie cell, and no constraint edge, for each adder at 1, 2, 3, 8 and 13 bits, and routes each channel in as many tracks as its density at 1, 2, 8 and 16 bits. ``signoff run signoff/irtile.toml`` passes drc and lvs of rca8_fb, rca8_cfa and rca8_fb_ci0.
   * - ngspice reports an ``alter`` of a missing device or a garbled netlist line only in its log and exits with 0, so a wrong measurement passes.
     - Serious
     - A session fails on any log line that begins with "Error", on any ignored line or skipped command, and on any missing measurement. Tests give a garbled line and a misspelled load, and both must fail.
     - ``tests/test_characterise.py`` gives a garbled netlist line, an ``alter`` of a load that does not exist, a missing model file and an output that never moves, and each run must fail. It also holds each log pattern and a garbled or missing result line.
   * - The channel that no dogleg can break has no layout, so listing it for sign-off makes the run fail on a missing GDS.
     - Minor
     - Only routable channels are listed for sign-off. The unbreakable channel is a pytest case that expects the router's error with the nets and columns named.
     - ``signoff/channels.toml`` lists the five routable test channels. ``tests/test_router.py`` routes ``tests/cases/channels/unroutable/cycle_two_pin.channel`` and expects the error with nets a and b and columns 2 and 8, and holds that the router's command then writes nothing.
   * - A macro whose first carry-in is tied low and also brought out as a CI pin shorts that pin to the tie cell's LO, and the ripple bench cannot drive it.
     - Minor
     - rca8_fb and rca8_cfa keep CI as a pin. rca8_fb_ci0 ties it low through the tie cell and has no CI pin.
     - ``tests/test_tiler.py`` finds no CI port, no CI pin in the LEF and no CI in the Verilog module's ports of the tied macro, the tie cell's LO on the net of slice 0's CI, and a jumper over both pins. ``signoff run signoff/irtile.toml`` passes lvs and logic of rca8_fb_ci0 against its schematic and Verilog.
   * - The characteriser took its expected outputs from a Verilog model written from the Liberty that the characteriser makes, so a new cell could never be characterised.
     - Minor
     - Each function is stated once by hand as a Verilog model without delays, and the specify block is added from the Liberty afterwards.
     - ``irtile/characterise/function.py`` simulates ``cells/NAME.v`` in Icarus Verilog for the expected outputs, with its cases in ``tests/test_function.py``. ``irtile/views/verilog.py`` writes ``verilog/NAME.v`` from the function model and the tt Liberty, and the logic, liberty and rebuilt checks of ``signoff run signoff/irtile.toml`` read it.
   * - Seven by seven tables for every cell at two corners, run with a time step fine enough for accurate delays, did not fit the 60-minute CI budget.
     - Minor
     - The adders use five by five tables. The largest time step is stated and held within 0.5 ps of a 1 ps run. The stage budget counts the installs and the regression and leaves slack for a slower machine.
     - ``irtile/characterise/library.py`` gives the adders the five by five grid. ``tests/test_characterise.py`` holds one delay at the largest step within 0.5 ps of a 1 ps run. ``make`` prints the characterisation stage's wall time. In ``.ci/run`` on two cores at commit 98e5540, the characterisation of all seven cells at both corners, 2,596 transients with both adders, took 216.8 s, and the adder regression 22.4 s.
   * - The worst carry ripple was to be timed on CI rising with one input pattern. On CI falling the bridge charges CON through three series PMOS devices where the mirror gate uses two, and the opposite pattern uses the bridge's other path, so one edge can name the wrong macro faster.
     - Serious
     - Time CI rising and falling, each with A = 0xFF, B = 0 and with A = 0, B = 0xFF. Report the slowest case of each macro and compare OpenSTA on that same edge.
     - The ripple bench is not written yet. The pending row ``plan:study:ripple_both_edges`` holds it.
   * - The kit's ``sky130_fd_sc_hd__fa_1`` was to be timed on its SPICE netlist, without wiring capacitance, against extracted irtile adders, which favours the kit cell. No energy comparison with it was planned.
     - Serious
     - Extract the kit adder's layout with ``signoff extract`` and the same settings as irtile's cells, simulate that netlist, and give its area and energy beside ours.
     - ``python -m irtile.study.carry``, which ``make study`` runs, simulates the kit adder on its SPICE netlist and on the netlist that ``signoff extract`` gives for its layout, and ``reports/carry.md`` gives its area and the energy of a CI cycle beside ours. ``tests/test_carry.py`` holds one edge and the cycle energy of fa_fb_1 against hand estimates.
   * - A largest step of 10 ps, which the plan's timings assumed, moved inv_2's output slews by up to 2.9 ps from a 1 ps run, past the 2 ps that the arcs check allows on a small slew.
     - Minor
     - The largest step is 5 ps, which kept delays within 0.24 ps and slews within 0.74 ps of the 1 ps tables at both corners. The adders' characterisation costs about twice the plan's estimate.
     - ``python -m irtile.characterise inv_2 --step S`` for S of 1, 5 and 10, at commit bebb7e5, gave the three sets of tables. ``tests/test_characterise.py`` holds the delay that moved most.
   * - The pin access check kept cell met1 clear of an mcon landing turned across the track. The platform's default via L1M1_PR runs along the track, so the check refused met1 on the next track that the router's own via would clear, and no routing of an adder left room for pins A and B.
     - Serious
     - The check takes the landing of L1M1_PR from the sky130hs technology LEF, 0.145 um along the track and 0.115 um across it, with m1.2 around it.
     - ``tests/test_primitives.py`` holds met1 just inside and just outside the landing along the track and on the next track.
   * - Where a wider device follows a narrower one in a strip, a diffusion that stopped at the contact centre passed its gate by less than poly.7, and one that reached the contact's far edge came within poly.4 of the next gate. Magic reported both on fa_fb_1.
     - Serious
     - Each device's diffusion passes its gate by poly.7 on both sides, which keeps poly.4 to the next gate.
     - ``tests/test_adder.py`` measures the wider diffusion against both gates. The drc check of ``signoff run signoff/irtile.toml`` passes fa_fb_1 and fa_cfa_1.
   * - In fa_cfa_1, SN ends one strip and starts the next. Two n to p straps of that one net, 0.11 um apart on either side of the break, broke li.3 and ct.2, since the rules do not ask which net a shape belongs to.
     - Minor
     - One strap on the break column joins both contacts.
     - The drc check of ``signoff run signoff/irtile.toml`` on fa_cfa_1.
   * - fa_fb_1 needs 16 sites, one over its aim of 15.
     - Minor
     - None yet. A search run apart from the build found no order of three strips in 15 sites whose straps, pins and routes fit, and the 16-site layout was kept.
     - The pending row ``plan:area:fa_fb_1`` and the expected failure in ``tests/test_adder.py``.
   * - fa_fb_1 was sized on its schematic, which has no diffusion or wiring capacitance. On its extracted netlist at tt its CI to CO delay is 237.8 ps rising and 270.5 ps falling, against 161.8 ps and 173.8 ps on the schematic, and fa_cfa_1 with the same widths takes 168.2 ps and 154.7 ps. The bridge's CI passes three devices in series where the mirror's passes two.
     - Serious
     - None yet. A sweep on extracted netlists needs a layout of each sizing, and drawing the adder tables at other widths has not been tried.
     - The stretch rows ``carry_rise_bridge_over_mirror`` and ``carry_fall_bridge_over_mirror`` of ``signoff run signoff/irtile.toml`` print the ratio at each corner, and ``reports/carry.md`` gives both netlists of each adder.
   * - Each session was to run one thread, and the characteriser set OMP_NUM_THREADS=1 for it. ngspice ignores that variable and takes its OpenMP thread count from its own ``num_threads``, 2 unless set. Two sessions pinned to two cores then ran four spinning threads, and a CI run's characterisation stalled. The same inv_2 deck, run twice side by side on two cores, finished 4 runs in 20 s against 200 with one thread each.
     - Serious
     - Every session deck, and the sizing deck, sets ``num_threads=1`` in its control block before its first analysis. The Liberty files rebuilt to the same digits, and the characterisation of all seven cells took 7.1 minutes of processor time against 17.4 before.
     - ``tests/test_characterise.py`` holds the line before the deck's first analysis, and ``make`` prints the characterisation stage's wall time.
   * - The router reaches a pin from met2 through L1M1_PR and M1M2_PR stacked on its access point. M1M2_PR's met1 landing is 0.26 um across the track, and the adders' 0.23 um met1 routes on both neighbouring tracks passed 0.125 um from it, under m1.2. A trial of the installed flow on a block of four fa_fb_1 and four fa_cfa_1 left 17 m1.2 markers in the kit's deck, each at a via1 on a B pin, and the pin access check kept room only for L1M1_PR.
     - Serious
     - The access check keeps room for the met1 landings of both vias and accepts met1 of the pin's own net where it merges with the landing, which the LEF then lists with the pin. Adder met1 routes are 0.14 um wires with 0.23 um landings only around their mcons. B's route in both adders, and A's in fa_fb_1, runs on its pin's track through the access point, and fa_cfa_1 joins its first two B gate contacts on li1 at the gate-contact height.
     - ``python -m irtile.access`` draws a test cell for each pin of inv_2 and tie with the two vias and a met2 wire past the top edge, and ``signoff run signoff/access.toml`` holds the four to both decks and LVS. The macros stack both vias on every A, B and S pin of their slices, and drc and lvs of rca8_fb, rca8_cfa and rca8_fb_ci0 in ``signoff run signoff/irtile.toml`` hold the adders' pins. The fault ``access_one_landing`` must fail drc of rca8_fb_edge, which carries the same stacks on its B pins. ``tests/test_primitives.py`` holds met1 just inside and outside each landing and a route of the pin's own net, and ``tests/test_adder.py`` the width of the routes.
   * - A results file that lacked the leakage of one input state passed the Liberty writer, which wrote the states it was given and their mean as the cell's leakage. A random fault draw at commit 7838619 left out one state of fa_fb_1, and the arcs check, which compares at most three states, did not see it.
     - Serious
     - The Liberty writer refuses a cell whose results lack any of its input states or hold one twice, and names the results file and each missing state.
     - ``tests/test_liberty.py`` gives the writer an adder's results without the state A = 1, B = 0, CI = 1, drops each of the eight states in turn, and drops either state of inv_2, and each must fail. A full set of states passes.
   * - The constrained left-edge rule fills the first track in order of left edge, so a long trunk can take it ahead of a short one that heads a chain of constraints. The dense test channel, which has no vertical cycle, takes 9 tracks against its density of 7 with no track left empty.
     - Minor
     - None yet. The plan names the rule, and a different order of placement has not been tried.
     - The pending row ``plan:router:dense_tracks`` and the expected failure in ``tests/test_router.py``.
   * - The dense channel's generator let a driver take the input of its own inv_2 as a load, which tied three inverters' input to their output.
     - Minor
     - A driver's loads are drawn from the inputs of other inv_2 cells.
     - ``tests/test_router.py`` finds no net of the dense channel on both pins of one inverter.
   * - Output pins carried no ANTENNADIFFAREA and input pins took ANTENNAGATEAREA from the schematic, so the flow's antenna repair saw every output as a bare gate load.
     - Minor
     - The LEF writer traces each pin's net through the drawn layers and writes the gate area and the diffusion area that it reaches. A macro pin carries the figures of the cell pins on its net.
     - ``tests/test_antenna.py`` compares inv_2's A and Y with a hand calculation from the finger widths and the drawn drain length. ``tests/test_tiler.py`` compares four macro pins with the slice's figures, and ``tests/test_macro_antenna.py`` recomputes every signal pin of every committed macro LEF from its cells' LEF and its schematic.
   * - The macro LEF merged all of the macro's li1, met1 and met2 at once to write the obstruction, which took 0.41 s at 128 bits and 16.4 s at 512 bits, growing faster than the square of N.
     - Minor
     - Each cell's metal is merged once and copied to its places, and only the top cell's own wiring and, in the edge form, the channel are merged across the macro.
     - ``make bench-tiler`` prints the time of each size and the ratios.
   * - The top edge in bus order needs a channel of at least N tracks, since at the boundary between the A and B runs every A net whose slice lies right of it and every B and S net whose slice lies left of it cross. The macro's height grows with N and its area with the square of N, and at 8 bits the channel is taller than the row. rca8_fb's outline was 499.8 um2, 2.37 times its row of slices and taps.
     - Serious
     - The macro is one row. Each slice's A, B and S is a met2 pin over a via stack at the slice's access point, and rca8_fb's outline is 211.0 um2. The bus-order form stays as ``--pins edge``, and the tiler takes its pin boundaries that give the least density on a grid of 41 points.
     - ``tests/test_tiler.py`` holds the one-row outline and each stack pin on its slice's access point, and compares the edge form's boundaries with every placement of a small channel in both orientations. ``signoff run signoff/channels.toml`` holds rca8_fb_edge to drc, lvs and the spec row ``rca8_fb_edge_height``.
   * - The macro was 7.77 um high, 2.33 rows, and as CLASS CORE on the hs site detailed placement failed.
     - Serious
     - The macro is one row, 3.33 um high, with its rails on its bottom and top edges, and stays CLASS BLOCK.
     - ``tests/test_tiler.py`` holds the height and the rails of each macro.
   * - The macro's Verilog included the cell models without guards, so ``iverilog verilog/*.v`` stopped on a missing include or on 14 duplicate modules, and synthesis needed the macro named as a black box.
     - Minor
     - The structural Verilog includes nothing, the signoff configuration gives the logic check each macro's file with its cells' models, and the tiler writes a black-box module of each macro into ``verilog/blackbox/``.
     - ``tests/test_verilog_set.py`` compiles every file of ``verilog/`` as one set with a netlist of every cell and macro and simulates it, and elaborates each macro through its black-box.
   * - The macro's supplies are met1 rails, and the platform's macro grid joins met4 to met5 only, so the floorplan of a block stopped on ``PDN-0233``.
     - Serious
     - The README gives the line ``add_pdn_connect -grid {CORE_macro_grid_1} -layers {met1 met4}`` for the platform's ``pdn.tcl``.
     - The README's table of rules for a block. The routed block, which the pending row ``plan:block:flow`` holds, will run it.
   * - The platform's tapcell cuts a macro with OpenROAD's default 2 um halo, which removed three rows around a one-row stand-in macro (681 um2 for a 211 um2 outline) and left untapped stubs in rows that it does not occupy.
     - Serious
     - The README gives ``tapcell ... -halo_width_x 0 -halo_width_y 0`` for the platform's tapcell script and ``MACRO_PLACE_HALO = 0 0`` for the block. At halo 0 one row was cut and every tap row stayed whole.
     - The README's table of rules for a block. The routed block, which the pending row ``plan:block:flow`` holds, will run it.
   * - "y on a row boundary" allows a supply short. A stand-in macro placed R0 on a flipped row laid its VGND rail on the VDD followpin, and neither pdngen nor the flow's power check reported it.
     - Serious
     - The README states the orientation, R0 on a row whose bottom rail is VGND and MX on a flipped row, and names the routed check's LVS as what finds a wrong one.
     - The README's table of rules for a block. The routed check's LVS on the routed block, which the pending row ``plan:block:flow`` holds, will cover it.
   * - A random fault draw at commit 6cc3ce3 found three survivors on the macros. A macro LEF one site short of its layout, with CO's pin past the outline, passed signoff's lef item. A halved ANTENNAGATEAREA and an added ANTENNADIFFAREA on an input of the committed rca8_cfa LEF passed every check. The tests built only 3-bit macros, so faults on bits 3 to 7 reached sign-off alone.
     - Serious
     - Tests hold every signal pin and obstruction of every committed LEF inside its SIZE, recompute every macro pin's antenna figures, and build the 8-bit macros. The lef item's miss stands as a ``tool:`` row.
     - ``tests/test_lef_outline.py``, ``tests/test_macro_antenna.py`` and ``tests/test_verilog_set.py``, and the pending row ``signoff:lef:block_size``.
   * - signoff's arcs check of rca8_fb at tt_025C_1v80 wrote 8 decks of 35 transients of about 1 us each and had run 58 of them after 22 minutes on eight cores. The three macros at two corners cannot be judged within CI's hour on two cores.
     - Serious
     - The macros' Liberty stands in ``signoff/macros.toml``, whose liberty check judges it, and each macro names ``benches/ripple.sp`` in place of the arcs check. Its spec rows hold the Liberty's CI to CO delay within 10 % of ngspice on the extracted macro. The arcs items stay open as ``tool:`` rows.
     - ``signoff run signoff/macros.toml``, the fault macro_liberty_edges_swapped, and the pending rows ``plan:arcs:rca8_fb``, ``plan:arcs:rca8_cfa`` and ``plan:arcs:rca8_fb_ci0``.
   * - ``write_timing_model`` writes tables over the output load alone, at the input transition that the design sets, and OpenSTA 3.1.0 leaves out the semicolon after the cell's area.
     - Moderate
     - ``python -m irtile.tiler.timing`` writes one model at each input slew of the adders' grid and merges them into tables over slew and load, refusing models whose pins, arcs, senses or loads differ. It adds the semicolon before it parses a model.
     - ``tests/test_macro_timing.py`` reads a model case without the semicolon, merges five models and refuses four, an extra arc and a changed sense. The liberty check of ``signoff run signoff/macros.toml`` reads the merged files.
   * - A Liberty arc into S[7] is the slower of the carry through bit 7 and the carry into a bit 7 that holds its sum. The plan's patterns time only the first, so rca8_cfa's CI to S[7] rise at ss_100C_1v60 read 20 % above ngspice in a first run of the ripple bench.
     - Moderate
     - The ripple bench also runs each macro with A = 0x7F and B = 0, which holds bit 7, and compares each Liberty arc with the slowest pattern of its edge.
     - ``tests/test_ripple.py`` holds the extra cases, and ``reports/ripple.md`` gives the Liberty comparison.
   * - OpenSTA's Verilog reader refuses the specify block that signoff's liberty check asks of the macro's Verilog view.
     - Minor
     - OpenSTA reads the tiler's structural Verilog in ``build/macros/``, and the committed view carries the specify block. The README says that a flow reads the macro's Liberty and black-box module.
     - ``tests/test_ripple.py`` times rca8_fb with OpenSTA on the tiler's structural Verilog, and ``tests/test_verilog_set.py`` holds the committed view to it with the specify block set aside.
   * - At small loads the macros' Liberty output transitions fall below ngspice's by over 5 % and 2 ps.
     - Moderate
     - None yet. Nothing compares transitions, since the arcs check cannot finish within CI's hour.
     - Pending rows ``plan:arcs:rca8_cfa`` and ``plan:arcs:rca8_fb``.
   * - irtile's tap ended its p-tap's psdm at y = 1.28 um, and the kit's hs fill_1 and decap_4 start theirs at 1.655 um, 5 nm under the well edge. With those cells named in ``library.abuts``, the abutment check failed 12 psdm.1 spacings of 0.375 um.
     - Serious
     - The template states the implant edges that it keeps for neighbours, the lowest psdm at 1.655 um and the highest nsdm at the well edge, and the tap ends its psdm psdm.1 below the first. ``library.abuts`` names eight hs cells.
     - The abutment check of ``signoff run signoff/irtile.toml``. The fault tap_implant_at_well_edge fails it, though the faults check cannot register that (the pending row ``irtile:faults:tap_implant_at_well_edge``), and ``tests/test_tap_implant.py`` plants the same fault in a copy.
   * - decap_6 held 9.5 fF in 9.59 um2 (1.00 fF/um2) with 0.15 um gates, where the kit's hd decap_8 holds 3.48 fF/um2 with gates near 3 um.
     - Moderate
     - decap_6 is redrawn as one nfet and one pfet of 2.08 um gates, whose contact rows sit side by side between the devices. It holds 32.77 fF at tt (3.42 fF/um2). The last 2 % stands open, since the template's bands leave no more gate.
     - The spec row decap_6_cap, the goal decap_6_cap_per_area, the fault decap_n_gate_open, ``tests/test_decap.py`` against the oxide estimate, and the pending row ``irtile:goals:decap_6_cap_per_area``.

The design review of the architecture also names items that it checked and found sound. Of these, tests/test_template.py holds the tap spacing and tests/test_tiler.py holds it on the rows of 1 to 40 slices of each adder, tests/test_primitives.py holds the 0.42 um model bin as the narrowest finger drawn, and irtile/template.py with its test holds the platform's track plan. The drc check of ``signoff run signoff/irtile.toml`` runs the kit's rules, the lvtn rules among them, on the seven drawn cells, each drawn inside areaid.standardc. The rebuilt check of ``signoff run signoff/irtile.toml`` compares the committed Liberty with the one just built, and the characteriser lists leakage states in the counting order of their input levels. ``tests/test_sizing.py`` simulates the schematics of fa_fb_1 and fa_cfa_1 at all eight input states against their function models, which holds the bridge networks with the same network in the pull-up, and the lvs check matches both layouts to those schematics. fa_cfa_1 is drawn in 17 sites.
