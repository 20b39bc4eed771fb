imshift_dvf4
============

imshift_dvf4 is the single-threshold DVF4 converter of *A Four-Transistor Level
Converter for Dual-Voltage Low-Power Design* (section 3.2), with its own lv
input stage so that A drives a gate and not the pass device.
X follows A, from the 1.2 V domain into the 3.3 V domain.

.. list-table::
   :header-rows: 1
   :widths: 10 18 22 16 34

   * - Device
     - Model
     - W / L (um), fingers
     - Nets (d g s)
     - Job
   * - I1N, I1P
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.74 / 0.13, 1.12 / 0.13
     - ab A VSS, ab A VDD
     - first input inverter on VDD
   * - I2N, I2P
     - sg13_lv_nmos, sg13_lv_pmos
     - 2.96 / 0.13 x 4, 4.48 / 0.13 x 4
     - in ab VSS, in ab VDD
     - second inverter, sized like sg13g2_inv_4
   * - M1
     - sg13_hv_nmos
     - 2.00 / 0.45
     - n in VSS
     - pulls node n low while in is high
   * - M2
     - sg13_hv_nmos
     - 16.00 / 0.45 x 8
     - X VDD in
     - pass device, gate on VDD, pulls X low
   * - M3
     - sg13_hv_pmos
     - 0.80 / 0.45
     - X n VDDH
     - pull-up of X
   * - M4
     - sg13_hv_pmos
     - 0.30 / 0.90
     - n X VDDH
     - keeper of node n

The sizes are kept in ``src/imshift/cells/dvf4.toml``, the one table from
which both the layout and ``schematics/imshift_dvf4.spice`` are written
(``make schematics``), so LVS still compares two views of it.
Every device on the VDDH side is thick-oxide.
The lowest input supply, not delay, sets the sizes, because the fall of X is a
ratioed fight between M2, with only VDD on its gate, and M3 with the full VDDH
drive.

Sizing
------

M2, M3 and M4 are the point that the sizing loop chose (``make size``,
``doc/sizing.rst``). The loop drew, extracted and DRC-checked each of 72
points (M3 0.4 to 1.0 um wide at L 0.45 and 0.6 um, M4 at L 0.45, 0.9 and
1.5 um, M2 8, 12 and 16 um wide) and ran ``benches/dvf4.sp`` on each at tt
and ss. It rejected the 41 points whose lowest input supply lay above 850 mV,
and of the other 31 kept the least power-delay product at tt: 26890 aJ, with
21364 aJ at ss. The trade is plain in the grid. A wider M3 at L 0.45 um
speeds the rise but weakens M2's ratioed fall, and a keeper M4 at L 0.45 um
holds node n so hard that all 24 such points need 880 mV or more. With M3
at 0.80 / 0.45 um only M4 at L 0.9 um and M2 at 16 um stay under the bar
(830 mV at tt and 820 mV at ss, against 860 mV with M2 at 12 um). M2 at
16 um is the widest value of the grid, so a wider M2 is the next place to
look. At ss and -40 C the chosen point needs 900 mV, which is a study
condition and no spec row; the temperature corners are still open in
``signoff/pending``.

The first sizing came from ``benches/sizing/vddl_sweep.py``, which runs
``benches/sizing/converter_schematic.sp`` on the schematic with the same load
and steps VDD down by 10 mV. It is kept as a quick schematic check
(``--size`` overrides a device, ``--netlist`` sweeps an extracted netlist).

Layout
------

The input stage sits in its own VDD island between the VDD and VSS rails, and
the DVF4 core in the hv rows below it: M3 and M4 in the VDDH well, M1 and M2 in
the hv NMOS row. The device columns follow the devices' drawn extents, so a
new size moves its neighbours instead of running into them. M2's last drain
ends 0.60 um right of the X spine, so the spine lands on the output track. M1
sits 0.60 um left of M2's drawn shapes (``COLUMN_GAP``, more than every
Activ, GatPoly, Cont and Metal1 spacing), M3's gate head sits over M1's drain,
which node n joins on the track, and M4 sits 0.60 um left of M3. A finger
wider than its hv row is refused. Node n and X share the local Metal1 track in
two segments; M4's gate reaches X on Metal2 below the track. The net in runs on
a Metal2 bus from the second inverter's drains over M2's sources to M1's gate,
and M1's source rises on Metal2 to VSS.

