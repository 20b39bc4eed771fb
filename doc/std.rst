imshift_std
===========

imshift_std is the standard level converter of *A Four-Transistor Level
Converter for Dual-Voltage Low-Power Design* (section 2.3, Figure 1): an lv
input inverter on VDD, two hv NMOS pull-downs and a cross-coupled hv PMOS pair
on VDDH. X follows A, from the 1.2 V domain into the 3.3 V domain. As in the
paper, X is the cross-coupled node itself, with no output buffer.

.. list-table::
   :header-rows: 1
   :widths: 10 18 22 16 34

   * - Device
     - Model
     - W / L (um), fingers
     - Nets (d g s)
     - Job
   * - XIN, XIP
     - sg13_lv_nmos, sg13_lv_pmos
     - 2.96 / 0.13 x 4, 4.48 / 0.13 x 4
     - ab A VSS, ab A VDD
     - input inverter on VDD
   * - XMN1
     - sg13_hv_nmos
     - 4.00 / 0.45 x 2
     - xb A VSS
     - pulls xb low while A is high
   * - XMN2
     - sg13_hv_nmos
     - 16.00 / 0.45 x 8
     - X ab VSS
     - pulls X low while A is low
   * - XMP1
     - sg13_hv_pmos
     - 0.30 / 0.40
     - xb X VDDH
     - pulls xb high once X is low
   * - XMP2
     - sg13_hv_pmos
     - 1.50 / 0.45 x 3
     - X xb VDDH
     - pulls X high once xb is low

The sizes are kept in ``src/imshift/cells/std.toml``, the one table from
which both the layout and ``schematics/imshift_std.spice`` are written
(``make schematics``). Every device on the VDDH side is thick-oxide
(``test_std_hv_side_thick_oxide`` in ``tests/test_slices.py`` counts the 14
hv channels under ThickGateOx and the 8 lv channels outside it).

Sizing
------

Both edges are ratioed fights between an hv NMOS with only VDD on its gate and
an hv PMOS with the full VDDH drive: XMN1 against XMP1 when A rises, XMN2
against XMP2 when A falls. The kit's sg13g2_LevelUp sizes (1.9 / 0.45 NMOS,
0.3 / 0.45 PMOS) stop at 0.93 V of input supply (finding R2), so the cell is
sized here.

The four hv devices and the input inverter are the point that the sizing loop
chose and wrote into the table (``make size``, ``doc/sizing.rst``), on the
same rules as imshift_dvf4. The inverter is swept in fingers of 0.74 / 1.12 um,
because it drives XMN2 and its energy is counted, and XMP2 in fingers of
0.50 um, so that it can grow past the 1.00 um of its row. A coarse grid of 72
points (XMN1 4 and 6 um, XMN2 12, 16 and 20 um, XMP1 at L 0.40 and 0.45 um,
XMP2 1.0 and 1.5 um, the inverter at 2, 4 and 6 fingers) was followed by a
finer one of 54 around its choice (XMN1 2, 4 and 6 um, XMN2 14, 16 and 18 um,
XMP2 1.5 and 2.0 um, the inverter at 3, 4 and 5 fingers, XMP1 at L 0.40 um),
124 distinct points at tt and ss on the extracted layout, each run at the
decks' earlier 10 ps step cap with ngspice's default tolerances. The coarse
choice held: 18212 aJ at tt and 15709 aJ at ss in those runs, with every
neighbour run and XMP1 on the kit's least L. At the present transient
settings (``doc/benches.rst``) the chosen point gives 18025 aJ and 15505 aJ
(``make signoff``, signoff run signoff/imshift.toml, tt and ss, vectors of
seed 1). A wider XMP2 speeds the rise until xb can no longer be flipped: at
2.0 um most points need more than 850 mV of input supply. At ss
and -40 C the chosen point needs 890 mV, inside the cold row's 900 mV, and at
ff and 125 C it draws 21.3 nA with A low and 70.6 nA with A high, inside the
hot rows' 100 nA (``make signoff``, vectors of seed 1).

Layout
------

The hv PMOS pair sits in the VDDH well, the pull-downs in the hv NMOS row, and
the inverter in its own VDD island above XMN1. The device columns follow the
devices' drawn extents, as in imshift_dvf4 (``doc/dvf4.rst``): XMN2's last
drain ends 0.60 um right of the X spine, XMN1 sits 0.60 um left of XMN2, XMP2's
gate head sits over XMN1's last drain, and XMP1 sits left of XMP2 and of every
drain of XMN1. Node xb and X share the local
Metal1 track in two segments; XMP1's gate reaches X on Metal2 below the track.
The NMOS sources join on a Metal2 bus that rises to VSS at the right end of
XMN2. A comes down from the core edge on Metal2 to the inverter's gate and to
XMN1's gate, and X is the Metal2 spine over padres at the pad edge
(``doc/template.rst``).
