Characterisation
================

``make lib`` (``imshift characterise``, then ``imshift verilog`` and
``imshift datasheets``) writes the timing and power views of every slice from
ngspice runs on the netlists that ``signoff extract`` writes to
``build/extracted``, at each corner of ``signoff/imshift.toml`` and the
specification it includes (tt: VDD 1.20 V, VDDH 3.30 V, 25 C; ss: VDD 1.08 V,
VDDH 3.00 V, 125 C, with the kit's mos_ss, res_wcs, cap_wcs and hbt_wcs
sections; ff: VDD 1.32 V, VDDH 3.60 V, -40 C, with mos_ff, res_bcs, cap_bcs
and hbt_bcs, the fast file that a timing run's hold checks need). Every run is ``ngspice -b`` with one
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
       capacitor to ground. Delays run from 50 % of the input's rail to 50 % of
       the output's rail, transitions from 10 % to 90 % of the output's rail.
       Input transitions 0.02, 0.05, 0.1, 0.2, 0.5 and 1.0 ns; loads 0.002,
       0.005, 0.01, 0.02, 0.05 and 0.1 pF. imshift_down adds 0.35 and 0.75 ns,
       because its X rises while A is still well under VDDH/2, so its rise
       delay bends with A's slew: on the six transitions its ff table lay
       2.9 ps under ngspice halfway between 0.2 and 0.5 ns at 35 fF (21.0
       against 23.9 ps), past the check below; with them the same point lies
       0.4 ps off. Each table gives its own index, so the library's template
       keeps the six. Where several states of the other
       inputs let an input move the output, each table point is the slowest of
       them. Every transient runs at a 1 ps first step, a 20 ps step cap, trtol
       0.1 and chgtol 1e-16, the setting that the convergence table chose
       (``doc/benches.rst``, The characteriser's transients). On the points
       that table runs, this setting keeps every delay and transition within
       1 ps and every energy and charge within 0.5 % of a reference run at a
       1 ps cap (0.77 ps and 0.38 % at most), in half the time of the earlier
       rule. That rule capped the step at a fifth of the input's full ramp and
       at 2 ps for each fF of load, within 2 to 20 ps, at ngspice's default
       tolerances, and it missed by up to 5.15 ps and 3.3 %. With trtol 1, caps
       of 10 ps and over missed transitions by 1.4 to 7.7 ps, because the 10 %
       and 90 % crossings lie in the output's curved tails, which trtol 0.1
       makes ngspice resolve where the output bends. For example,
       imshift_pass's fall transition at 0.5 ns and 2 fF at tt comes out at
       63.4 ps with a 20 ps cap and the default tolerances, which the arcs
       check refused, and at 56.4 ps with a 5 ps cap, 56.1 ps at the present
       setting and 56.0 ps at the reference (runs of that point alone on the
       extracted netlist). A delay may be negative, as long as the output
       crosses after the input's ramp began: imshift_down switches while A is
       still far below VDDH/2, so at 1.0 ns input transition and 2 fF its X
       rises 105 ps before A crosses VDDH/2 at tt.
   * - Between grid points
     - At points halfway along the grid's diagonal, every arc's delay and
       transition is simulated again and compared with the bilinear
       interpolation of its tables; a difference over 5 % or 2 ps stops the
       run. On a grid longer in one axis, each interval of the longer axis is
       paired with one of the shorter, so every interval of both is tried
       (five points on the six by six grid, seven on imshift_down's). In the
       runs of this commit's tables the largest difference was 9.9 ps,
       510.8 ps interpolated against 500.9 ps in ngspice (imshift_dvf4en EN
       to X rise transition at ff); the run prints only the largest
       difference, not the largest share.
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

The latch
---------

imshift_lclatch has its own runs (``src/imshift/latch.py``), with the same
transient setting, thresholds and grid. Its D-to-Q tables are taken with G
high, and its G-to-Q tables from one run a grid point in which G rises once
with D high and Q low and once with D low and Q high, each edge in its own
window. Leakage is an operating point in each of the six states that the
latch can hold, with Q and the storage node started at the stored level and
the run refused if Q lands elsewhere. D's and G's energy while they move no
output comes from a run of each input at each input transition. Setup, hold
and G's pulse width are searched by bisection at 0.02 and 1 ns of each pin
(``doc/lclatch.rst`` gives the trials and the pass criterion). The latch's
124 jobs a corner, 40 of them searches of about eleven runs each, took
133 s at tt and ss with eight runs at a time (``imshift characterise
imshift_lclatch`` when the latch landed) and 89 s at ff with six
(``imshift characterise --corner ff --jobs 6``).

Each figure that a run prints is required: a missing netlist, a measure that
failed, a line that cannot be read, ngspice ending with an error or an output
that has not settled within 2 % of its rail at the end of its window stops the
run with a message naming the run's folder.

The Liberty files carry ``voltage_map`` for VDD, VDDH and VSS, a ``pg_pin``
for each, ``related_power_pin`` on every signal pin, ``is_level_shifter``,
``level_shifter_type : LH``, ``level_shifter_data_pin`` and
``input_signal_level`` on the converters, and ``is_isolation_cell``,
``isolation_cell_enable_pin`` and ``isolation_cell_data_pin`` on imshift_iso,
and the ``latch`` group, ``clock : true`` on G, and the setup, hold and pulse
width tables on imshift_lclatch, which is not marked as a level shifter.
The Verilog models' specify delays are read from the tt library at 0.1 ns and
0.01 pF by ``imshift verilog``; the latch's ``$setuphold`` and ``$width``
take the greatest entry of their tables.

Checks of this method
---------------------

``tests/test_characterise.py`` holds the tests of the characteriser and the
writers. One arc is compared with a second simulation set up in the test
apart from the characteriser (a pulse source, model sections written out in the deck, WHEN
measures): imshift_std A to X at tt, 0.1 ns and 0.01 pF, where this commit's
tables give 245.6 ps rise and 136.9 ps fall against 245.4 and 136.9 ps in the
second simulation; the test allows 3 %. The second simulation keeps its own
5 ps step cap and ngspice's default tolerances. The test does not print its
figures, so these come from the test's deck and helpers run on their own on
signoff's netlist. The same check of imshift_dvf4en's EN to X arc gives
270.9 ps rise and 220.7 ps fall in both, and of imshift_dvf4's A to X arc at
ff (mos_ff, -40 C, 1.32 V and 3.6 V) 203.2 ps rise and 110.7 ps fall in the
fast library against 203.3 and 110.8 ps; the test also checks that the tt
table lies more than 10 % away, so a file of the wrong corner shows. The edge energy is checked against a
hand calculation on given charges.

``signoff run signoff/imshift.toml`` re-simulates one grid point of every
table, the pin capacitances, the leakage states and each pin's energy, and
the latch's setup, hold and pulse width at one grid point each (the arcs
check). On this machine the whole characterisation of the ten slices at tt
and ss took 629 s on two cores, about 430 s of it the latch's
(``taskset -c 0,1 bash .ci/run`` on this commit).
