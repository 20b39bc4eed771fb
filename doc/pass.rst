imshift_pass
============

imshift_pass is the pass-transistor converter of *A Four-Transistor Level
Converter for Dual-Voltage Low-Power Design* (section 2.4, Figure 2), the
paper's "multi-Vth level converter", behind the same two-inverter lv input
stage as imshift_dvf4. X follows A, from the 1.2 V domain into the 3.3 V
domain. It is a rival: built, sized and measured like every converter, held
to the same binding rows, and not offered for tape-out while it misses one.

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
     - first inverter of the input stage; its output ab is the inverse of A
   * - I2N, I2P
     - sg13_lv_nmos, sg13_lv_pmos
     - 8.88 / 0.13 x 12, 13.44 / 0.13 x 12
     - in ab VSS, in ab VDD
     - second inverter; its output in drives M1's source
   * - M1
     - sg13_hv_nmos
     - 12.00 / 0.45 x 6
     - X VDD in
     - the paper's M1, a pass device always on, its gate on VDD: passes a
       low in to X and cuts off once X rises past VDD less a threshold
   * - M2
     - sg13_hv_pmos
     - 1.20 / 0.80 x 2
     - X ab VDDH
     - the paper's M2, the pull-up, its gate on ab as the paper's inverter
       drives it

The sizes are kept in ``src/imshift/cells/pass.toml``, the one table from
which both the layout and ``schematics/imshift_pass.spice`` are written.

Why it draws static current
---------------------------

In the paper M2 has a high threshold, so that VDDL on its gate turns it off.
The kit has one hv PMOS threshold. With A low, ab is at VDD, so M2's gate
sits 2.1 V under its source at tt (1.92 V at ss) and it stays well on: M1 and
the stage's second inverter hold X low against it, and the current M2 passes
flows from VDDH through M1 and I2N to VSS. The cell is built as the paper
draws it and measured as it is; nothing was changed to meet the static row.

Why the input stage
-------------------

Driven straight on A, as the paper draws it, M1's source is the cell's
input, so X falls only as fast as the gate before it can sink M2's current
and X's charge (finding R25: into 10 fF the bare circuit fell in 104 ps from
an ideal 20 ps ramp but 203 ps from sg13g2_inv_1), and Liberty from ideal
ramps would be a factor of 2 fast behind a core gate. The two-inverter stage
of imshift_dvf4 makes A a gate input: M1's source takes the second inverter's
output and M2's gate the first's.

Sizing
------

The sizes are the point that the sizing loop chose (``imshift size pass``,
tt and ss, seed 1, ``doc/sizing_rivals.rst``), over M1's width, M2's width
and length and the input stage in fingers. No point of any grid meets the
static row, so the loop chose the least power-delay product at tt among the
points that switch at both corners, as it does for a rival that no point
lets meet its rows. A coarse grid of 81 points (M1 8, 16 and 24 um, M2 0.3,
0.6 and 1.0 um wide and 0.4, 1.0 and 2.0 um long, the stage at 4, 8 and 12
fingers) and a fine one of 81 around its choice (M1 4, 6 and 8 um, M2 0.8,
1.0 and 1.2 um by 0.8, 1.0 and 1.2 um, the stage at 8, 12 and 16 fingers)
were followed by small grids that ran the neighbours the choice still
lacked, one axis at a time, until every chosen size had a point on both
sides of it: 180 distinct points in all. The loop ran its decks at their
earlier 10 ps step cap with ngspice's default tolerances, and the figures of
its points below are from those runs.

The trade is the paper's: a weak M2 draws less static current but rises
slowly, and a slow rise draws crowbar current through the load's inverters
and through M2's own fight with M1. The least PDP lies at a strong M2: with
M1 at 8 um and the stage at 12 fingers, M2 at 0.3 / 2.0 um draws 5.3 uA with
A low at tt and has a PDP of 267495 aJ, while the chosen point (M1 12 um, M2
1.2 / 0.8 um) draws 52.3 uA and has 42828 aJ. A wider or shorter M2 lifts
the lowest input supply, because at a low VDD M1's gate loses drive while
M2's does not: with M1 at 8 um and the stage at 8 fingers, M2 at 1.0 / 0.4
um needs 970 mV.

Layout
------

M1 sits by the X spine with its gate head on the right, tied to the VDD rail
on Metal1, and M2 in the VDDH well with its drain over M1's first drain, so
the output track joins both drains. The input stage sits left of M1 in the
lv rows: its output runs down on Metal2 and along a bus over M1's sources,
and ab leaves the first inverter's drain on Metal2, runs under the hv NMOS
row at y = 3.90 um, left of the bus, and drops onto M2's gate head. A enters
at the core edge over the first inverter's gate.

Figures
-------

From ``make signoff`` (signoff run signoff/imshift.toml, tt and ss, extracted
netlist, vectors of seed 1, at the transient settings of ``doc/benches.rst``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - rise, fall (ps)
     - 399.2, 200.0
     - 651.8, 369.4
   * - mean delay, the row pass_delay (ps)
     - 299.6
     - 510.6
   * - energy per transition (fJ)
     - 1024.7
     - 966.7
   * - PDP (aJ)
     - 42551
     - 34213
   * - static current, A low (nA)
     - 52300
     - 29466
   * - static current, A high (nA)
     - 0.571
     - 2.78
   * - reverse current (nA)
     - 0
     - 0
   * - lowest input supply (mV)
     - 830
     - 810

imshift_pass misses one binding row, pass_static_a0: with A low it draws
52.3 uA at tt and 29.5 uA at ss against 100 nA, which stands in
``signoff/pending``. It meets the other rows. Its PDP is 2.4 times the
standard converter's at tt (18025 aJ in the same run), most of it the
static current over the half of each period that X is low. At ss and
-40 C its lowest input supply is 870 mV, inside the cold row, and at ff and
125 C it draws 58.6 uA with A low and 112.4 nA with A high, both over the
hot rows' 100 nA (``make signoff``, vectors of seed 1; ``signoff/pending``).
