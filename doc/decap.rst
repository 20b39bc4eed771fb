imshift_decap
=============

imshift_decap is a supply decoupling slice. It holds no logic, only three hv
MOS capacitors that take the whole slice between the tie rows: an hv PMOS in
the VDDH well and an hv NMOS in the hv NMOS row, both from VDDH to VSS, and an
hv NMOS above the VDD rail from VDD to VSS. It abuts any other slice and
carries both tie rows like every slice (``doc/template.rst``).

.. list-table::
   :header-rows: 1
   :widths: 10 16 22 22 30

   * - Device
     - Model
     - W / L (um), fingers
     - Nets (d g s b)
     - Place
   * - XMPH
     - sg13_hv_pmos
     - 16.00 / 4.40 x 16
     - VDDH VSS VDDH VDDH
     - hv PMOS row in the VDDH well, Activ y 1.31 to 2.31
   * - XMNH
     - sg13_hv_nmos
     - 46.08 / 4.40 x 16
     - VSS VDDH VSS VSS
     - hv NMOS row, Activ y 3.62 to 6.50
   * - XMNL
     - sg13_hv_nmos
     - 36.80 / 4.40 x 16
     - VSS VDD VSS VSS
     - above the VDD rail, Activ y 7.89 to 10.19

The sizes are kept in ``src/imshift/cells/decap.toml``, from which both the
layout and ``schematics/imshift_decap.spice`` are written (``imshift
schematic``). Each gate sits in inversion: the PMOS gate is 3.3 V below its
channel, and the NMOS gates are 3.3 V and 1.2 V above theirs.

Why no lv capacitor
-------------------

A thin-oxide capacitor would give more capacitance per um2, but it leaks far
too much. An sg13_lv_nmos gate of 10 x 10 um at 1.2 V draws 39.2 nA at tt and
25 C in a DC operating point, about 0.4 nA per um2
(``test_lv_gate_would_leak_past_the_row`` in ``tests/test_decap_bench.py``
runs it). The 435 um2 of gate in this slice would leak about 170 nA as lv gate,
well past the 100 nA row of ``decap_leakage``, and an lv gate cannot take VDDH
at all. The hv oxide leaks in the fA range, so the whole slice is thick-oxide.

Area split
----------

The VDDH rows hold 273 um2 of gate (63 %) and VDD gets 162 um2 (37 %). The split
follows where the current is drawn. Each converter's output stage switches X,
and with it the pad's padres node, from VDDH, and that charge reaches the
slices along a 0.90 um Metal1 rail from the riser to iovdd at the end of the row
(``doc/demo.rst``). VDD feeds only the small lv input inverters, and the
core's standard-cell rows can carry the kit's sg13g2_decap cells on the same
supply. So the hv NMOS row, the largest row and the one that could serve
either supply, is given to VDDH. The row above the VDD rail serves VDD,
because its gate strap lies under that rail and needs no wiring at all.

Layout
------

All three devices share L = 4.40 um and 16 fingers, so their contact columns
line up at the same x. Each row is 76.78 um long, and 92 % of that length is
under gate. The devices' thick oxide stops 1.27 um inside each slice edge.
Because of this, an abutting slice's lv devices and VDD island keep TGO.b,
TGO.e and NW.d1 (0.27, 0.86 and 0.62 um) from it, with room to spare. No gate
has a PCell head. Each gate strap instead carries a row of contacts over every
finger, so the strap resistance never builds up along the row.

* XMPH fills the hv PMOS row. Its sources and drains run down to the VDDH rail
  on Metal1, and its strap lies under a VSS Metal1 plate from y = 2.495 to
  3.30, which also covers the local track.
* XMNH grows down from the hv NMOS row's top at 6.50 to 3.62, the lowest y that
  keeps NW.d1 (0.62 um) from the VDDH well. Its strips run down onto the VSS
  plate. Its strap lies under a VDDH Metal1 bar (y 6.685 to 6.975), 0.285 um
  below the VDD rail, which meets M1.e.
* XMNL uses the rows where the converters keep their lv devices. Its strap
  (y 7.41 to 7.71) is centred under the VDD rail, and the rail covers the
  strap contacts. Its strips rise to the VSS rail. The cell draws its own
  ThickGateOx over it, from inside the band up to y = 10.53, which keeps TGO.b
  (0.27 um) from the substrate tie row. The finger width is 2.30 um, so the
  strips keep M1.b from the VDD rail. At 2.34 um a seventh contact would bring
  them within 0.05 um of the rail.

Metal2 runs on alternate contact columns. On the 9 even columns it carries
VDDH from XMNH's bar down to XMPH's strips. On the 8 odd columns it carries VSS
from the plate up to the VSS rail, crossing the VDD rail. The lowest Metal2
lies 1.665 um above the pad edge. The generator refuses sizes that would break
any of these limits, and ``tests/test_decap_bench.py`` draws each limit and
one grid step past it.

The cell has no lv PMOS, so it draws no VDD NWell island and needs no VDD tie.
imshift_row holds the slice beside every other slice, plain and mirrored, and
``make demo`` runs it through the kit's DRC and LVS (``signoff run
signoff/demo.toml``).

Long gates waste less area on contacts. Past about 4 um they add little area,
and they raise the channel's series resistance. That resistance is not seen
by the bench, because the quasi-static models used there have no distributed
channel.

Hand calculation
----------------

The oxide capacitance per area is eps_ox / toxo, with eps_ox = 3.9 x 8.854e-12
F/m and toxo the PSP parameter of the models sg13g2_hv_nmos_psp (7.4256 nm)
and sg13g2_hv_pmos_psp (6.945 nm), whose tt factor is 1.00. That gives 4.650
fF/um2 for the NMOS and 4.972 fF/um2 for the PMOS. The drawn gate areas
(Activ AND GatPoly) are traced to their gate nets in the layout by
``tests/test_decap_bench.py``, and they equal W x L of the sizing table.

.. list-table::
   :header-rows: 1

   * - Device
     - Gate area (um2)
     - Cox (fF/um2)
     - C (pF)
     - Supply
   * - XMPH
     - 70.40
     - 4.972
     - 0.350
     - VDDH
   * - XMNH
     - 202.75
     - 4.650
     - 0.943
     - VDDH
   * - XMNL
     - 161.92
     - 4.650
     - 0.753
     - VDD

The sum is 1.293 pF from VDDH and 0.753 pF from VDD.

Measured figures
----------------

``benches/decap.sp`` prints three figures. ``leakage_na`` is the current from
VDD and VDDH at a DC operating point, with each supply counted by its size, as
in the tap bench. ``cap_vdd_pf`` and ``cap_vddh_pf`` are each taken from one AC
point at 1 MHz with the AC source on that supply alone, as C = -Im(I) / (2 pi
f). The sign is kept, so an inductive supply reads below zero. Note that the
other supply sits at AC ground, so any capacitance between the two supplies
counts in both figures.

The figures below come from ``make signoff`` (``signoff run
signoff/imshift.toml``), on the netlist that ``signoff extract`` wrote from
the layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - tt, 1.2 V / 3.3 V, 25 C
     - ss, 1.08 V / 3.0 V, 125 C
   * - cap_vddh_pf
     - 1.293
     - 1.294
     - 1.241
   * - cap_vdd_pf
     - 0.753
     - 0.736
     - 0.691
   * - leakage_na
     - 
     - 1.2e-6
     - 2.1e-6

The extracted netlist adds wiring capacitance: 60 fF from VDDH to VSS, 33 fF
from VDD to VSS and 12 fF between VDD and VDDH. Without that wiring, the
devices give 5.5 % (VDDH) and 8.2 % (VDD) less than the hand calculation at
tt, because a gate in inversion gives less than Cox, and the VDD gate at 1.2 V
sits nearest threshold. At ss the hv oxide is 4 % thicker, and VDD is 1.08 V.
``tests/test_decap_bench.py`` compares both capacitances at tt with the hand
calculation, within 20 %. The leakage is gate current only, in the fA range.
Like the tap's, the extracted netlist holds no NWell-to-substrate junction,
because the kit's models have no well diode to add.
