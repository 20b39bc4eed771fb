Demonstrator
============

imshift_demo is the acceptance tile of the library: eight imshift_dvf4 slices,
each on the core side of one of the kit's sg13g2_IOPadAnalog pads, an
imshift_tap slice at each end, and a core stub of the kit's standard cells
that drives the eight A pins. ``make demo`` draws it with klayout.db
(``src/imshift/demo.py``) and runs ``signoff run signoff/demo.toml``, which
checks it with the kit's full DRC deck, density included, and with LVS.

Analog pads, not output pads
----------------------------

The brief asks for eight output pads. Every digital pad of the kit
(sg13g2_IOPadOut4mA and its kin) takes c2p in the core domain and drives the
thin-oxide gates of its own sg13g2_LevelUp from it, so a 3.3 V signal on c2p
overstresses them while DRC, LVS and density all pass. sg13g2_IOPadAnalog is
the one pad of the kit whose core side takes a 3.3 V signal, so the tile is
built on it. X meets the pad's padres pin by abutment, so every slice reaches
the bond pad through the pad's secondary protection (a 587 ohm rppd and two
diodes), and not straight on the primary clamps.

An imshift_dvf4 output is no pad driver: it is sized for the paper's load of
four unit hv inverters, and no pad-drive figure (current into the bond pad,
edge rate on a board load) is measured here.

Floor plan
----------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Part
     - Place (um)
     - Notes
   * - pads 0 to 7
     - x = 80 to 720, y = 0 to 180
     - sg13g2_IOPadAnalog, placed R0 as the kit draws it, 80 um apart and
       abutting
   * - slices
     - y = 180 to 191.34
     - imshift_dvf4 above each pad, imshift_tap at x = 0 and x = 720
   * - Metal1 VSS bridge
     - y = 191.30 to 191.60
     - joins the slices' VSS rail to the bottom row's
   * - core stub
     - y = 191.77 to 222.01
     - eight rows of the kit's CoreSite, the bottom one R0, then flipped
       rows on shared rails; sg13g2_buf_2 per slice, fill cells elsewhere
   * - end areas
     - x = 0 to 80 and 720 to 800, y = 0 to 180
     - straps, risers and fill

The stub's bottom row sits 0.43 um above the slices rather than with its VSS
rail on theirs. Placed with the two VSS rails overlapping, the kit cells' tap
contacts come 0.08 um from the slices' own (Cnt.b asks 0.18 um), and 0.43 um
is the least gap at which pSD.b holds. A Metal1 bridge across the full width
makes the two VSS rails one piece of metal, so the stub's VSS and the slices'
VSS are joined in metal on every cell, which is what findings R7 and R9 ask
of the R0 row.

Each buffer drives its slice's A on Metal2 from above, and takes its own input
pin IN0 to IN7 on Metal2 at the tile's top edge. The stub's VDD and VSS rails
join the slices' rails on Metal2 at both ends of the tile.

Supplies
--------

Inside one analog pad the two iovdd bands (y = 66 to 91.5 um and 93.5 to
119 um) and the two iovss bands (7 to 32.5 um and 34.5 to 60 um) are separate
pieces of metal; in a pad ring only the kit's power pads join them. The tile
joins them with Metal3, Metal4 and Metal5 straps in the end areas, each
28.5 um wide (Slt.c asks for slits above 30 um) and overlapping the end
pad's bands by 0.5 um. Abutted pads continue every band across the row. A
Metal3 riser takes iovdd up to the slices' VDDH rail, the pads' vdd band
reaches the slices' VDD rail on Metal2, and iovss reaches the slices' VSS rail
on Metal2, so that the pads' clamps and our slices share their ground in metal
and not only through the substrate, which signoff's LVS asks. The pads' vss
band, which no device of the pad uses, meets VSS only through the substrate.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Net
   * - IN0 to IN7
     - input of the buffer that drives slice k's A
   * - PAD0 to PAD7
     - bond pad of pad k
   * - VDD
     - core supply: the slices' VDD, the stub and the pads' vdd
   * - VDDH
     - I/O supply: the slices' VDDH and the pads' iovdd
   * - VSS
     - ground: the slices' and stub's VSS and the pads' iovss and vss

The schematic (``schematics/imshift_demo.spice``, written by ``imshift demo``
from the tile's plan and not from its layout) takes the pad from the kit's
SPICE netlist ``sg13g2_io.spi``, whose resistors are rppd devices; the CDL's
ideal resistors are refused by LVS. VSS, vss and iovss are one net, because
all three tap the same substrate.

Checks and figures
------------------

``make demo`` runs ``signoff run signoff/demo.toml``, which passes DRC with
density, LVS (648 devices and 19 ports of imshift_demo match) and the tile's
spec rows. The bench ``benches/demo.sp`` runs on the extracted tile at tt, ss
and ff (the kit's I/O corners, VDDH 3.3, 3.0 and 3.6 V). It sets the even
inputs high and the odd ones low, then the other way round, and takes an
operating point of each; a short between two neighbouring channels would make
them fight. Every pad reached its rail: the lowest high level was 0.99998 of
VDDH and the highest low level 1.8e-6 of VDDH, both at ss (``make demo``, the
run behind this page). A transient run of the whole extracted tile took over
13 minutes for one corner before it was stopped, so the tile's figures are
static and no delay from an input to its pad is reported.

The fill and its density budget are in ``doc/template.rst`` (Density of the
demonstrator). The kit's DRC deck that signoff runs checks the Activ and
GatPoly fill rules (AFil and GFil, none broken in that run). It holds no rule
for the widths and spacings of metal fill (MFil), so ``tests/test_fill.py``
checks those of our generator on small cases.
