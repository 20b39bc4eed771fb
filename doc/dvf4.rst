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
     - 2.22 / 0.13 x 3, 3.36 / 0.13 x 3
     - ab A VSS, ab A VDD
     - first input inverter on VDD
   * - I2N, I2P
     - sg13_lv_nmos, sg13_lv_pmos
     - 8.88 / 0.13 x 12, 13.44 / 0.13 x 12
     - in ab VSS, in ab VDD
     - second inverter, which drives M1 and M2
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
     - 1.00 / 0.40
     - X n VDDH
     - pull-up of X
   * - M4
     - sg13_hv_pmos
     - 0.30 / 0.60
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

M2, M3, M4 and the input stage are the point that the sizing loop chose and
wrote into the table (``make size``, ``doc/sizing.rst``). The stage is swept
in fingers of 0.74 / 1.12 um for its second inverter, and the first inverter
keeps a quarter of them, as the stage of the first sizing had it (one finger
against four). M3 keeps one finger up to the 1.00 um of its row and folds into
two past it. The loop drew, extracted and DRC-checked each point and ran
``benches/dvf4.sp`` on it at tt and ss, as one deck that held the paper's
bench and the supply figures, before that deck was split into
``benches/dvf4_pdp.sp`` and ``benches/dvf4.sp`` (finding R28), and at the
decks' earlier 10 ps step cap with ngspice's default tolerances. Every PDP in
this section comes from those runs. A coarse grid of 72 points (M3 0.6 and
1.0 um wide at L 0.40 and 0.45 um, M4 at L 0.6 and 1.2 um, M2 12, 18 and 24 um,
the stage at 4, 8 and 12 fingers) chose M3 1.0 / 0.40, M4 at L 0.6, M2 18 um
and the stage at 12 fingers. A finer grid of 54 points around it (M3 1.0, 1.2
and 1.4 um, M4 at L 0.5, 0.6 and 0.8 um, M2 16, 18 and 20 um, the stage at 12
and 16 fingers) moved M2 to 16 um, and a last grid of 4 points ran the two
neighbours that this choice still lacked below it, M3 at 0.8 um and the stage
at 8 fingers. Over the 128 distinct points the least power-delay product at tt
of the kept ones is 20062 aJ, with 16750 aJ at ss, and every chosen size has a
point run on both sides of it, or (M3's L of 0.40 um) lies on the kit's least
length. At the present transient settings (``doc/benches.rst``) the chosen
point gives 19842 aJ at tt and 16539 aJ at ss (``make signoff``, signoff run
signoff/imshift.toml, vectors of seed 1).

The keeper and the pull-up sit against the 850 mV bar. Every point with M4 at
L 0.5 um needs 860 mV or more, and M3 at 1.4 um needs 840 to 880 mV, while the
chosen point needs 840 mV at tt and 830 mV at ss. The stage gains from 4 to 12
fingers (20610 aJ at 8 fingers, 20186 aJ at 16 with the other sizes held), so
the loop's stage is three times the one of the first sizing. At ss and -40 C
the chosen point needs 910 mV, over the 900 mV of the cold row
dvf4_vddl_min_cold, and at ff and 125 C it draws 217.7 nA with A low and
112.4 nA with A high, over the hot rows' 100 nA, nearly all of it from VDD
in the stage's least-length lv devices (``make signoff``, signoff run
signoff/imshift.toml, vectors of seed 1). The loop chose these sizes at tt
and ss only, so the three misses stand in ``signoff/pending``.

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

