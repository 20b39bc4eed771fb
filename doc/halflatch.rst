imshift_halflatch
=================

imshift_halflatch is the pass-transistor half-latch converter of *Low Power
High Speed Voltage Level Shifter for Sub-Threshold Operations* (section 2,
Figure 3), with the change of finding R15: an lv inverter at the input whose
full-swing output drives the hv inverter's NMOS gate directly. X follows A,
from the 1.2 V domain into the 3.3 V domain. It is a rival: built, sized and
measured like every converter, held to the same binding rows, and not offered
for tape-out while it misses one.

.. list-table::
   :header-rows: 1
   :widths: 10 18 22 16 34

   * - Device
     - Model
     - W / L (um), fingers
     - Nets (d g s)
     - Job
   * - IN, IP
     - sg13_lv_nmos, sg13_lv_pmos
     - 5.92 / 0.13 x 8, 8.96 / 0.13 x 8
     - ab A VSS, ab A VDD
     - input inverter on VDD; ab is the inverse of A at full 1.2 V swing
   * - MN1
     - sg13_hv_nmos
     - 4.00 / 0.45 x 2
     - P VDD ab
     - pass device, its gate on VDD: pulls P low while ab is low, and cuts
       off once P rises past VDD less a threshold
   * - MN2
     - sg13_hv_nmos
     - 16.00 / 0.45 x 8
     - X ab VSS
     - the hv inverter's NMOS: pulls X low while ab is high
   * - MP2
     - sg13_hv_pmos
     - 1.50 / 0.40 x 3
     - X P VDDH
     - the hv inverter's PMOS: pulls X high while P is low
   * - MP1
     - sg13_hv_pmos
     - 0.30 / 0.40
     - P X VDDH
     - the half-latch: pulls P to VDDH once X is low, so MP2 turns off

The sizes are kept in ``src/imshift/cells/halflatch.toml``, the one table
from which both the layout and ``schematics/imshift_halflatch.spice`` are
written. The device names follow imshift_std, whose columns the slice is
drawn on: MN1 and MP1 sit where the standard converter's xb devices sit, and
node P takes xb's place on the output track.

How it switches
---------------

Both edges are ratioed fights. When A falls, ab rises to VDD: MN2 pulls X
down against MP2, whose gate MN1 can raise only to VDD less a threshold, so
MP2 is still on with about 2.7 V of gate drive at tt; once X is low enough,
MP1 lifts P to VDDH and MP2 turns off. When A rises, ab falls: MN1 pulls P
down against MP1, which X still holds on, until MP2 lifts X and MP1 turns off.
With P at VDDH, MN1 isolates it from ab, whose gate is only at VDD. As first
planned, with the pass device feeding the hv inverter's both gates, P
stopped at 0.58 V and X never switched (finding R15); at its one trial sizing
the corrected circuit did not fall at ss (finding R21), so it went through
the sizing loop before it was drawn into the library.

Sizing
------

The sizes are the point that the sizing loop chose and wrote into the
table (``imshift size halflatch``, tt and ss, seed 1,
``doc/sizing_rivals.rst``), over MN2's width, MP2's width in fingers of
0.50 um, MP1's length and the input inverter in fingers of 0.74 / 1.12 um;
MN1 stays at 4.00 / 0.45 um. A coarse grid of 81 points (MN2 4, 8 and 12 um,
MP2 0.5, 1.0 and 1.5 um, MP1 1.0, 2.0 and 4.0 um long, the inverter at 1, 2
and 3 fingers) and a fine one of 81 around its choice (MN2 12, 16 and 20
um, MP1 0.4, 0.7 and 1.0 um long, the inverter at 3, 4 and 5 fingers) were
followed by grids past the fine choice and then one axis at a time, until
every chosen size had a point on both sides of it or sat on the kit's least
L: 194 distinct points in all. The loop ran its decks at their earlier
10 ps step cap with ngspice's default tolerances.

Nine points of the coarse grid do not switch at ss, every one with MN2 at
4 um against MP2 at 1.5 um: X does not fall before the vector's next change,
the failure of finding R21. The chosen point has MN2 at 16 um, so that the
fall wins with room to spare, MP2 wide for the rise, and MP1 at the least
L, where the half-latch flips P fastest. At ss and -40 C, a study condition
outside the specification's corners, its lowest input supply is 890 mV.

Layout
------

The slice is drawn on imshift_std's columns (``src/imshift/cells/std.py``
draws the shared part): MN2 by the X spine, MN1 to its left, MP2 with its
gate head over MN1's last drain, which node P joins on the track, and MP1 to
the left of MP2. MN1's gate head is tied to the VDD rail on Metal1. The input
inverter sits above MN1's head; A enters at the core edge over its gate, and
ab leaves its drain on Metal2, crosses to MN2's gate head and continues down
onto a bus over MN1's sources. VSS reaches MN2's sources on a second bus and
a riser to the VSS rail.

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
     - 328.1, 150.9
     - 595.7, 313.8
   * - mean delay, the row halflatch_delay (ps)
     - 239.5
     - 454.8
   * - energy per transition (fJ)
     - 441.9
     - 385.9
   * - PDP (aJ)
     - 14673
     - 12163
   * - static current, A low (nA)
     - 0.124
     - 0.976
   * - static current, A high (nA)
     - 0.525
     - 3.66
   * - reverse current (nA)
     - 0
     - 0
   * - lowest input supply (mV)
     - 830
     - 820

imshift_halflatch meets every binding row at tt and ss, and its PDP is 0.81
times the standard converter's at tt (14673 against 18025 aJ) and 0.78 at ss
(12163 against 15505 aJ) in the same run. Its lowest input supply at ss and
-40 C is 890 mV, as the standard converter's, inside the cold row's 900 mV.
At ff and 125 C it misses the hot row with A high: 137.9 nA against 100 nA,
of which 132.6 nA flows from VDD in the input inverter of eight least-length
lv fingers (A low draws 41.0 nA). The study page gives its figures at all
five conditions, and the miss stands in ``signoff/pending``.
Mismatch has not been run on it (``study:monte_carlo`` in
``signoff/pending``); both of its edges are ratioed fights, so that study is
still owed before a tape-out.

The reverse figure is the net current into the 1.2 V network, and it is
negative at both corners (reverse_signed_na -0.250 nA at tt, -0.976 nA at
ss): the network delivers current. With A low, P sits at VDDH behind MN1,
whose off current alone, simulated at that bias (drain at VDDH, gate and
source at VDD), is 3.5e-7 nA at tt; the input inverter's own leakage from
VDD outweighs it, so the deck's figure does not show it
(test_halflatch_reverse_against_the_pass_device_alone in
``tests/test_benches.py``, a listed miss).
