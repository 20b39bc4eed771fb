imshift_dvf4en
==============

imshift_dvf4en is imshift_dvf4 with an enable: X = A & EN, with A in the
1.2 V domain and EN in the 3.3 V domain. EN low holds X low and cuts every
path from A and from VDDH to X, also while VDD is at 0 V, so a powered-down
core leaves a defined level on the 3.3 V side. Liberty marks EN as the
level shifter's enable pin (``level_shifter_enable_pin``, related to VDDH).

.. list-table::
   :header-rows: 1
   :widths: 10 18 22 16 34

   * - Device
     - Model
     - W / L (um), fingers
     - Nets (d g s)
     - Job
   * - I1N, I1P, I2N, I2P, M3, M4
     - as in imshift_dvf4
     - as in imshift_dvf4
     - as in imshift_dvf4
     - the lv input stage, the pull-up of X and the keeper of node n
   * - M1
     - sg13_hv_nmos
     - 2.00 / 0.45
     - n in s
     - pulls node n low while in is high, through MS
   * - M2
     - sg13_hv_nmos
     - 16.00 / 0.45 x 8
     - X g2 in
     - pass device, its gate on g2, pulls X low
   * - MS
     - sg13_hv_nmos
     - 8.00 / 0.45 x 4
     - s EN VSS
     - switch in series with M1: EN low cuts M1 off node n
   * - MG1
     - sg13_hv_nmos
     - 16.00 / 0.45 x 8
     - g2 EN VDD
     - passes VDD to M2's gate while EN is high
   * - MG0
     - sg13_hv_nmos
     - 0.50 / 0.45
     - g2 enb VSS
     - pulls M2's gate to VSS while EN is low
   * - MEP, MEN
     - sg13_hv_pmos, sg13_hv_nmos
     - 1.00 / 0.45, 0.50 / 0.45
     - enb EN VDDH, enb EN VSS
     - EN inverter on VDDH
   * - MX
     - sg13_hv_nmos
     - 1.00 / 0.45
     - X enb VSS
     - holds X low while EN is low

``src/imshift/cells/dvf4en.toml`` holds only the enable's devices; it names
``dvf4.toml`` as its base, from which the core and the input stage are read,
so the cell follows every sizing that the loop writes there. The layout and
``schematics/imshift_dvf4en.spice`` are both written from the two tables.

With EN low, MS cuts M1 from node n, MG0 turns M2 off, so A no longer reaches
X, and MX holds X low; M4 then holds node n at VDDH and M3 off (finding R4).
A switch in M2's channel, as first planned, would have cost the ratioed fall
its margin (finding R22), so M2's gate is switched instead. MS and MG1 are
wide for two reasons measured on the schematic (``ngspice -b`` on
benches/dvf4en_pdp.sp and benches/dvf4en.sp, tt and ss, seed 1): MS at 2 um
cost 20 mV of lowest input supply at tt against 10 mV at 8 um, and MG1 at 1 um
let M2's source couple its gate down on every fall of X, which slowed the
fall by 49 % at tt. Those runs were made at the decks' earlier 10 ps step cap
on the sizes of the time. On the present schematic, with every other size as
committed, MG1 at 1 um slows the fall from 206.9 to 297.6 ps (44 %) at tt,
and by the same 44 % at the earlier setting (``ngspice -b`` on the paper's
bench as signoff wrote it for tt, vectors of seed 1, at the transient
settings of ``doc/benches.rst``).

Layout
------

The slice is imshift_dvf4's, drawn by the same generator with M1's source
and M2's gate left free. MS sits left of M1, its drains joined to M1's source
on Metal2 and its sources on VSS risers. EN enters on Metal2 at the core
edge left of MS and runs along a Metal2 line between the track and the hv
NMOS row to MS, MG1 and the EN inverter. MG1, MG0, MX and the EN inverter
sit right of M2 under the lv stage; node g2 runs on Metal1 along the top of
the NMOS row from M2's gate head, the EN inverter's output on a second
Metal2 line, and MX's drain joins X on the track.

Figures
-------

From ``make signoff`` (signoff run signoff/imshift.toml, tt and ss, extracted
netlist, vectors of seed 1, at the transient settings of ``doc/benches.rst``),
EN high on the paper's bench:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - rise, fall (ps)
     - 423.2, 213.5
     - 786.9, 425.2
   * - PDP (aJ)
     - 22330
     - 18921
   * - static current, worst (A, EN) state (nA)
     - 0.832
     - 5.73
   * - VDDH current, VDD at 0 V, A and EN low (nA)
     - 0.00033
     - 0.037
   * - X, VDD at 0 V, A and EN low (mV)
     - 2.3e-7
     - 5.0e-5
   * - reverse current (nA)
     - 0
     - 0
   * - lowest input supply (mV)
     - 850
     - 840

Beside imshift_dvf4 in the same run (fall 199.4 and 394.0 ps, lowest input
supply 840 and 830 mV) the fall is 7.1 % slower at tt and 7.9 % at ss, and
the lowest input supply 10 mV higher at both. At ss and -40 C the lowest
input supply is 920 mV against imshift_dvf4's 910 mV, both over the 900 mV
of the cold rows, and at ff and 125 C its worst static current is 218.9 nA,
over the hot row's 100 nA, as imshift_dvf4's stage draws (``make signoff``,
signoff run signoff/imshift.toml, vectors of seed 1; ``signoff/pending``).
The fall at ss and -40 C, 351.3 against 330.1 ps, came from both cells'
decks as signoff wrote them for ss, with the temperature set to -40 C and run
outside signoff on the same extracted netlists.

On the fastest EN edge of the characterisation (25 ps for 3.3 V into 2 fF)
EN lifts X to 0.44 V for a moment before X rises, over 10 % of VDDH; the
characteriser takes each edge as the output's last crossing of each level in
its window, so this kick is not taken for the edge.

The faults dvf4en_swap and dvf4en_swap_static of ``signoff/imshift.toml``
swap A and EN in the generator (``tests/faults/dvf4en_swap.patch``): the logic
check and the static row each catch it (findings R13 and R24).
