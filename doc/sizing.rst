Sizing of the bridge adder
==========================

The carry-in of fa_fb_1 drives the bridge device x5 of the carry gate. When A and B differ, CI switches CO through
x5 and two other devices in series, in the nfet network and in the pfet network alike, so this path sets the
ripple time of a macro. The sweep keeps all five nfets of a bridge gate at one width and all five pfets at
another, so widening x5 and the devices in series with it widens the whole carry gate. The sweep therefore varies
the widths of the carry gate, the sum gate and the CO inverter, and measures the CI to CO delay of each sizing.

Conditions
----------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Netlist
     - The schematic, one copy of the subcircuit for each sizing, no wiring capacitance
   * - Corner
     - tt, 25 C, 1.80 V
   * - Input slew
     - 40 ps from 20 % to 80 %, on CI
   * - Load
     - 5 fF on S and 5 fF on CO
   * - Delay
     - From CI at 50 % to CO at 50 %
   * - Side states
     - A = 1, B = 0 and A = 0, B = 1, each edge starting from its own operating point
   * - Largest time step
     - 1 ps
   * - S inverter
     - n 0.52 um, p 0.84 um in every row

Each delay in the table is the worse of the two side states. In the same run, whose log the command leaves in
``build/sizing``, A = 1, B = 0 was the worse state for both edges of every row, by at most 3.1 ps.

Results
-------

The table below was printed by ``python -m irtile.characterise.sizing`` at commit dc99772. Widths are in um,
nfet before pfet.

===  =========  =========  ===============  ==================  ==================
row  carry n/p  sum n/p    CO inverter n/p  CI to CO rise (ps)  CI to CO fall (ps)
===  =========  =========  ===============  ==================  ==================
1    0.42/0.42  0.42/0.42  0.42/0.42        164.5               301.4
2    0.64/1.00  0.42/0.42  0.52/0.84        121.1               200.9
3    0.64/1.00  0.64/1.00  0.52/0.84        138.1               241.9
4    0.64/1.00  0.42/0.42  0.82/0.64        137.3               184.8
5    0.52/1.00  0.42/0.42  0.82/0.64        152.6               177.1
6    0.47/1.00  0.42/0.42  0.82/0.64        161.8               173.8
7    0.42/1.00  0.42/0.42  0.82/0.70        169.5               172.3
===  =========  =========  ===============  ==================  ==================

The fall is the slower edge in every row, because CON rises through three pfets in series. Taking the carry gate to
its width limits (row 2) shortens the rise by a quarter and the fall by a third. Widening the sum gate as well (row
3) slows both edges again, since its x2 and x3 gates load CON. A CO inverter with a wider nfet and a narrower pfet
(row 4) moves delay from the fall to the rise. Narrower carry nfets (rows 5 to 7) take drain capacitance off CON
and shorten the fall further while the rise lengthens.

Chosen sizing
-------------

CO follows CI without inversion, so a ripple through the macro repeats one edge at every slice and the slower edge
sets its time. Row 7 has the shortest slower edge of the sweep. Row 6 is chosen. Its fall is 1.5 ps (0.9 %) longer
than row 7's, and its rise is 7.7 ps shorter. The carry pfets, which carry the slower edge, stay at their 1.0 um
limit. The carry nfets stop at 0.47 um, because each step wider shortens the rise, which is already the faster
edge, and lengthens the fall.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Group of fa_fb_1
     - nfet width (um)
     - pfet width (um)
   * - Carry gate, XCARRY_N1 to N5 and P1 to P5
     - 0.47
     - 1.0
   * - Sum gate, XSUM_N1 to N5 and P1 to P5
     - 0.42
     - 0.42
   * - CO inverter, XCO_N and XCO_P
     - 0.82
     - 0.64
   * - S inverter, XS_N and XS_P
     - 0.52
     - 0.84

The sum gate stays at the narrowest width because every width it gains adds load to CON. Its own delay to S was
not part of the sweep.

The mirror adder fa_cfa_1 takes the same widths gate for gate (carry gate n 0.47 um and p 1.0 um, sum gate n and p
0.42 um, and the same two inverters), so its 28 devices hold 16.05 um of gate width against 14.37 um in the 24 of
fa_fb_1.

Scope
-----

The sweep ran on the schematic netlist at tt only. The extracted netlists, the ss corner, the CI to S path and
the delay of fa_cfa_1 were not measured here.

After extraction
----------------

The carry table of ``make study`` at commit 9702188 (``python -m irtile.study.carry``, the same slew, load and side
states, and a largest time step of 5 ps) runs the chosen sizing on the extracted netlists and on the schematics.
Delays are the slower side state of each edge, in ps.

========  =========  ================  ================  ================  ================
cell      netlist    rise, tt          fall, tt          rise, ss          fall, ss
========  =========  ================  ================  ================  ================
fa_fb_1   schematic  161.8             173.8             262.1             243.4
fa_fb_1   extracted  237.8             270.5             396.3             386.2
fa_cfa_1  schematic  120.0             99.6              182.5             137.0
fa_cfa_1  extracted  168.2             154.7             265.1             219.2
========  =========  ================  ================  ================  ================

Extraction adds diffusion and wiring capacitance and lengthens fa_fb_1's CI to CO delay by 47 % rising and
56 % falling at tt. With the same widths gate for gate, fa_cfa_1 is faster than fa_fb_1 on both netlists and at
both corners, since its CI passes two devices in series where the bridge's passes three. The sweep above did not
see this, because it ran on the schematic and left the mirror adder out. A sweep on the extracted netlists needs
a layout of each sizing and has not been run.
