# imshift

Level-up shifters for IHP SG13G2, from the 1.2 V core to 3.3 V I/O, drawn as
slices at the 80 um pitch of the kit's pad cells, with a level-down shifter and
a decap slice beside them. Each slice is extracted,
characterised and compared with the kit's own sg13g2_LevelUp, so an I/O team
can pick the converter to tape out.

Every layout is generated with klayout.db from our own PCells in
`src/imshift/pcells`. No kit cell or kit PCell is placed inside a library cell.

## Cells

| Cell | Function | State |
| --- | --- | --- |
| imshift_tap | tap and fill slice | drawn, DRC and LVS clean, Liberty (leakage) |
| imshift_dvf4 | X = A, DVF4 converter with its own lv input stage | drawn, DRC and LVS clean, characterised at tt, ss and ff; misses the cold supply row (910 mV) and both hot static rows (218 and 112 nA; `signoff/pending`) |
| imshift_std | X = A, standard cross-coupled converter | drawn, DRC and LVS clean, characterised at tt, ss and ff; meets every row, the cold and hot ones included |
| imshift_iso | X = A & EN, isolation clamp with A and EN in the 3.3 V domain | drawn, DRC and LVS clean, characterised at tt, ss and ff; meets every row |
| imshift_dvf4en | X = A & EN, imshift_dvf4 with an enable on VDDH that holds X low, also with VDD at 0 V (`doc/dvf4en.rst`) | drawn, DRC and LVS clean, characterised at tt, ss and ff; misses the cold supply row (920 mV) and the hot static row (219 nA), as imshift_dvf4 |
| imshift_pass | X = A, a rival: the pass-transistor converter of the paper's Figure 2 behind imshift_dvf4's lv input stage (`doc/pass.rst`) | drawn, DRC and LVS clean, characterised at tt, ss and ff; misses the static row with A low (52 uA at tt, 29 uA at ss, 88 uA at ff) and both hot static rows (`signoff/pending`) |
| imshift_halflatch | X = A, a rival: the pass-transistor half-latch converter with an lv input inverter (`doc/halflatch.rst`) | drawn, DRC and LVS clean, characterised at tt, ss and ff; meets every locked row, misses the hot static row with A high (138 nA) |
| imshift_down | X = A from 3.3 V to 1.2 V: A over padres at the pad edge, an hv inverter on VDD, an lv inverter, X at the core edge (`doc/down.rst`) | drawn, DRC and LVS clean, characterised at tt, ss and ff; meets every row, the cold and hot ones included |
| imshift_lclatch | Q follows D while G is high and holds while G is low; D and G in the 1.2 V domain, Q in the 3.3 V domain: imshift_dvf4's converter on D and on G, then a static latch on VDDH (`doc/lclatch.rst`) | drawn, DRC and LVS clean, characterised at tt, ss and ff with its latch arcs, setup, hold and pulse width; meets every locked row, misses the cold supply row (910 mV) and the hot static row (437 nA), as imshift_dvf4 |
| imshift_decap | hv MOS capacitors from VDDH and VDD to VSS, no logic (`doc/decap.rst`) | drawn, DRC and LVS clean, Liberty (leakage); 1.29 pF on VDDH and 0.74 pF on VDD at tt |

Views: GDS (`make gds`, not committed), LEF in `lef/`, Liberty per corner in
`lib/` (tt, ss and ff; two supplies, level-shifter and isolation attributes, and the latch's
`latch` group with its setup, hold and pulse width), Verilog models
in `verilog/` with delays read from the tt Liberty, and a datasheet per cell in
`doc/datasheets/`. `doc/characterisation.rst` says how the Liberty figures are
measured.

Benches: each converter, imshift_dvf4en and the two rivals included, has two decks, named in
`benches/converters.toml` and written by `benches/converter_deck.py`. `benches/dvf4_pdp.sp` and
`benches/std_pdp.sp` hold the paper's bench with its ideal-translator base and
nothing else, and print the delays, the energy and the power-delay product.
`benches/dvf4.sp` and `benches/std.sp` hold one copy of the cell with the same
load on a source of its own, and print the static and reverse currents from DC
operating points in each input state and the lowest input supply: the least VDD, on a 10 mV grid,
at which X reaches 90 % of VDDH within 20 ns after A rises and 10 % within 20 ns after A falls. The split
keeps ngspice from re-simulating every copy of the cell in every analysis; the
figures agree with the combined deck of main 87384a7 (`doc/design_review.rst`,
finding R28). `benches/iso.sp` gives the clamp's static current in its four
states. imshift_dvf4en's paper's bench holds EN high, and its second deck
gives the worst static current of the four (A, EN) states, the VDDH current
and the level of X with VDD at 0 V and A and EN low, and the lowest input
supply with EN high. imshift_down has the same two decks turned round
(`benches/down_pdp.sp` and `benches/down.sp`): four unit hv inverters on VDDH
drive A, X drives four sg13g2_inv_1 on VDD, and its search lowers the core
supply. `benches/decap.sp` gives the decap's leakage and the small-signal
capacitance of each supply. `benches/lclatch.sp` gives the latch's worst
static and reverse current over its six (D, G, Q) states, its lowest input
supply (the same windows for Q after D with G high, Q holding while G is low), and its G-to-Q and D-to-Q delays on the paper's load. signoff runs them on the extracted netlists at the corners tt, ss
and ff, and runs the second decks again at ss and -40 C and at ff and 125 C for the cold and hot rows
of `signoff/imshift.toml`: every up converter's lowest input supply (and the down shifter's lowest
core supply) at most 900 mV when cold, every static and powered-down current at most 100 nA and every
reverse current at most 10 nA when hot. Every locked row is met but imshift_pass's static row with A
low. Cold, imshift_dvf4 needs 910 mV, and imshift_dvf4en and imshift_lclatch, which share its
converter, 920 and 910 mV. Hot, every converter with imshift_dvf4's input stage draws 112 to 437 nA,
nearly all of it from VDD in the stage's least-length lv devices, and imshift_halflatch 138 nA with A
high. The two goals are not met either: DVF4's power-delay product is 1.10 times the standard
converter's at tt and 1.07 times at ss. All of these stand in `signoff/pending` with their figures.

Each kind of deck, and the characteriser, runs with the transient setting
(first step, step cap, trtol, chgtol) of the convergence table in
`doc/benches.rst`, which `make converge` writes: every setting is run on every
converter at tt and ss beside a reference at a 1 ps cap with trtol 1, and the
fastest one that keeps every delay within 1 ps, every energy and PDP within
0.5 % and every lowest supply and static figure equal is chosen. The decks
take a 200 ps cap with trtol 1 and chgtol 1e-16 (100 ps for the level-down
shifter's bench), and the characteriser a 20 ps cap with trtol 0.1 and
chgtol 1e-16. The choices are written into `benches/converter_deck.py` and
`src/imshift/characterise.py`, and a test fails when the page and the
settings in use differ. The 10 ps cap used before put DVF4's energy 1.1 %
over the reference at tt and 1.2 % at ss.

Sizing: the device sizes of each converter live in one table,
`src/imshift/cells/dvf4.toml`, `std.toml`, `pass.toml` and `halflatch.toml`, from which both the layout and
the schematic are written, so LVS compares two views of one table. Each table
also names the lv input stage, swept in fingers, and the grids of the sizing
loop, a coarse one and finer ones around its choice. `make size` runs every
grid: each point is drawn, extracted with `signoff extract` and checked by the
kit's DRC deck in its own folder under `build/size`, and both its decks run at
every corner (tt, ss and ff). Points whose lowest input supply is above 850 mV, or that break a spec
row at a corner it ran, are rejected (the loop lists the cold and hot rows but does not run their
conditions yet); of the rest the least power-delay product at tt is chosen.
The loop writes the choice into the table only when every chosen size has a
point run on both sides of it or lies on the kit's least L, and otherwise names
the axis to extend; `imshift size dvf4 --grid NAME` runs one new grid and takes
the others' saved results. `doc/sizing.rst` holds every point and the runs that
made them (128 points for DVF4 and 124 for the standard converter, about
2.6 hours in all on eight cores), and `doc/sizing_rivals.rst` those of the two
rivals (180 points for imshift_pass and 194 for imshift_halflatch over a coarse grid, a fine one and small grids around the choice, about 1.75 hours of runs on eight cores). Where no point of a rival meets every binding row, the
loop chooses the least power-delay product among the points that switch at
both corners and the page says so.

The slices drive loads in the 3.3 V domain: 3.3 V logic and analog blocks, and
the kit's analog pad sg13g2_IOPadAnalog, whose padres pin X meets by abutment
and which reaches the bond pad through the pad's secondary protection. The
kit's output pads (sg13g2_IOPadOut4mA and its kin) take c2p in the core domain:
c2p drives thin-oxide gates of the pad's own level-up converter, so 3.3 V there
overstresses them, and our slices never drive it.

## Demonstrator

`make demo` draws and signs off two tiles with `signoff run
signoff/demo.toml`. imshift_row is the abutment array: the 324 ordered pairs
of our nine slices, each plain or mirrored, in nine stacked lines of 37
slices, each line starting with the slice that ends the one before. Magic's
extraction of one flat line grows with the square of its length (it had not
finished after 24 minutes on all 325 slices in one line), hence the lines. imshift_demo
is the acceptance tile, 800 x 222 um: eight imshift_dvf4 slices on eight
sg13g2_IOPadAnalog pads with each X over its pad's padres, an imshift_tap
slice at each end, and a core stub of eight rows of the kit's standard cells
whose buffers drive the eight A pins from pins IN0 to IN7 at the top edge.
Both pass the kit's DRC and LVS, the tile with density, and its bench
(`benches/demo.sp`) takes every channel from its input to its bond pad at
tt, ss and ff. `doc/demo.rst` gives the floor plan, the supplies and the
straps that join the pads' bands.

The brief asks for eight output pads; the tile uses analog pads instead,
because an output pad takes c2p in the core domain, where a 3.3 V signal
overstresses thin oxide (findings R14 and R18). An imshift_dvf4 output is not
a pad driver: it is sized for the paper's load of four unit hv inverters, and
no pad-drive figure is measured here.

## Which converter to tape out

We would tape out imshift_std, the standard cross-coupled converter, by the
study's rule: it is the only topology that meets every binding row at all five
conditions, tt, ss and ff and the cold and hot rows at ss and -40 C and at ff
and 125 C. Its power-delay product on the paper's bench is 18025 aJ at tt and
15505 aJ at ss, 0.39 and 0.34 of the kit's sg13g2_LevelUp. It needs 890 mV of
input supply at ss and -40 C and draws at most 70.6 nA at ff and 125 C, both
inside the rows but with little margin. imshift_halflatch has the least
power-delay product (14673 aJ at tt, 0.81 of the standard converter's) and
meets every locked row, but draws 137.9 nA with A high at ff and 125 C, nearly
all of it in its wide input inverter, so it is passed over until it is sized
again under the hot row. imshift_dvf4 misses the cold row (910 mV) and both
hot static rows (217.7 and 112.4 nA) and stands at 1.10 and 1.07 times the
standard converter's power-delay product; the paper's bare DVF4 core, a study
circuit without the input stage that a library cell needs, stands at 1.07 and
1.16 times. imshift_pass, the paper's Figure 2 behind an input stage, draws
52 uA with A low at tt, because the kit's single-threshold hv PMOS stays on
with VDD on its gate. The kit's sg13g2_LevelUp, the converter that the output
pads already hold, reaches full swing only down to 920 mV of input supply at
tt and ss, over the specification's 900 mV; it has no rows of its own, so the
study runs it at tt, ss and ff only. The kit's cell is far smaller (95 um2
against our 907 um2 slice, and 58 um2 of devices against 108 um2). Mismatch
has not been run on any converter yet (`study:monte_carlo` in
`signoff/pending`), and the cold and hot margins of the standard converter
make that study the next one owed before a tape-out.

imshift_down, the level-down shifter, meets every row, the cold and hot ones
included. On its own
decks, with the paper's bench turned round, its power-delay product is 0.39
of the kit's sg13g2_LevelDown at tt and 0.40 at ss (1529 against 3939 aJ,
1028 against 2563 aJ), with the kit cell's secondary protection dropped and
padres driven, which is where our slice meets the pad. Its fall is the faster
(218 against 355 ps at tt), its rise the slower (82 against 69 ps), and it
swings down to a core supply of 570 mV at tt and 500 mV at ss, against 620
and 550 mV. The kit's lv output inverter is about twice ours, so ours is for
loads of a few gates. With its protection, the kit cell stops every ngspice
transient in a diode model that the kit states for reverse bias only, so only
its DC figures are given there (`doc/down.rst`).

The figures, the runs that made them and a plot of delay and energy against
input supply from 0.9 V to 1.3 V are in `doc/study.rst`. `make study` writes it
from the last `make signoff` run and from our own decks, `benches/std_pdp.sp`
and `benches/std.sp`, run unchanged on the kit's sg13g2_LevelUp as `signoff extract signoff/kitref.toml`
gives it, and `benches/down_pdp.sp` and `benches/down.sp` on the kit's sg13g2_LevelDown
(figures above: `make signoff` then `make study`, corners tt, ss and ff and the cold and hot rows, vectors of
seed 1). CI runs `make study` on what it has just built and fails when the
committed page differs from the one it writes.

The cells still to come, and every check that cannot pass yet, are listed with
their reasons in `signoff/pending`. The slice outline, rails, wells and pins are
given in `doc/template.rst`, each cell's devices and sizing in `doc/dvf4.rst`,
`doc/std.rst`, `doc/iso.rst`, `doc/dvf4en.rst`, `doc/pass.rst`, `doc/halflatch.rst`, `doc/down.rst`,
`doc/lclatch.rst` and `doc/decap.rst`, and the design review table in
`doc/design_review.rst`.

## Set-up

On a fresh machine, from the repository's root, as root (the set-up installs
Debian packages with apt and the package with pip):

    make setup all            # draw, extract and characterise every slice, run signoff, write the study
                              # page, then draw and sign off the demonstrator
    make setup signoff test   # run signoff, then the tests, which read its figures

`make setup` needs the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and
ngspice, KLayout, Magic and Netgen on the PATH. It installs the package with
its Python dependencies, klayout and matplotlib (for the study's plot).
Other targets: `make demo` draws imshift_row and imshift_demo and signs them
off (about 5 min on eight cores), `make schematics` rewrites the converters' schematics from
their sizing tables, `make size` runs the sizing loop, rewrites
`doc/sizing.rst` and `doc/sizing_rivals.rst` and, where its choices hold, the tables and the schematics
(then `make lib` rebuilds the views), `make gds` draws the slices into `build/gds`, `make lef`
rewrites the committed LEF in `lef/`, `make extract` writes the extracted
netlists to `build/extracted`, and `make lib` characterises them with ngspice
and rewrites the committed Liberty, Verilog and datasheets (the
characterisation of the three corners is most of `make signoff`'s time, about two thirds of it imshift_lclatch's,
whose setup, hold and pulse width are searched by bisection). `make study` rewrites `doc/study.rst` and its plot after `make signoff`
(43 s on eight cores on this landing, at tt, ss and ff, the bare DVF4 core's and the kit's sg13g2_LevelDown extractions and runs included).
`make converge` runs the convergence table and rewrites `doc/benches.rst` (about an hour with four runs
at a time, most of it the reference runs of the decks; `imshift converge --section NAME` runs one kind
and takes the others' saved results).

`make test` neither extracts nor runs a deck: it reads the figures of the last
`make signoff` from `build/signoff/imshift/spec/values.csv`, each through its
`[[spec]]` row in `signoff/imshift.toml` or the file it includes, and runs its
second simulations on the netlists that run simulated
(`build/signoff/imshift/netlists`), after checking that signoff's copy of each
of our cells holds what `build/extracted` holds. The second simulations are
one rise and one fall at the convergence table's reference setting (delay and
energy), static and reverse current at the end of a 200 ns hold and at
operating points, and the lowest input supply from
`benches/sizing/vddl_sweep.py` and from direct transients. Without a
signoff run, or after `build/extracted` has changed, the tests fail with a
message that names `make signoff`. pytest runs on every core with
pytest-xdist (in the test extras), whole files to a worker, so that a
module's shared runs, such as the sizing loop's 2 x 2 grid, are made once.

## PCells in the KLayout GUI

The PCells are also a KLayout library named imshift (MOS devices with fingers,
tie rows, Via1 arrays and rails). Start KLayout with the repository's macro
folder on its path and the library appears in the cell browser:

    KLAYOUT_PATH=$PWD/klayout klayout

A parameter that breaks a rule gives an empty cell with the message on
KLayout's error layer. From Python, `imshift.pcells.library.place()` raises it
as an error instead.

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC and LVS,
extraction, the LEF checks and the specification's rows on what `make` has
just built. Its configuration for the library is `signoff/imshift.toml`, and
`signoff/demo.toml` is the one for the demonstrator's two tiles. The library's
configuration includes `signoff/imshift.limits.toml`, the specification's
locked part, which is never edited here. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`, which CI prints.
