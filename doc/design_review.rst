Design review findings
======================

This table follows findings of *the design review of the plan* (R1 to R19 of
its first two rounds, R20 to R25 of its third, R26 to R29 of its fourth, and R30 to R32 and R34 of
its fifth, whose R33 is not followed here yet) into *the imshift
architecture*, with the failing case, its severity, the fix or
the reason there is none, and the test or signoff run that covers it.
Figures in the failing cases are quoted from *the design review of the plan*,
and step numbers refer to the section Order of work of *the imshift
architecture*.

.. list-table::
   :header-rows: 1
   :widths: 7 29 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - In the paper's base bench (*A Four-Transistor Level Converter for
       Dual-Voltage Low-Power Design*, section 3, Figure 4), sg13g2_inv_4 on
       1.2 V drives the 3.3 V load directly and the load never switches.
       Its output stays at 3.10 V and it draws 183 uA at tt, so the base
       delay measurement fails and takes the whole deck with it.
       The subtracted energy also turns negative (-72 pJ over 100 vectors
       at tt).
     - high
     - The base bench replaces the converter with an ideal translator, a
       voltage-controlled source of gain vddh/vdd that takes no supply
       current, and the cell gets its own VDD and VDDH sources.
       Delay is measured a second time directly from A to X, and energy a
       second time from the cell's own supply charge.
       A check that the base load swings from rail to rail protects the
       bench (*the imshift architecture*, Benches and figures).
     - ``benches/dvf4.sp`` and ``benches/std.sp`` (written by
       ``benches/converter_deck.py``) carry the ideal-translator base and
       print no figure unless its load output swings rail to rail;
       ``signoff run signoff/imshift.toml`` runs them at tt and ss. In that
       run at tt (``make signoff``, vectors of seed 1, at the transient
       settings of ``doc/benches.rst``), imshift_dvf4 gives 398 ps
       subtracted against 383 ps direct rise delay, and 199 against 169 ps
       fall. test_direct_and_subtracted_delay_agree in
       ``tests/test_benches.py`` takes the DVF4 deck's figures at tt from
       that run and holds the two within 25 % for each edge, which catches a
       factor of 2 or a swapped edge.
       test_energy_against_two_edges sets up the same bench apart from the
       deck, with one rise and one fall of A at tt and the base subtracted,
       runs it at the convergence table's reference setting (1 ps cap,
       trtol 1) and halves the energy of the two edges: 478.8 fJ from the
       two edges against 479.4 fJ in signoff's run for imshift_dvf4, and
       519.3 against 519.8 fJ for imshift_std. The test prints no figure,
       so these come from its deck and helpers run on their own on
       signoff's netlists at tt; its static correction adds under 0.01 fJ
       for either cell. It holds the two within 1 %, which catches a factor
       of 2 and a left-out supply of the cell or the load.
       test_cell_energy_within_a_factor_of_two_thirds holds DVF4's
       cell_energy_fj within 33 % of energy_fj (371.3 against 479.4 fJ in
       signoff's run); only energy_fj counts the load's crowbar current
       while X rises.
   * - R2
     - The lowest input supply misses the 900 mV row.
       The standard converter at the kit's LevelUp sizes stops working below
       0.93 V at both tt and ss.
       DVF4 at its first sizing reaches 0.89 to 0.90 V, which leaves only
       10 mV, and with M3 at 0.8 um it fails at 0.95 V.
       At ss and -40 C it sticks at 0.90 V.
       Of the locked corners, tt is harder than ss.
     - high
     - The sizing loop throws out every point whose lowest input supply is
       above 850 mV at tt or at ss, and only then ranks the rest on
       power-delay product.
       It sweeps M2 along with M3 and M4.
       The standard converter gets a sizing of its own instead of the kit's.
       Until the temperature corners exist, the loop also prints ss at
       -40 C as a study condition (*the imshift architecture*, Sizing loop).
     - The spec rows std_vddl_min and dvf4_vddl_min, and the sizing report
       ``doc/sizing.rst``. The sizing loop (``imshift size dvf4 std`` with
       ``--grid coarse``, then ``--grid fine``, then ``imshift size dvf4
       --grid edge``, eight jobs, seed 1, tt and ss) drew, extracted,
       DRC-checked and ran 128 distinct DVF4 points and 124
       standard-converter points, input stages included, in about 2.6 hours.
       It rejected 39 and 42 points for a lowest input supply above 850 mV,
       failed none, and chose M3 1.00 / 0.40, M4 0.30 / 0.60, M2 16.0 / 0.45
       and a 12-finger stage for DVF4 (840 mV at tt, 830 mV at ss) and XMN1
       4.0, XMN2 16.0, XMP1 0.30 / 0.40, XMP2 1.50 / 0.45 and a 4-finger
       inverter for the standard converter (820 mV at both). At ss and
       -40 C the chosen points need 910 mV and 890 mV, reported as a study
       condition; DVF4's is over the 900 mV row.
       ``tests/test_sizing.py`` holds a point at 850 mV and rejects one at
       860 mV at either corner, and runs a 2 x 2 DVF4 grid at tt in CI.
       test_lowest_supply_against_the_sweep in ``tests/test_benches.py``
       runs ``benches/sizing/vddl_sweep.py`` on the extracted imshift_dvf4
       at tt, a search of its own from the nominal supply down in 10 mV
       steps, and holds it within 20 mV of the deck. With M2 at 4.0/0.45 the
       schematic sweep gives 860 mV at tt, so our own runs do not reproduce
       the 0.89 to 0.90 V quoted above.
   * - R3
     - The first isolation clamp took A from the 1.2 V domain into an hv
       NAND2 on VDDH.
       The hv PMOS is left with 2.1 V of gate drive, so the cell draws 11 to
       87 uA and gives the wrong output at ss.
     - high
     - imshift_iso takes both A and EN in the VDDH domain and is placed after
       a converter to clamp its output.
       Clamping a core-level input is the job of a separate cell,
       imshift_dvf4en (*the imshift architecture*, Cells).
     - imshift_iso is built with A and EN on VDDH and no device on VDD
       (``schematics/imshift_iso.spice``); test_iso_all_thick_oxide in
       ``tests/test_slices.py`` checks that every one of its devices is
       thick-oxide. In ``signoff run signoff/imshift.toml`` the spec row
       iso_static (``benches/iso.sp``, worst of the four A, EN states) gives
       0.0007 nA at tt and 0.093 nA at ss, and the logic check passes for
       imshift_iso at both corners.
   * - R4
     - With EN low and the core powered, the always-on M2 of imshift_dvf4en
       passes A onto X against the EN pull-down and draws about 100 uA
       from A. M4 fighting M1 adds another 19 uA from VDDH.
       X still reads low, so the logic check does not notice.
     - high
     - EN drives an hv NMOS switch in series with M1, switches M2's gate
       between VDD and VSS (finding R22 moved this from a switch in M2's
       channel), and drives the pull-down on X through the EN inverter.
       Static rows cover all four (A, EN) states and also EN low with VDD
       at 0 (*the imshift architecture*, Cells).
     - The spec rows dvf4en_static (worst of the four states, every held
       input's source counted), dvf4en_static_off and dvf4en_x_off in
       ``make signoff``: 0.832 nA, 0.00033 nA and 2.3e-7 mV at tt, 5.73 nA,
       0.037 nA and 5.0e-5 mV at ss, each passed.
       ``test_powered_down_against_an_operating_point`` in
       ``tests/test_benches.py`` computes the last two a second time.
   * - R5
     - The static and reverse figures added up only the VDD and VDDH pin
       currents.
       Current flowing in through A, along the pass device's path into the
       driver, was left out.
     - high
     - The static and reverse figures include the current of the source
       that holds A.
       Reverse current is the current into the 1.2 V network (the VDD pin
       and the A pin), clipped at zero when the net flow leaves it, and the
       signed value is printed next to it (*the imshift architecture*,
       Benches and figures).
     - The decks count the source that holds A in static_a0_na,
       static_a1_na and reverse_na, and print reverse_signed_na beside
       reverse_na; ``benches/iso.sp`` counts both input sources.
       test_reverse_pick_in_either_order and
       test_iso_static_max_picks_the_worst_state in ``tests/test_benches.py``
       run the decks' own pick lines in ngspice on unequal values in both
       orders. test_reverse_against_the_end_of_a_hold takes the current into
       the 1.2 V network at the end of each 200 ns hold of A in a transient
       of the extracted cell at tt (the VDD pin with A low, the VDD and A
       pins with A high) and holds signoff's reverse_signed_na within 10 % of
       the worse state.
       Both states of both converters are negative, that is, the network
       delivers current: imshift_dvf4 gives -0.571 nA (A high) and
       imshift_std -0.125 nA (A low) in signoff's run of the deck and at the
       end of the hold alike, so reverse_na is 0.
   * - R6
     - The input of DVF4 is a pass transistor.
       Into 10 fF the X fall delay is 204 ps from an ideal ramp but 442 ps
       from sg13g2_inv_1, and at 0.95 V the cell does not fall at all when
       driven from inv_1.
       Neither the NLDM tables nor the ideal-ramp arcs in signoff see this.
     - medium
     - imshift_dvf4 has its own lv input stage of two inverters, the second
       sized like sg13g2_inv_4, so A drives a gate.
       This stage is built in step 1.
       The sizing loop and the paper's bench still study the bare
       four-device core (*the imshift architecture*, Cells).
     - The arcs check of ``signoff run signoff/imshift.toml``, which passes
       for imshift_dvf4 at tt and ss, and the lowest-supply search of
       ``benches/dvf4.sp``, which drives the extracted cell through its own
       stage (840 mV at tt, 830 mV at ss).
       The study page ``doc/study.rst`` (``make study``) gives the bare core
       imshift_dvf4_core a row of its own, marked as a study circuit with
       this finding's reason: the DVF4 generator draws it without the stage,
       ``signoff extract`` extracts it in its own run folder, and
       ``benches/dvf4.sp`` runs on it at tt and ss with sg13g2_inv_4 driving
       M1 and M2. test_bare_core_is_drc_clean_and_matches_its_schematic and
       test_bare_core_row_against_its_schematic in ``tests/test_study.py``
       draw it through the kit's DRC and ``signoff extract``, and hold its
       committed tt row within 30 % of the same deck on its schematic.
   * - R7
     - Kit standard-cell rails reach 0.22 um past the row edge.
       A VDDH Metal1 rail on the core edge of the slice would merge with the
       VSS rail of the abutting core stub, and DRC cannot see that short.
     - high
     - VSS runs along the top (core) edge of the slice, where it matches a
       stub row placed R0.
       VDDH runs along the bottom (pad) edge, where the pad has no Metal1
       within 12 um.
       The demonstrator tile goes through LVS as well as DRC
       (*the imshift architecture*, Slice template and Demonstrator).
     - test_rails_on_their_edges in ``tests/test_slices.py`` checks that
       VSS is on the core (top) edge and VDDH on the pad (bottom) edge of
       every drawn slice. ``make demo`` (``signoff run signoff/demo.toml``)
       passes LVS of imshift_demo, whose stub rows abut the slices' VSS
       edge. The bottom row sits 0.43 um above the slices, joined to their
       VSS rail by a Metal1 bridge, because with the two VSS rails
       overlapping the kit cells' tap contacts come 0.08 um from the
       slices' (Cnt.b) (``doc/demo.rst``).
       test_stub_vss_rail_lies_on_the_slices_vss_rail in
       ``tests/test_demo.py`` reads the joined Metal1 back from the GDS.
   * - R8
     - Leakage figures in the pA range (DVF4 static 0.07 to 25 pA, reverse
       about 1e-16 A) are where signoff takes a figure as printed without
       its unit prefix.
       Those rows then fail with no value.
     - medium
     - Each bench lists its leakage figures under ``as_printed`` with the
       reason.
       Every pA figure is backed by a second computation, the DC operating
       point compared with the end of the transient, and by an off-current
       estimate (*the imshift architecture*, Benches and figures).
     - The pA figures are listed in ``as_printed`` of each ``[[bench]]`` in
       ``signoff/imshift.toml``, with the reason.
       test_static_against_the_end_of_a_hold in ``tests/test_benches.py``
       holds signoff's static_a0_na and static_a1_na of every plain up
       converter at tt within 10 % of the end of a 200 ns hold in a
       transient, and test_reverse_against_the_end_of_a_hold does the same for
       reverse_signed_na (R5). The iso deck's figures are
       operating points themselves, and they agree with the leakage
       of the iso Liberty (0.73 pA at tt in the bench, 2.4 pW over 3.3 V in
       the tt library), which was computed apart from the bench.
   * - R9
     - On the demonstrator tile the pads alone cover Metal3 to Metal5 at
       59 % against a 60 % maximum.
       A 2 um Metal3 VDD stripe 800 um long would break M3.k, and Metal2 and
       GatPoly need fill over the pad footprints to reach their minimums.
     - medium
     - VDD is on Metal1, and the core stub is at least 30 um tall.
       No fill is drawn on Metal3 to TopMetal1.
       Metal2, GatPoly and Activ fill is placed over the free area of the
       pads in the top cell.
       The template documentation gives the density budget for each layer,
       and ``make demo`` runs the density rules first
       (*the imshift architecture*, Demonstrator).
     - test_rails_on_their_edges in ``tests/test_slices.py`` checks that
       VDD is on Metal1. ``make demo`` passes DRC with density on
       imshift_demo. With the end straps the tile's Metal3 to Metal5 stand
       at 57.9, 56.8 and 56.8 % against 60 %, measured by the kit's density
       deck in that run; the review's 59 % for the pads alone was not
       reproduced (``doc/template.rst``, Density of the demonstrator).
   * - R10
     - The kit's output pad expects c2p in the core domain, because c2p
       drives an sg13_lv inverter gate inside sg13g2_GateLevelUpInv.
       A 3.3 V X on c2p overstresses a thin gate oxide.
     - high
     - No fix is possible with that pad, so the slices leave it: X sits over
       padres of sg13g2_IOPadAnalog, whose core side takes 3.3 V (R14, R17),
       and the demonstrator is built on analog pads.
       The README and ``doc/template.rst`` say why c2p is never used.
     - test_x_read_back_over_padres and test_x_moved_outside_padres_fails in
       ``tests/test_slices.py``; the template check in ``imshift.template``,
       which every build runs.
   * - R11
     - With a 2 ps transient step the random-vector benches alone take about
       50 minutes of CI, and the latch setup and hold searches add about 10
       more.
     - medium
     - The benches first capped the transient step at 10 ps. Finding R34
       replaced that cap with the settings that ``doc/benches.rst`` chooses
       against a 1 ps reference: a 200 ps cap with trtol 1 and chgtol 1e-16
       (100 ps on the down shifter's bench), within 1 ps and 0.5 % of the
       reference.
       The CI budget has its own lines for the 2 x 2 sizing test and the
       latch searches (*the imshift architecture*, CI budget).
     - Every ``tran`` of the converter decks runs at its kind's setting
       (test_settings_in_use_are_the_pages_choice and
       test_decks_carry_their_setting in ``tests/test_converge.py``).
       ``.ci/run`` on a clean clone held to two cores (``taskset -c 0,1``)
       took 41 min 13 s after the sizing loop re-sized both converters
       with their input stages, with the decks still at the 10 ps cap:
       the tests in 9 min 57 s (the second
       simulations of the bench figures, the 2 x 2 DVF4 sizing grid at tt
       and the bare DVF4 core against its schematic among them), then the
       characterisation, the three benches at tt and ss, both faults,
       ``make study`` (with the bare core's extraction and its runs at tt
       and ss) and ``make demo``.
   * - R12
     - Every slice measures 80 x 11.34 um (907 um2) while the kit's LevelUp
       takes 95 um2, so slice area cannot rank the converters.
     - low
     - The report gives slice area together with the drawn device area (the
       bounding box of the devices and their local wiring), next to the
       kit's cell (*the imshift architecture*, Benches and figures).
     - ``doc/study.rst``, written by ``make study``, gives slice area and
       device area for imshift_std (907.2 and 108.3 um2), imshift_dvf4
       (907.2 and 215.9 um2) and the kit's sg13g2_LevelUp (95.2 and
       57.8 um2). Device area is the bounding box of every transistor's
       diffusion and gate poly. It leaves Metal1 and Metal2 out, because
       our rails and the X spine cross the whole slice, so the local wiring
       counts only where it lies inside that box.
       test_device_area_by_hand in ``tests/test_study.py`` checks the
       measure on a drawn case.
   * - R13
     - The fault that swaps enable and data on imshift_dvf4en is caught only
       because 1.2 V on the enable input reads as low.
       Since X = A & EN is symmetric, the logic alone cannot tell the two
       inputs apart.
     - low
     - Left as it is.
       The catch rests on the cell's own EN stage on VDDH. The powered-down
       row was to give a second catch; finding R24 showed that it cannot,
       and the static row with both inputs high stands in.
     - The faults dvf4en_swap (fails logic) and dvf4en_swap_static (fails
       spec:dvf4en_static) on ``tests/faults/dvf4en_swap.patch``, both
       caught in ``make signoff``.

Second reading of the plan
--------------------------

Two more cases came from a second reading of the plan and the specification
(R14, R15), and four from a review of the move to the analog pad (R16 to R19).
All held for the plan as it then stood.
The R15 figures come from ``ngspice -b`` on the decks in ``benches/review/``,
run with PDK=ihp-sg13g2 from a folder that holds the kit's ``.spiceinit``.
The ss run swaps the tt model sections for ss and sets vdd 1.08 V, vddh 3.0 V
and 125 C; the low-supply run sets vdd to 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 7 29 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R14
     - The template put X over c2p of sg13g2_IOPadOut4mA so that the two
       meet by abutment.
       In the kit's ``sg13g2_io.spi`` c2p reaches the input of
       sg13g2_LevelUpInv inside sg13g2_GateLevelUpInv, which is the gate of
       an sg13_lv_nmos and an sg13_lv_pmos, so X high puts 3.3 V across thin
       oxide while DRC, LVS and density all pass.
       Parking it in ``signoff/pending`` blocks every release, and a pad
       chosen later would move X and redo every slice.
       This was read from the kit's files; nothing was simulated.
     - high
     - Fixed while only two slices exist: the template takes its width and
       X from sg13g2_IOPadAnalog, the one kit pad whose core side takes a
       3.3 V signal, and X sits over its padres (R17). imshift_tap and
       imshift_dvf4 were redrawn on it and their LEF regenerated.
     - The template tests named under R17; ``signoff run
       signoff/imshift.toml`` (drc, lvs, lef) on the redrawn slices.
       ``make demo`` passes LVS of eight imshift_dvf4 slices on eight
       sg13g2_IOPadAnalog pads, each X joined to its pad's padres.
   * - R15
     - The half-latch converter as planned (hv NMOS pass with its gate on
       VDD from A to node P, hv inverter from P to X, hv PMOS half-latch
       gated by X) does not switch in any useful time.
       In ``benches/review/halflatch_planned.sp`` at tt, with A high, P
       stalls at 0.61 V and X stays at 3.28 V with 2.8 uA from VDDH after
       20 ns. The pass NMOS keeps charging P below threshold, and X falls
       only after 0.32 ms.
       Had it switched, it would give X = !A.
     - high
     - An lv inverter at the input. The pass NMOS carries its output to P,
       the hv inverter's NMOS gate takes the same full-swing output
       directly, and only its PMOS gate sits on P, which gives X = A.
       ``benches/review/halflatch_fixed.sp`` at tt swings rail to rail
       (X reaches 10 % of VDDH 2.3 ns after A falls and 90 % 0.45 ns after
       it rises, pA static current).
       At its trial sizes it does not meet ss (X reaches only 2.38 V in
       20 ns, drawing 50 uA from VDDH), and at tt with a 0.9 V input supply
       X stays at 3.07 V with 41 uA.
       The cell was then sized by the loop before it was drawn (R21).
     - The logic check of imshift_halflatch in ``make signoff``, which
       passes at tt and ss, and its binding rows, all met (R21).
       ``doc/halflatch.rst`` describes the circuit as built.
   * - R16
     - A tile of analog pads fails LVS in three ways. The kit's CDL netlist
       holds ideal resistors, which signoff refuses. With the SPICE
       netlist, vss and iovss meet in the substrate. Inside one pad the two
       iovdd bands (y = 66 to 91.5 and 93.5 to 119) and the iovss band at
       y = 34.5 to 60 are not joined; only the kit's IOVdd and IOVss pads join
       them in a ring.
       The review found this with signoff lvs on the bare kit pad; it was
       not run here.
     - high
     - The tile's schematic includes the pad from ``sg13g2_io.spi`` with
       VSS, vss and iovss as one net, and Metal3 to Metal5 straps in the free
       area under the two end tap slices join the bands. Power pads there
       would raise Metal3 to about 67 % against the 60 % maximum.
     - ``make demo`` passes LVS of imshift_demo (648 devices and 19 ports
       match) with the pad from ``sg13g2_io.spi``. signoff also asks that
       both grounds meet in metal, not only in the substrate, so a Metal2
       riser at each end joins the pads' iovss to the slices' VSS rail.
       test_end_straps_join_the_pad_bands in ``tests/test_demo.py`` reads
       each strap back from the GDS as one shape with the end pad's band.
   * - R17
     - On the analog pad's pin pad, X would put M4's gate straight on the
       bond pad, behind only the primary clamps and diodes. In the kit's
       ``sg13g2_io.spi`` the pad's padres, and the kit's sg13g2_LevelDown,
       reach the bond pad through sg13g2_SecondaryProtection (an rppd of
       l = 2.0 um and w = 1.0 um, which the review gives as 587 ohm, and two
       diodes).
     - high
     - X sits over padres: Metal2 x = 57.355 to 57.855 at the pad's core
       edge, the span that ``sg13g2_io.gds`` draws. Every other Metal2 of a
       slice keeps 0.21 from the pad's Metal2 at that edge, plain and
       mirrored. The resistor is small beside the on-resistance of M3.
     - test_x_read_back_over_padres (X of the drawn imshift_dvf4 against
       the padres span read from ``sg13g2_io.lef``),
       test_x_moved_outside_padres_fails and test_x_narrower_than_padres_fails
       in ``tests/test_slices.py``; test_slices_clear_the_pad_edge and the
       cases either side of each limit in ``tests/test_checks.py``.
       LVS of slice and pad together passes in ``make demo``, and
       test_each_x_lands_on_its_pads_padres in ``tests/test_demo.py`` reads
       each X back from the tile's GDS as one Metal2 shape with its pad's
       padres. The demo bench (``benches/demo.sp``) drives every channel
       through its buffer, slice and padres to the bond pad at DC.
   * - R18
     - A passing ``make demo`` on analog pads does not meet the brief's
       "eight sg13g2_io output pads" as written, and nothing said so.
     - medium
     - The README states the departure and the c2p reason, and the
       demonstrator's page ``doc/demo.rst`` repeats it.
     - The README, section Demonstrator, and ``doc/demo.rst``.
   * - R19
     - The analog pads give Metal1 only 28 % of the tile against M1.j's
       35 % minimum, and kit fill cells in the core stub add only about 8 %,
       so the plan's fill list (Metal2, GatPoly, Activ) fails M1.j.
       These figures are the review's; nothing was measured here.
     - medium
     - Metal1 joins the fill over the pads' free area and the two end
       areas, and ``doc/template.rst`` gives its line in the density budget.
     - DRC with density in ``make demo`` passes with Metal1 at 37.5 %
       (30.9 % before fill, measured by ``imshift.fill.density`` and by the
       kit's density deck in that run, which agree to the last digit).
       The kit's deck in that run checks the Activ and GatPoly fill rules;
       it has none for metal fill, so ``tests/test_fill.py`` checks the
       metal fill's widths and spacings on small cases.
   * - R20
     - The lock came to hold the spec rows of all ten cells while the
       project's copy held the first four, so ``signoff lock`` in a clean
       clone reports the file changed and CI fails, whatever the landing
       holds.
     - high
     - The first landing after the change copies the lock again and lists
       each new binding row whose cell is not drawn as
       ``imshift:spec:ROW`` in ``signoff/pending``; the stretch rows stay
       out, because nothing fails under them.
     - ``signoff lock`` in ``.ci/run`` (through ``make signoff``), which
       passed on a clean clone of the landing that copied the lock, with
       the 20 new rows open in the spec check and listed in
       ``signoff/pending``.
   * - R21
     - The half-latch converter at its one trial sizing does not fall at
       ss: 20 ns after A falls X is still at 2.38 V and draws 49.7 uA from
       VDDH, crossing VDDH/2 only after 31.6 ns. Characterisation stops on
       an output that misses its level, and it runs before signoff, so
       adding the cell to the library stops CI instead of leaving its rows
       open.
     - high
     - Both rivals went through the sizing loop before they were drawn
       into the library, each over a coarse grid and a finer one around
       the coarse choice; a rival joins the library only once a point of
       its grid switches at tt and at ss. Where no point meets every
       binding row, the loop chooses the least PDP among the points that
       switch and its page says so.
     - ``doc/sizing_rivals.rst`` (``imshift size pass halflatch``, tt and
       ss, seed 1): nine points of the half-latch's coarse grid, all with
       MN2 at 4 um against MP2 at 1.5 um, do not fall at ss and are kept as
       failures; the chosen point (MN2 16 um, MP2 1.5 um, MP1 at L 0.40 um,
       the inverter at 8 fingers) switches at both corners and meets every
       binding row in ``make signoff`` (lowest input supply 830 and 820 mV,
       fall 150.9 and 313.8 ps at tt and ss, vectors of seed 1, at the
       transient settings of ``doc/benches.rst``). imshift_pass switches at every
       point and meets no static row at any, so its loop chose the least
       PDP among the points that switch.
   * - R22
     - imshift_dvf4en with hv switches as wide as M1 and M2 in series with
       them: in the review's schematic runs the lowest input supply rose
       from 840 to 850 mV at tt, 820 to 840 mV at ss and 900 to 910 mV at
       ss and -40 C.
     - medium
     - M2's gate is switched instead of its channel: MG1 on EN passes VDD to
       it and MG0 on the inverted EN pulls it to VSS. The switch MS stays in
       series with M1. In schematic runs here (``ngspice -b`` on the
       schematic with benches/dvf4en_pdp.sp and benches/dvf4en.sp, tt and
       ss, seed 1, at the decks' earlier 10 ps step cap) MS at 2 um cost
       20 mV of lowest input supply at tt and 8 um cost 10 mV, and MG1 at
       1 um slowed the fall by 49 % at tt, because M2's source couples its
       gate down on every fall of X; MG1 at 16 um holds it. On the present
       schematic MG1 at 1 um slows the fall by 44 % at tt, at that setting
       and at the present one alike (``doc/dvf4en.rst``).
     - Spec row dvf4en_vddl_min and the fall on the paper's bench in
       ``make signoff`` (extracted, vectors of seed 1, at the transient
       settings of ``doc/benches.rst``): 850 and 840 mV against
       imshift_dvf4's 840 and 830 mV, fall 213.5 and 425.2 ps against 199.4
       and 394.0 ps (7.1 % and 7.9 %) at tt and ss. At ss and -40 C (the
       decks signoff wrote for ss, run on its extracted netlists at -40 C
       outside signoff, at the same settings) 920 mV against
       imshift_dvf4's 910 mV, fall 351.3 against 330.1 ps.
   * - R23
     - An axis of two values has no inside, so a rule that a chosen size
       must lie inside its axis refuses every choice of the 2 x 2 grid in
       CI. The committed choices also broke it: DVF4's M2 at 16 um, the
       widest value swept, and M3 and XMP1 at L 0.45 um, where the hv PMOS
       bound is 0.40 um.
     - medium
     - In a full run the loop writes its choice into the sizing table only
       where each chosen size has a kept or rejected point on both sides of
       it with the other sizes held, or lies on the kit's least L or W, and
       otherwise names the axis to extend and exits with an error. A failed
       neighbour does not count. A run with ``--axis`` or ``--corner``
       never writes the table, and the 2 x 2 grid in CI raises the
       end-of-axis flag. The grids were extended until the rule held:
       DVF4 over 128 distinct points in three grids and the standard
       converter over 124 in two (``doc/sizing.rst``).
     - The edge tests in ``tests/test_sizing.py``: a three-value M4.l axis
       around the inside minimum of the sizing run on main 4b3ca28 (0.45,
       0.9 and 1.5 um) passes in three orders, a choice on the greatest
       value or on M3.l at 0.45 um is refused in both orders, the kit's
       least L passes and one 5 nm step past it is refused, and a full run
       with stand-in figures writes an inside choice and refuses one on the
       end. test_grid_raises_the_end_of_axis_flag runs the real 2 x 2 grid
       at tt and checks that every axis of its choice is flagged and that
       the table is left as it is.
   * - R24
     - R13's second catch for the enable/data swap does not exist: with VDD
       at 0 V and both inputs low, the swapped and the correct cell give the
       same X and VDDH current. With A and EN high the swapped cell leaves X
       at 0.35 V (tt) and draws tens of uA.
     - low
     - The second catch is the named fault dvf4en_swap_static on
       spec:dvf4en_static, beside dvf4en_swap on logic, both on the one
       patch.
     - ``make signoff``: faults 4 of 4 caught, dvf4en_swap and
       dvf4en_swap_static among them.
   * - R25
     - imshift_pass with A on the pass device's source brings R6 back: into
       10 fF, X falls in 104 ps from a 20 ps ramp but 203 ps from
       sg13g2_inv_1 (223 and 408 ps at ss), so Liberty from ideal ramps is
       a factor of 2 fast behind a core gate, and its 2.5 to 28 uA of VDDH
       current flows out through A.
     - medium
     - imshift_pass has the same two-inverter lv input stage as
       imshift_dvf4: M1 takes its source from the second inverter and M2
       its gate from the first, so A is a gate input and M2's current flows
       to VSS through the second inverter.
     - The arcs check of imshift_pass in ``make signoff``, which sets its
       Liberty delays, slews and energies against fresh ngspice runs at tt
       and ss; test_rival_static_against_operating_points in
       ``tests/test_benches.py`` reads the supply current of the extracted
       cell with A low and high against the deck's.

Fourth round: the split decks
-----------------------------

The fourth round read the move from one deck per converter to two, made
because ngspice simulates every instance of a deck in every analysis. Each
converter's paper's bench, ``benches/NAME_pdp.sp``, now holds the bench and
its ideal-translator base only, and ``benches/NAME.sp`` one copy of the cell
with its load, for the static and reverse currents from DC operating points
and the lowest input supply.

.. list-table::
   :header-rows: 1
   :widths: 7 29 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R26
     - With the power-delay product in a deck of its own, a run of that deck
       that voids leaves only stretch rows without a figure, which signoff
       notes, and goals without a figure, which a whole-group pending row
       covered, so CI stayed green with no PDP measured.
     - high
     - The specification's binding rows std_delay and dvf4_delay (mean of
       rise and fall delay on the paper's bench, at most 2000 ps at every
       corner) read the paper's bench, and ``signoff/pending`` holds one row
       for each goal item, pdp_ratio_tt and pdp_ratio_ss, with its figure.
       The same rows of the cells not drawn yet (pass, halflatch, dvf4en,
       down) stand in ``signoff/pending`` until their decks exist.
     - ``make signoff`` on the split decks (vectors of seed 1, at the
       transient settings of ``doc/benches.rst``): std_delay 250.145 ps at
       tt and 481.505 ps at ss, dvf4_delay 298.565 ps and 563.67 ps, each
       passed; the goals open item by item (pdp_ratio_tt 1.1008,
       pdp_ratio_ss 1.0667).
   * - R27
     - Monte Carlo cannot fit the CI budget on the combined decks: 30 samples
       of DVF4's lowest-supply search alone take 810 s on one core.
     - high
     - Static currents come from operating points, and the search runs on
       one copy of the cell. The sample count of step 8 is set from the
       split decks' one-core times, below.
     - The one-core times below; step 8 is not filed yet.
   * - R28
     - The study and the sizing loop read every figure from one deck, so
       after the split the study's PDP would be missing and every sizing
       point would fail as "X did not follow the vector in time".
     - medium
     - ``benches/converters.toml`` names both decks of each converter, read
       by ``imshift.decks``; ``benches/converter_deck.py`` writes both from
       it, and the sizing loop, the study and the tests run both and merge
       their figures, each figure from the deck that prints it.
     - ``tests/test_decks.py`` (a converter without its supply deck, a
       garbled table, an unknown key, a deck named twice, a path for a name,
       an empty and a missing table are refused);
       ``tests/test_sizing.py`` (a spec row that names a figure on the other
       deck is refused; the 2 x 2 grid runs both decks at each point);
       ``tests/test_study.py`` (each deck gives only its own figures, and a
       row on the other deck is no figure of the converter);
       ``tests/test_benches.py`` (each committed deck is what the generator
       writes and prints exactly the figures of its kind); the before and
       after table below.
   * - R29
     - pytest-xdist's default distribution builds a module's shared fixture
       once per worker, so the 2 x 2 sizing grid would run twice.
     - medium
     - pytest-xdist is in the test extras, and ``make test`` hands whole
       files to a worker (``--dist loadfile``) on every core.
     - The two-core CI time of the landing that split the decks, in its
       closing note.
   * - R30
     - CI runs ``make signoff`` and then ``make test``, but ``make test``
       extracted again, and extraction rewrites an unchanged netlist with a
       new file time. A reader that refused a values file older than its
       netlist would then fail every test on every landing.
     - high
     - CI runs ``make signoff`` before ``make test``, and ``make test`` no
       longer extracts. The tests take each deck's figure from
       ``build/signoff/imshift/spec/values.csv`` through ``imshift.values``,
       which compares signoff's copy of each netlist
       (``build/signoff/imshift/netlists``) with ``build/extracted`` by
       content, never by file time, and the second simulation runs on that
       copy. The study's agreement runs use the same copies.
     - ``tests/test_values.py``: test_netlist_extracted_again_unchanged_passes
       (same content, newer file), test_netlist_with_a_device_changed_fails,
       test_missing_netlist_fails; ``.ci/run`` on a clean clone, which runs
       the tests after signoff.
   * - R31
     - signoff writes to values.csv only figures that have a [[spec]] row, so
       direct_rise_ps, direct_fall_ps, cell_energy_fj and reverse_signed_na
       existed only in run logs, the half-latch's strict expected failure
       would pass on a missing figure, and a sigma/mean row writes one value.
     - high
     - Ten stretch rows in ``signoff/imshift.toml`` (the direct delays of
       DVF4 and the down shifter, DVF4's cell energy, and reverse_signed_na of
       dvf4, std, pass, halflatch and down), so that every figure a test or
       the study reads has a row. The reader raises ``ValuesError``, which is
       no AssertionError, on a figure without a row, a row without its value
       at the corner, a missing, garbled or doubled value and a netlist that
       differs, each message naming ``make signoff``; every listed miss
       carries ``raises=AssertionError``, so no expected failure accepts a
       reader error. The mismatch table's rows come with the Monte Carlo
       runs (study:monte_carlo in ``signoff/pending``).
     - ``tests/test_values.py``: test_figure_with_no_row_fails,
       test_row_without_the_figure_at_the_corner_fails,
       test_garbled_values_file_fails,
       test_every_figure_the_study_reads_has_a_row,
       test_figure_of_a_second_simulation_has_a_stretch_row,
       test_missing_values_file_under_a_listed_miss (a missing values file
       under a listed miss fails with ``raises=AssertionError`` and passes
       as an expected failure without it) and
       test_every_listed_miss_takes_only_an_assertion.
   * - R32
     - The fast corner and the cold and hot rows go into
       ``signoff/imshift.toml``, but the characteriser, the command line and
       the sizing loop read corners and rows from
       ``signoff/imshift.limits.toml`` alone, so an ff corner there got no
       Liberty file and the loop could keep a point that breaks a hot row.
     - high
     - ``imshift.config`` reads ``signoff/imshift.toml`` and follows its
       include as signoff does; the characteriser, the command line, the
       sizing loop, the figures reader and the study take corners, rows and
       cells from it. The ff corner and the 30 cold and hot rows stand in
       the project's file, and signoff runs them: ``make signoff`` writes
       ``lib/imshift_ff_1p32V_3p60V_m40C.lib``. The sizing loop lists the
       cold and hot rows but does not run their conditions yet, and its page
       names them as rows it did not judge. A lock that later takes the rows
       over needs them deleted from the project's file in the same landing,
       because signoff refuses two rows of one name (the loader refuses them
       too).
     - ``tests/test_config.py`` (a corner and a row only in the project's
       file are listed by the characteriser and the sizing loop; a missing,
       garbled or non-path include, a file included twice, a row or corner
       in both files and a corner without its Liberty file fail; the
       library's file gives ff and the cold and hot rows); the ``signoff
       run signoff/imshift.toml`` of CI, whose liberty and arcs checks read
       the ff file.
   * - R34
     - The plan's time cut assumed a paper's bench 1.7 to 3.7 times faster,
       but both of its trials missed their own bounds (a 20 ps cap gave
       +0.74 % energy at ss; trtol 1 at a 100 ps cap gave +1.56 ps on the
       fall at tt and +7.6 ps direct rise and +1.4 % energy at ss), and the
       2 ps cap that met them ran 5 times slower.
     - high
     - ``imshift converge`` (``make converge``) writes ``doc/benches.rst``:
       each deck kind and the characteriser's transients run at the reference
       (1 ps cap, trtol 1) and at candidates on every converter at tt and ss,
       and the fastest admissible setting is written into
       ``benches/converter_deck.py`` and ``src/imshift/characterise.py``.
       The decks take a 200 ps cap with trtol 1 and chgtol 1e-16 (the
       paper's bench within 0.70 ps and 0.48 % of the reference, 80 s of one
       core against 298 s at the old 10 ps cap), except the down shifter's
       bench, whose 200 ps cap missed by +0.516 % energy at ss and which
       takes 100 ps. The old 10 ps cap missed by +1.16 % energy (DVF4 at ss).
       No characteriser candidate with trtol 1 was admissible short of a
       2 ps cap, three times the old rule's time, because the 10 % and 90 %
       crossings of the output's tails moved by 1 to 8 ps; a 20 ps cap with
       trtol 0.1 and chgtol 1e-16 is admissible (0.77 ps, 0.38 %) at half the
       old rule's time.
     - ``doc/benches.rst``; ``tests/test_converge.py`` (the pick, with bounds
       just past and just inside, two admissible settings in both orders, a
       missing reference and garbled figures; the page's choices are the
       settings in use; the lowest supply and the static figures against the
       reference at one point); test_delay_against_the_reference and
       test_energy_against_two_edges in ``tests/test_benches.py`` and
       ``tests/test_down_bench.py`` (one rise and one fall at the reference
       setting); the two-core CI times in the closing note.

Before and after the split
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure of imshift_dvf4 and imshift_std at tt and ss, from the combined
deck of main 87384a7 and from the split decks. Before: ``signoff sim
signoff/imshift.toml BENCH --corner C`` for BENCH dvf4 and std on a clone of
87384a7 after its ``make extract``, figures read from each run's
``run.log``. After: ``make signoff`` on the split decks (the same extracted
netlists, since no layout changed), figures read from
``build/signoff/imshift/spec/BENCH/C/run.log``. Vectors of seed 1 throughout.
The bar was 1 % for delays, energy and PDP, the same lowest input supply, and
1 % or 1 pA for the static and reverse currents. Every figure meets it: the
delays, the supply figures and cell_energy_fj agree to every printed digit,
and energy_fj, power_uw and pdp_aj move by at most 0.016 % (the standard
converter at ss), because the base's load charge q_load_b changes in the
fourth digit when the transient steps follow fewer instances.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 16 16 16

   * - Cell
     - Figure
     - tt, 87384a7
     - tt, split
     - ss, 87384a7
     - ss, split
   * - imshift_dvf4
     - rise_ps
     - 398.62
     - 398.62
     - 734.83
     - 734.83
   * - imshift_dvf4
     - fall_ps
     - 199.73
     - 199.73
     - 394.62
     - 394.62
   * - imshift_dvf4
     - delay_ps
     - 299.175
     - 299.175
     - 564.725
     - 564.725
   * - imshift_dvf4
     - direct_rise_ps
     - 383.19
     - 383.19
     - 690.61
     - 690.61
   * - imshift_dvf4
     - direct_fall_ps
     - 169.06
     - 169.06
     - 334.53
     - 334.53
   * - imshift_dvf4
     - energy_fj
     - 484.193
     - 484.199
     - 427.262
     - 427.234
   * - imshift_dvf4
     - cell_energy_fj
     - 371.008
     - 371.008
     - 325.797
     - 325.797
   * - imshift_dvf4
     - power_uw
     - 67.1158
     - 67.1167
     - 29.6122
     - 29.6103
   * - imshift_dvf4
     - pdp_aj
     - 20079.4
     - 20079.6
     - 16722.7
     - 16721.7
   * - imshift_dvf4
     - static_a0_na
     - 0.83182
     - 0.83182
     - 5.66699
     - 5.66699
   * - imshift_dvf4
     - static_a1_na
     - 0.571162
     - 0.571163
     - 2.79108
     - 2.79108
   * - imshift_dvf4
     - reverse_na
     - 0
     - 0
     - 0
     - 0
   * - imshift_dvf4
     - reverse_signed_na
     - -0.571087
     - -0.571087
     - -2.78397
     - -2.78397
   * - imshift_dvf4
     - vddl_min_mv
     - 840
     - 840
     - 830
     - 830
   * - imshift_std
     - rise_ps
     - 327.59
     - 327.59
     - 602.35
     - 602.35
   * - imshift_std
     - fall_ps
     - 173.12
     - 173.12
     - 362.05
     - 362.05
   * - imshift_std
     - delay_ps
     - 250.355
     - 250.355
     - 482.2
     - 482.2
   * - imshift_std
     - direct_rise_ps
     - 305.9
     - 305.9
     - 554.01
     - 554.01
   * - imshift_std
     - direct_fall_ps
     - 137.89
     - 137.89
     - 292.48
     - 292.48
   * - imshift_std
     - energy_fj
     - 524.65
     - 524.656
     - 468.933
     - 468.86
   * - imshift_std
     - cell_energy_fj
     - 429.502
     - 429.502
     - 377.418
     - 377.418
   * - imshift_std
     - power_uw
     - 72.7238
     - 72.7246
     - 32.5003
     - 32.4952
   * - imshift_std
     - pdp_aj
     - 18206.8
     - 18207
     - 15671.6
     - 15669.2
   * - imshift_std
     - static_a0_na
     - 0.0624258
     - 0.0624259
     - 0.535787
     - 0.535787
   * - imshift_std
     - static_a1_na
     - 0.263747
     - 0.263747
     - 1.90356
     - 1.90356
   * - imshift_std
     - reverse_na
     - 0
     - 0
     - 0
     - 0
   * - imshift_std
     - reverse_signed_na
     - -0.124937
     - -0.124937
     - -0.488097
     - -0.488097
   * - imshift_std
     - vddl_min_mv
     - 820
     - 820
     - 820
     - 820

One-core times of the same ``signoff sim`` runs (``/usr/bin/time``, each run
held to one core with ``taskset``, six runs at once on an eight-core
machine, the corners of one bench one after the other):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Deck
     - tt (s)
     - ss (s)
   * - benches/dvf4.sp at 87384a7 (combined)
     - 165.5
     - 223.9
   * - benches/std.sp at 87384a7 (combined)
     - 109.5
     - 157.8
   * - benches/dvf4_pdp.sp
     - 31.8
     - 54.0
   * - benches/dvf4.sp (split)
     - 30.3
     - 22.1
   * - benches/std_pdp.sp
     - 26.7
     - 40.5
   * - benches/std.sp (split)
     - 21.4
     - 17.6
