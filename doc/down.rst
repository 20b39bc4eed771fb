imshift_down
============

imshift_down is the level-down shifter: X = A, with A in the 3.3 V domain and
X in the 1.2 V domain. It brings a 3.3 V signal from the pad ring back into
the core. An hv inverter on VDD takes A on its thick-oxide gates, and an lv
inverter on VDD restores the edge and drives X. Its signal runs the other way
through the slice from the up-converters: A sits at the pad edge over the
analog pad's padres pin, where the up-converters have X, and X leaves at the
core edge (``doc/template.rst``). So the gate of MN and MP reaches the bond pad
only through the pad's secondary protection (finding R17).

.. list-table::
   :header-rows: 1
   :widths: 10 18 22 16 34

   * - Device
     - Model
     - W / L (um), fingers
     - Nets (d g s b)
     - Job
   * - XMN
     - sg13_hv_nmos
     - 1.00 / 0.45
     - n A VSS VSS
     - hv inverter, pull-down
   * - XMP
     - sg13_hv_pmos
     - 4.00 / 0.40 x 4
     - n A VDD VDD
     - hv inverter, pull-up in a VDD well
   * - XIN
     - sg13_lv_nmos
     - 1.48 / 0.13 x 2
     - X n VSS VSS
     - output inverter
   * - XIP
     - sg13_lv_pmos
     - 2.24 / 0.13 x 2
     - X n VDD VDD
     - output inverter

The sizes are kept in ``src/imshift/cells/down.toml``, from which the layout
and ``schematics/imshift_down.spice`` are both written. With A high, MN has the
full 3.3 V on its gate and pulls n down hard, so one narrow finger is enough.
With A low, MP has only VDD of gate drive, so it is four times as wide and at
the least L that the kit allows for an hv PMOS. X still rises in less than
half the time it takes to fall. MP's gate sees 2.1 V against its source with A high, and MN's drain 1.2
V, which the thick oxide takes.

The first sizing came from schematic runs on the turned-round bench at its
earlier 10 ps step cap: MP at 2.0 / 0.45 um gave a 382 ps fall at tt, 4.0 /
0.40 um gave 211 ps and 6.0 / 0.40 um 168 ps. Those figures were not found
again. On the present schematic and bench the same three sizes (MP in one,
four and four fingers) give 426, 227 and 198 ps at tt at the transient
settings of ``doc/benches.rst``, and 423, 226 and 197 ps at the earlier cap
(``ngspice -b`` on the deck that signoff wrote for tt, with the schematic in
place of the extracted cell, vectors of seed 1).
The middle one was kept, because the lv inverter after it sets the load that
the core sees and a wider MP only adds A's capacitance. The kit's
sg13g2_LevelDown uses 2.65 and 4.65 um at L 0.45 um for its hv inverter and a
much larger lv inverter (2.75 and 4.75 um) to drive the core.

Layout
------

MN sits in the hv NMOS row with its gate head on the A spine over padres, and
MP sits to its right, both with their Activ from y = 5.50 to 6.50 so that one
poly bar joins their gate straps below the Activ. MP needs a well at VDD: with
its body on VDDH, the 2.1 V of back bias would raise MP's threshold against
its 1.2 V of gate drive.
The cell draws one NWell from y = 4.88 up to the top of the VDD island, over MP
and the lv PMOS, so the VDD tie under the VDD rail serves both. The well keeps
NW.b1 (1.80 um) from the VDDH band and NW.d1 (0.62 um) from MN's Activ. MP's
sources rise on Metal1 to the VDD rail. Node n runs on a Metal2 bar over the
drains of MN and MP and up to the lv inverter's gate head, which sits above MP.
X leaves the lv drain on Metal2 to its pin at the core edge, and MN's source
rises on Metal2 to the VSS rail. ``tests/test_slices.py`` reads both pins back
from the layout and checks that MP's channels lie in a well apart from the
VDDH band.

Figures
-------

The rows of the specification come from ``benches/down.sp`` and
``benches/down_pdp.sp`` on the extracted netlist (``make signoff``, signoff
run signoff/imshift.toml, tt and ss, vectors of seed 1, at the transient
settings of ``doc/benches.rst``, whose cap is 100 ps on the turned-round
bench). The paper's bench is turned round: four unit hv inverters on VDDH
drive A, X drives four sg13g2_inv_1 on VDD, and the same bench with an ideal translator (gain vdd/vddh) is
subtracted. The static current counts the VDD, VDDH and A sources. The reverse
current is the current into the 1.2 V network, which for this cell is the VDD
pin alone. The lowest core supply is the lowest VDD, in 10 mV steps, at which X
still reaches 10 % and 90 % of that VDD within 20 ns of each edge of A. The
load follows VDD in that search.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V / 3.3 V, 25 C
     - ss, 1.08 V / 3.0 V, 125 C
     - Row
   * - rise, less the base (ps)
     - 82
     - 129
     - stretch
   * - fall, less the base (ps)
     - 218
     - 355
     - stretch
   * - delay, mean (ps)
     - 150
     - 242
     - at most 2000
   * - energy per transition (fJ)
     - 73.5
     - 61.4
     - stretch
   * - PDP (aJ)
     - 1529
     - 1028
     - stretch
   * - static, A low (nA)
     - 0.131
     - 0.884
     - at most 100
   * - static, A high (nA)
     - 0.144
     - 0.271
     - at most 100
   * - reverse (nA)
     - 0
     - 0
     - at most 10
   * - lowest core supply (mV)
     - 570
     - 500
     - stretch

With A high, X holds the lv gates of the load at VDD, and their gate leakage
flows through the cell's VDD pin: in the runs of
``tests/test_down_bench.py`` at tt the static current is 0.147 nA with the load
and 0.063 nA with X open. Most of the energy is the driver's: A
swings 3.3 V on the thick-oxide gates of MN and MP, which the ideal translator
of the base does not load. The cell's own supplies take 20.9 fJ a transition
at tt (cell_energy_fj of the same run).

Characterisation and views
--------------------------

The Liberty arc A to X is positive unate with ``level_shifter_type : HL``,
``related_power_pin : VDDH`` on A and ``VDD`` on X. Because the hv inverter
switches while a slow A ramp is still far below VDDH/2, X can cross VDD/2
before A crosses VDDH/2: at 1.0 ns input transition and 2 fF the delay of the
rising edge is negative (-105 ps at tt). The characteriser keeps such a delay
as long as X moves after A's ramp began, and signoff's arcs check re-simulates
the tables.

The kit's sg13g2_LevelDown
--------------------------

The study page (``doc/study.rst``, Level-down shifters) sets imshift_down
beside the kit's cell on the same decks. ``signoff extract`` refuses the kit
cell as drawn, because its vss and iovss both tap the substrate, so the study
places it alone in a wrapper cell whose schematic ties iovss to vss. The kit
cell holds its own secondary protection in front of its hv inverter: an rppd
(l = 2.0 um, w = 1.0 um), a dantenna diode to vss and a dpantenna diode to
iovdd. In trial runs of the study's decks ngspice stopped every transient of that
netlist with "timestep too small" in the dantenna diode, on the first edge that
takes padres back towards 0 V (4.73 ns into the paper's bench at tt, 8.79 ns at
ss), and the lowest-supply search at ss ran on for over four minutes. The same stop comes with the dantenna model alone, driven by
an ideal 20 ps ramp from 3.3 V to 0 V (``test_kit_dantenna_stops_the_transient``
in ``tests/test_study.py``). Dropping either the model's transit time (tt =
700 ns) or its soft breakdown (nbv = 48.9) lets the run through, and the kit's
model file states these diode models for reverse bias only. So the study runs only the operating points of the supply deck on the kit cell
as extracted, and a second row drops the three protection devices from its
extracted netlist and drives padres. That is also the fairer
comparison, because our slice sits behind the analog pad's own protection.
