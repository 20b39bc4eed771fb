Slice template
==============

Every imshift cell is a slice of the same outline, drawn to sit on the core side
of one I/O pad.
Any slice abuts any other along the inner edge of the pad ring, and a row of
kit standard cells placed R0 above a slice shares its VSS rail.
The numbers below are read by the generators from ``src/imshift/template.toml``,
which is the single copy; ``tests/test_slices.py`` draws imshift_tap and
imshift_dvf4 and reads every outline, rail, well, tie row and pin value back
from the layout, and reads the rails and pins back from every other slice,
imshift_down's A at the pad edge and X at the core edge among them.
All values are in um, with y = 0 on the pad edge and y = 11.34 on the core edge.

Outline
-------

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Item
     - Value
     - Set by
   * - Width
     - 80.00
     - ``SIZE 80.000 BY 180.000`` of sg13g2_IOPadAnalog in the kit's
       ``sg13g2_io.lef``, so one slice sits on one pad. The kit's other pads
       have the same size. ``imshift.template`` reads it at every build and
       refuses a template that differs.
   * - Height
     - 11.34
     - Three rows of the kit's standard cells (``SIZE 1.44 BY 3.78`` of
       sg13g2_inv_1 in ``sg13g2_stdcell.lef``). It holds the hv PMOS row in
       the VDDH well, the hv NMOS row, the VDD island and an lv NMOS row with
       their ties, and stays under the 15.12 um of four rows.

Rails
-----

All three rails are Metal1 pins that run the full width, so abutting slices
join them without any wiring.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Net
     - y span
     - Set by
   * - VDDH
     - 0.00 to 0.90
     - The pad edge. The analog and output pads of ``sg13g2_io.gds`` have no
       Metal1 above y = 167.145 in their own frame, 12.855 um inside their
       180 um edge, so the rail faces no pad metal. It covers the NWell tie
       row below it.
   * - VDD
     - 7.26 to 7.86
     - Its own Metal1 track over the VDD NWell tie. VDD is never routed on
       Metal3, because the pads already fill Metal3 to Metal5 close to the
       60 % maximum of M3.k.
   * - VSS
     - 10.80 to 11.34
     - The core edge. The kit's standard-cell rails run from -0.22 to 0.22
       about the row edge (``sg13g2_stdcell.lef``), so the VSS rail of a stub
       row placed R0 above the slice overlaps this one and the two merge as
       the same net. A VDDH rail here would short to the stub's VSS.

Wells, oxide and ties
---------------------

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Item
     - y span
     - Set by
   * - VDDH NWell
     - 0.00 to 3.00
     - One band over the full width. Its top edge is 0.69 above the hv PMOS
       row's highest Activ (2.31), which meets NW.c1 (0.62).
   * - VDD NWell
     - 7.12 to 9.53
     - An island per cell around the lv PMOS of the input stage, x from the
       PMOS Activ less NW.c (0.31). It lies 4.12 above the VDDH band, clear
       of NW.b1 (1.80 between NWells of different nets), and 0.62 above the
       hv NMOS row, which meets NW.d1 (0.62).
   * - ThickGateOx
     - 0.97 to 7.05
     - One band over the full width, so every hv device is covered and the
       oxide of abutting slices merges. It encloses the hv PMOS Activ by 0.34
       (TGO.c) and keeps 1.05 from the lv PMOS Activ.
   * - NWell tie row
     - 0.30 to 0.70
     - Under the VDDH rail, x from 0.24 to 79.76. The 0.24 at each end is
       NW.e, so a lone slice's well still encloses the tie.
   * - Substrate tie row
     - 10.95 to 11.25
     - Under the VSS rail, over the same x span.
   * - VDD NWell tie
     - 7.36 to 7.76
     - Under the VDD rail, inside each VDD island.

Tap policy: every slice carries both full-width tie rows and a tie in each
VDD island, so no slice leans on its neighbours.
No diffusion may lie farther than 20 um from a contacted tie of its own well
(LU.a for P+ in an NWell, LU.b for N+ in the substrate).
The kit's DRC deck, which ``signoff run signoff/imshift.toml`` runs on every
cell, judges both rules; the project keeps no latch-up check of its own.
With the rows above, every N+ diffusion lies within 6.5 um of the substrate
tie row and every hv P+ diffusion within 1.7 um of the NWell tie row.

Device rows
-----------

These are the rows a converter is drawn on.
The PCells in ``src/imshift/pcells`` take their sizes from the cell module, and
the rows fix only where each kind of device sits.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Row
     - Value
     - Note
   * - hv PMOS Activ bottom
     - 1.31
     - Activ at most 1.00 tall, inside the VDDH band.
   * - Local Metal1 track
     - 3.00 to 3.30
     - Internal nodes between the hv PMOS and hv NMOS rows.
   * - hv NMOS Activ top
     - 6.50
     - Fingers up to 2.00 wide grow downwards from here.
   * - lv PMOS Activ bottom
     - 8.10
     - Up to 1.12 wide, in the VDD island.
   * - lv gate strap
     - 9.40 to 9.70
     - Shared gate strap and the Metal1 between the input inverters.
   * - lv NMOS Activ bottom
     - 9.88
     - Up to 0.74 wide, below the substrate tie row.

Pins
----

Signal pins are Metal2, 1.00 tall, and touch the slice edge.

.. list-table::
   :header-rows: 1
   :widths: 10 28 62

   * - Pin
     - Place
     - Set by
   * - A, EN
     - Core edge, 0.40 wide, y 10.34 to 11.34
     - x follows the input device of each cell; the core stub routes to it.
       EN of imshift_iso is drawn the same way.
   * - X
     - Pad edge, x 57.355 to 57.855, y 0.00 to 1.00
     - Pin padres of sg13g2_IOPadAnalog, so X meets padres by abutment.
   * - A of imshift_down
     - Pad edge, x 57.355 to 57.855, y 0.00 to 1.00
     - The level-down shifter's signal runs the other way: A takes X's place
       over padres, so its thick-oxide gates reach the bond pad through the
       pad's secondary protection.
   * - X of imshift_down
     - Core edge, 0.40 wide, y 10.34 to 11.34
     - x follows the lv output inverter's drain; the core stub routes to it.
       In the kit's ``sg13g2_io.lef`` the padres rectangles that reach the
       pad's core edge (y = 180) are Metal2 57.460 to 57.750 and Metal3
       57.355 to 57.855; ``sg13g2_io.gds`` draws Metal2 over 57.355 to 57.855
       at that edge, with the pin shape (Metal2.pin) the narrower 57.460 to
       57.750. X covers the whole drawn span, so the two Metal2 shapes meet
       without a step. ``imshift.template`` reads the widest padres rectangle
       on the core edge from the LEF at every build and refuses a template
       whose X differs from it, wider, narrower or moved.

Why padres and never c2p
------------------------

Every digital pad of the kit (sg13g2_IOPadOut4mA and its kin) takes c2p in the
core domain: in the kit's ``sg13g2_io.spi`` c2p reaches the input of
sg13g2_LevelUpInv, the gates of an sg13_lv_nmos and an sg13_lv_pmos, and the pad
carries its own level-up converter behind it. A 3.3 V X there puts 3.3 V across
thin gate oxide, so no slice drives c2p (findings R10 and R14).
sg13g2_IOPadAnalog is the one pad of the kit whose core side takes a 3.3 V
signal. Its pin pad is the bond pad behind only the primary diodes and clamps;
padres reaches it through sg13g2_SecondaryProtection (an rppd of l = 2.0 um and
w = 1.0 um, and a diode to each of iovss and iovdd, in ``sg13g2_io.spi``), the
same path by which the kit's sg13g2_LevelDown meets its pad. X sits over padres, so
no gate of ours faces the bare pad (finding R17).

Metal at the pad edge
---------------------

Only the pin over padres (X, or A of imshift_down) may meet the pad's metal.
Every other Metal2 shape of a slice keeps
M2.b (0.21) from the pad's Metal2 at its core edge, which ``sg13g2_io.gds``
draws over x = 26.105 to 50.875 (pin pad) and 57.355 to 57.855 (padres). A slice
may also be placed mirrored about its vertical axis, where these spans fall on
x = 29.125 to 53.895 and 22.145 to 22.645, so the same clearance holds from
those. ``imshift.checks.pad_edge_clearance`` judges each slice, plain and
mirrored, against the pad's Metal2 read from the kit's GDS; ``make gds``
refuses a slice that fails it, and ``tests/test_checks.py`` runs it on every
drawn slice and on cases 0.005 um either side of each limit. The keep-out is
measured with Euclidean distance, the DRC deck's metric. The pad has no Metal1
within 12.855 of its core edge, and the slices draw no Metal3, so Metal2 is the
only layer that meets across this edge.

Density of the demonstrator
---------------------------

The density rules judge a finished tile, so they are run on imshift_demo
(``doc/demo.rst``) and on no slice. The pads give the tile most of its upper
metal and little of its lower layers, so ``src/imshift/fill.py`` draws
Activ, GatPoly, Metal1 and Metal2 fill (the x/22 filler layers) over the free
area and none on Metal3 and above. Each fill square keeps the fill rules'
spacing to every drawn shape and to the other squares, so it stays an island
that LVS cannot join to a net. Each layer gets its minimum plus 2.5 points.

The budget below was measured on the tile that ``make demo`` writes
(``imshift demo``, 800 x 222.26 um by its bounding box). Both columns come from
``imshift.fill.density``; the kit's density deck in ``signoff run
signoff/demo.toml`` printed the same figures with fill, to the last digit.

.. list-table::
   :header-rows: 1

   * - Layer
     - Without fill (%)
     - With fill (%)
     - Limits (%)
   * - Activ
     - 33.9
     - 37.5
     - 35 to 55
   * - GatPoly
     - 6.0
     - 17.5
     - 15 or more
   * - Metal1
     - 30.9
     - 37.5
     - 35 to 60
   * - Metal2
     - 8.6
     - 37.5
     - 35 to 60
   * - Metal3
     - 57.9
     - 57.9
     - 35 to 60
   * - Metal4
     - 56.8
     - 56.8
     - 35 to 60
   * - Metal5
     - 56.8
     - 56.8
     - 35 to 60
   * - TopMetal1
     - 53.5
     - 53.5
     - 25 to 70

Metal3 to Metal5 hold the least margin, about 2 points, and most of that upper
metal is the pads' own. The end straps add about 3.4 points on each of them,
so wider straps or a Metal3 supply stripe across the tile would break the 60 %
maximum (finding R9).

