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
     - 1.48 / 0.13 x 2, 2.24 / 0.13 x 2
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
     - 0.30 / 2.00
     - xb X VDDH
     - pulls xb high once X is low
   * - XMP2
     - sg13_hv_pmos
     - 0.50 / 0.45
     - X xb VDDH
     - pulls X high once xb is low

The schematic is ``schematics/imshift_std.spice``; every device on the VDDH
side is thick-oxide (``test_std_hv_side_thick_oxide`` in
``tests/test_slices.py`` counts the 12 hv channels under ThickGateOx and the 4
lv channels outside it).

Sizing
------

Both edges are ratioed fights between an hv NMOS with only VDD on its gate and
an hv PMOS with the full VDDH drive: XMN1 against XMP1 when A rises, XMN2
against XMP2 when A falls. The kit's sg13g2_LevelUp sizes (1.9 / 0.45 NMOS,
0.3 / 0.45 PMOS) stop at 0.93 V of input supply (finding R2), so the cell is
sized here. XMP1 only drives node xb and is made long and narrow; XMP2 drives
the load and stays at minimum length.

Sizes come from the same sweep as imshift_dvf4 (``doc/dvf4.rst``), on the
schematic with the load of four unit hv inverters.

Command: ``python3 benches/sizing/vddl_sweep.py --cell std tt ss ss_m40 --jobs 1``
(2 min 7 s on this machine).

======  ====  ====  ====  ===========  =======  =======  ============  ============
corner  vdd   vddh  temp  vddl_min_mv  rise_ps  fall_ps  static_a0_pa  static_a1_pa
======  ====  ====  ====  ===========  =======  =======  ============  ============
tt      1.20  3.30  25    730          657      146      31.5          135.0
ss      1.08  3.00  125   730          1035     271      278.8         1016.2
ss_m40  1.08  3.00  -40   810          751      221      0.0           3.6
======  ====  ====  ====  ===========  =======  =======  ============  ============

The trials before it, each at tt and ss with ``--cell std tt ss --jobs 2`` and
the ``--size`` options shown (lowest input supply, the same at both corners):

==============================================================  ===========
sizes (um)                                                      vddl_min_mv
==============================================================  ===========
MN1 2.0/0.45, MN2 8.0/0.45 x4, MP1 0.3/1.0, MP2 0.6/0.45        810
MN1 4.0/0.45 x2, rest as above                                  810
MP1 0.3/1.5, rest as the first                                  820
MN1 4.0/0.45 x2, MP1 0.3/1.5, rest as the first                 820
MP2 0.4/0.45, rest as the first                                 810
MN2 16.0/0.45 x8, rest as the first                             810
MN2 16.0/0.45 x8, MN1 4.0/0.45 x2, MP1 0.3/2.0                  750
MN2 16.0/0.45 x8, MN1 4.0/0.45 x2, MP2 0.4/0.45                 730
MN2 16.0/0.45 x8, MN1 4.0/0.45 x2, MP1 0.3/2.0, MP2 0.4/0.45    710
==============================================================  ===========

At 800 mV and tt the first sizing still rose (in 17 ns) but X no longer fell,
so both fights had to be widened. The kept sizing (MP2 0.50/0.45) gives up
20 mV against MP2 at 0.40/0.45 for a rise 140 ps faster at tt (657 against
799 ps).
These are schematic figures. The spec rows judge the extracted layout on
``benches/std.sp``, where ``signoff run signoff/imshift.toml`` measures 730 mV
at tt and at ss (``doc/study.rst``).

Layout
------

The hv PMOS pair sits in the VDDH well, the pull-downs in the hv NMOS row, and
the inverter in its own VDD island above XMN1. Node xb and X share the local
Metal1 track in two segments; XMP1's gate reaches X on Metal2 below the track.
The NMOS sources join on a Metal2 bus that rises to VSS at the right end of
XMN2. A comes down from the core edge on Metal2 to the inverter's gate and to
XMN1's gate, and X is the Metal2 spine over padres at the pad edge
(``doc/template.rst``).
