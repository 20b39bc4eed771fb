Characterisation
================

``make lib`` (``imshift characterise``, then ``imshift verilog`` and
``imshift datasheets``) writes the timing and power views of every slice from
ngspice runs on the netlists that ``signoff extract`` writes to
``build/extracted``, at each corner of the specification (tt: VDD 1.20 V,
VDDH 3.30 V, 25 C; ss: VDD 1.08 V, VDDH 3.00 V, 125 C, with the kit's mos_ss,
res_wcs, cap_wcs and hbt_wcs sections). Every run is ``ngspice -b`` with one
thread in a folder of its own under ``build/char/runs``; the runs are spread
over the cores. ``make signoff`` does the same into ``build/`` only, and the
``[[rebuilt]]`` entries of ``signoff/imshift.toml`` compare the committed
``lib/*.lib``, ``verilog/*.v`` and ``doc/datasheets/*.rst`` with what it wrote.

What is measured
----------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - Delay and transition tables
     - The input is a straight ramp, rising and then falling, whose 10 % to
       90 % time is the table's input transition; the output carries a
       capacitor to ground. Delays run from 50 % of the input's rail to 50 %
       of the output's rail, transitions from 10 % to 90 % of the output's
       rail. Input transitions 0.02, 0.05, 0.1, 0.2, 0.5 and 1.0 ns; loads
       0.002, 0.005, 0.01, 0.02, 0.05 and 0.1 pF. Where several states of the
       other inputs let an input move the output, each table point is the
       slowest of them. ngspice's step is capped at a fifth of the input's
       full ramp and at 2 ps for each fF of load, within 2 to 20 ps: the
       input alone does not bound the output's edge, and with a 20 ps cap
       imshift_pass's fall at 0.5 ns and 2 fF read 63.4 ps against 56.4 ps
       at 5 ps, which the arcs check refused. A delay may be negative, as
       long as the output crosses after the input's ramp began: imshift_down
       switches while A is still far below VDDH/2, so at 1.0 ns input
       transition and 2 fF its X rises 105 ps before A crosses VDDH/2 at tt.
   * - Between grid points
     - At the five points halfway along the grid's diagonal, every arc's
       delay and transition is simulated again and compared with the bilinear
       interpolation of its tables; a difference over 5 % or 2 ps stops the
       run. In the run of this commit's tables the largest difference was
       8.9 ps on 1297.1 ps (imshift_dvf4en EN to X rise transition at tt);
       the run prints only the largest difference, not the largest share.
   * - Internal power
     - The energy that VDD and VDDH deliver over each output edge's window,
       less the load's C VDDH^2 on a rising output and the leakage of the
       state after the edge over the window.
   * - Pin capacitance
     - Charge drawn from the input's source over a 0.1 ns edge with no load,
       over the swing; the largest over the other inputs' states.
   * - Leakage
     - An operating point in every input state; the power that every source
       delivers, the inputs' sources included, since a driver pays for the
       current its pin takes. ``cell_leakage_power`` is the largest state.

Each figure that a run prints is required: a missing netlist, a measure that
failed, a line that cannot be read, ngspice ending with an error or an output
that has not settled within 2 % of its rail at the end of its window stops the
run with a message naming the run's folder.

The Liberty files carry ``voltage_map`` for VDD, VDDH and VSS, a ``pg_pin``
for each, ``related_power_pin`` on every signal pin, ``is_level_shifter``,
``level_shifter_type : LH``, ``level_shifter_data_pin`` and
``input_signal_level`` on the converters, and ``is_isolation_cell``,
``isolation_cell_enable_pin`` and ``isolation_cell_data_pin`` on imshift_iso.
The Verilog models' specify delays are read from the tt library at 0.1 ns and
0.01 pF by ``imshift verilog``.

Checks of this method
---------------------

``tests/test_characterise.py`` holds the tests of the characteriser and the
writers. One arc is compared with a second simulation set up in the test
apart from the characteriser (a pulse source, model sections written out in the deck, WHEN
measures): imshift_std A to X at tt, 0.1 ns and 0.01 pF, where this commit's
tables give 245.8 ps rise and 136.8 ps fall (the test does not print the
second simulation's figures); the test allows 3 %. The edge energy is checked against a hand
calculation on given charges.

``signoff run signoff/imshift.toml`` re-simulates one grid point of every
table, the pin capacitances, the leakage states and each pin's energy (the
arcs check). On this machine the whole characterisation of the seven slices
at tt and ss took 110 s with 8 runs at a time (``make lib`` on this commit);
the step caps by the load make the small loads' runs the longest.
