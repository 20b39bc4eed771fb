imshift_lclatch
===============

imshift_lclatch is a level-converting latch: Q follows D while G is high and
holds while G is low. D and G are in the 1.2 V domain and Q is in the 3.3 V
domain. It is the DVF4 and latch combination of the four-transistor level
converter paper (section 4.2, the DVF4 and flip-flop combination experiment),
built from our own cells: D and G each pass through imshift_dvf4's lv input
stage and DVF4 core, and the two 3.3 V copies (dh and gh) drive a static latch
on VDDH built from hv devices only.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - Devices
     - Model
     - Nets (d g s)
     - Job
   * - DI1N ... DM4
     - as in imshift_dvf4
     - D in, dh out
     - D's lv input stage and DVF4 core
   * - GI1N ... GM4
     - as in imshift_dvf4
     - G in, gh out
     - G's lv input stage and DVF4 core
   * - MDN, MDP
     - sg13_hv_nmos, sg13_hv_pmos
     - db dh VSS, db dh VDDH
     - data inverter, db is D inverted
   * - MBN, MBP
     - sg13_hv_nmos, sg13_hv_pmos
     - gb gh VSS, gb gh VDDH
     - enable inverter, gb is G inverted
   * - MCN, MCP
     - sg13_hv_nmos, sg13_hv_pmos
     - gt gb VSS, gt gb VDDH
     - enable buffer, gt follows G
   * - MTN, MTP
     - sg13_hv_nmos, sg13_hv_pmos
     - s gt db, s gb db
     - transmission gate into the storage node s, open while G is high
   * - MQN, MQP
     - sg13_hv_nmos, sg13_hv_pmos
     - Q s VSS, Q s VDDH
     - output inverter, Q is s inverted
   * - MFP1, MFP2, MFN2, MFN1
     - sg13_hv_pmos, sg13_hv_nmos
     - fp Q VDDH, s gt fp, s gb fn, fn Q VSS
     - clocked feedback inverter from Q to s, on while G is low

The converters' devices are read from ``src/imshift/cells/dvf4.toml`` at the
sizes that the sizing loop chose, through the base of
``src/imshift/cells/lclatch.toml``, which holds only the latch's devices.
The schematic ``schematics/imshift_lclatch.spice`` and the layout are written
from the two tables, so the latch follows every sizing of DVF4.

Why this latch
--------------

The paper pairs DVF4 with the Itanium 2 latch of its reference 22. We use the
usual static latch of a standard-cell library instead: a transmission gate
into a storage node, an output inverter and a clocked feedback inverter. It
needs both phases of G, and gb and gt come from two inverters on gh, so the
DVF4 output node of G (a keeper node, which the converter drives weakly on its
rise) carries the gates of a single small inverter. For the same reason the
DVF4 output of D drives only the data inverter. Every device of the latch sits
on VDDH, so no thin gate oxide sees 3.3 V, and the feedback is cut while G is
high, so writing the latch never fights a keeper.

The output inverter drives the paper's load of four unit hv inverters, as the
converters' outputs do. Its NMOS fills one finger of the hv NMOS row (2 um)
and its PMOS is twice as wide on four fingers of the hv PMOS row. The other
inverters and the transmission gate are 1 um NMOS and 2 um PMOS (1 um for
the gate's PMOS), and the feedback devices are 0.5 um, since they only hold
the node. The first sizing came from schematic runs at tt and ss with the
paper's load: G to Q of 0.53 ns at tt and 0.9 ns at ss, and the latch still
followed D at 0.90 V of input supply at ss with 3 ns pulses. These sizes are
not swept by the sizing loop.

Liberty does not mark the cell as a level shifter. It is a sequential cell
with its own latch group, and a tool that inserts level shifters must not pick
it as one.
Timing views
------------

Liberty gives Q the function ``IQ`` of a ``latch (IQ, IQN)`` group with
``enable : "G"`` and ``data_in : "D"``. Q has two arcs: D to Q
(``combinational``, positive unate, G high) and G to Q (``rising_edge``,
non-unate, with D set against Q before G rises), each on the library's grid of
six input transitions and six loads. D carries ``setup_falling`` and
``hold_falling`` tables against G, for a rising and a falling D, and G carries
a ``min_pulse_width`` table for its high pulse. D's internal power while G is
low and G's while D equals Q are the energy of an input that moves no output.
Leakage is given in the six states that the latch can hold: with G high Q
equals D, and with G low Q holds either level. The Verilog model is a
level-sensitive latch whose ``specify`` block takes the arcs at 0.1 ns and
10 fF, ``$setuphold`` with the greatest setup and hold of the tables, and
``$width`` with the greatest pulse width.

Setup, hold and pulse width
---------------------------

Each limit is the least offset at which one trial on the extracted netlist
passes, found by bisection (``src/imshift/latch.py``). A trial starts from an
operating point with G high, so Q is defined, and uses straight ramps and the
lightest load of the delay tables (2 fF).

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Limit
     - Trial
     - Passes when
   * - setup
     - D moves, then G falls the offset later
     - Q ends within 10 % of VDDH of D's new level, and its D-to-Q delay is
       at most 5 % over that of a trial with G falling 3 ns after D
   * - hold
     - G falls, then D moves the offset later
     - Q never leaves its old level by more than 10 % of VDDH
   * - pulse width
     - D has moved against Q while G was low, then G is high for the offset
     - Q ends within 10 % of VDDH of D's level, and its G-to-Q delay is at
       most 5 % over that of a 3 ns pulse

For a latch the delay that a late D pushes out is its D-to-Q delay, since Q
follows D while G is still high, so the setup criterion takes that delay and
the pulse width takes G-to-Q. The bisection starts from the bracket -1.5 to
3 ns for setup, -2 to 2 ns for hold and 0 to 3 ns for the pulse, tries both
ends first and fails when they do not straddle the boundary, and then halves
the bracket at most nine times until it is 10 ps wide. It fails rather than
report a bracket that is still wider, and the limit is the passing end, so
it never lies on the failing side. A search is one job of the characteriser
and runs its trials one after another with one ngspice thread; the
characteriser spreads the searches over the cores with its other runs.

The searches are made at input transitions of 0.02 and 1 ns of D and of G
only, a 2 by 2 table, where the delay tables have six transitions and six
loads. A full 6 by 6 search of setup and hold would take nine times as many
trials. As it is, the latch's characterisation took about 860 s of run time
at tt and ss in CI (``taskset -c 0,1 bash .ci/run`` on this commit), 460 s
of it the searches, so about 430 s of the 630 s characterisation on two
cores. The datasheet says that the constraints were searched on the smaller
grid.

signoff's arcs check simulates each limit again at one grid point, where the
cell must work a little past it and be disturbed well short of it. In the run
below, setup of a rising D at tt (249 ps in the table) worked at 265.8 ps and
was disturbed at 174.3 ps, and hold of a rising D (-203 ps) worked at
-186.3 ps and was disturbed at -264.1 ps.

Figures
-------

Run: ``make signoff`` on this commit (``imshift characterise`` on the
netlist of ``signoff extract``, then ``signoff run signoff/imshift.toml``),
the bench with the transient settings of the lean decks.

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 20

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - G to Q delay, Q rising / falling (ps)
     - 608 / 597
     - 1038 / 1040
     - 409 / 397
     - bench
   * - D to Q delay, Q rising / falling (ps)
     - 552 / 385
     - 955 / 688
     - 368 / 251
     - bench
   * - setup to G falling, D rising / falling (ps)
     - 249 / 117
     - 442 / 214
     - 179 / 73
     - Liberty
   * - hold after G falling, D rising / falling (ps)
     - -203 / -39
     - -344 / -86
     - -141 / -16
     - Liberty
   * - G high pulse width (ps)
     - 340
     - 609
     - 229
     - Liberty
   * - static current, worst state (nA)
     - 1.66
     - 11.5
     - 2.78
     - bench
   * - current into the 1.2 V network, worst state (nA)
     - -1.14
     - -5.57
     - -1.88
     - bench
   * - lowest input supply (mV)
     - 830
     - 830
     - 790
     - bench

The cold and hot rows run the bench again at ss and -40 C and at ff and
125 C. Cold, Q follows D down to 910 mV of input supply, over the row's
900 mV, as imshift_dvf4 needs 910 mV; hot, the worst static state draws
437.3 nA against 100 nA, two lv input stages of imshift_dvf4's table at
218 nA each, while the current into the 1.2 V network stays negative
(-224.7 nA, ``signoff sim signoff/imshift.toml lclatch --corner ff --at
temp=125``). Both misses stand in ``signoff/pending``.

The bench delays are on the paper's load of four unit hv inverters, from
ideal sources with 20 ps edges. The bench runs at the lean decks' transient
setting (1 ps first step, 200 ps cap, trtol 1, chgtol 1e-16); the convergence
table of ``doc/benches.rst`` does not run it yet, and at tt its D-to-Q delays
of 551.71 and 385.01 ps compare with 551.58 and 385.01 ps at the table's
reference setting (the second simulation of ``tests/test_lclatch_bench.py``
on the same netlist); setup, hold and pulse width are the Liberty
tables at 0.02 ns input transition of both pins. Hold is negative for both
edges of D: G's path through its converter and two inverters closes the
transmission gate before a change of D reaches db through D's converter and
one inverter, and D's rise through DVF4 is the slower edge. The worst static
state is D and G low at both corners. The current into the 1.2 V network is
negative in every state, so the network delivers it and the reverse figure
clips to zero.

Checks
------

``tests/test_latch.py`` tests the bisection on planted boundaries and on a
bracket that holds none or needs more steps than it is given, the pass
criterion just inside and just past each limit, and the search itself on
stand-in netlists whose setup and hold boundaries are set by delay lines; it
then compares setup and hold at tt at one point (D rising, 0.02 ns) with
direct transients on the extracted netlist, written apart from the search:
at the Liberty value the latch passes and one 10 ps step inside it fails.
``tests/test_lclatch_bench.py`` holds Q with G low for 100 ns at ss on the
extracted netlist while D toggles, compares the static figure with the end
of that hold, and compares the D-to-Q delays with a run at the convergence
table's reference setting.

Layout
------

The slice holds two copies of imshift_dvf4's converter, drawn by its own
generator without the frame and the X pin: the D converter near the left edge
(Activ from x = 0.83 to 23.23) and the G converter beside it (24.28 to 46.68).
The latch takes seven columns on the hv rows from x = 44.79 to 63.58, with the
output inverter MQ over the Q pin at the pad edge, and only VSS risers on
Metal2 pass the G converter's input stage above its first column. dh and gh
leave their converters' spines on Metal2 lanes between the track and the hv
NMOS row, db runs on a lane over the hv PMOS row, and gb, gt and s cross the Q
spine on lanes above its via. D and G are Metal2 pins at the core edge, placed
as A of imshift_dvf4.
