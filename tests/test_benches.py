import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from imshift import converge, decks, sizes, tech, values

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "converter_deck.py"


# benches/ is no package, so its scripts are loaded from their paths
def load_script(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


converter_deck = load_script("converter_deck", SCRIPT)
vddl_sweep = load_script("vddl_sweep", ROOT / "benches" / "sizing" / "vddl_sweep.py")
CONVERTERS = decks.load(ROOT / decks.TABLE)
# the up-converters without an enable, whose cell has the ports A X VDD VDDH VSS
PLAIN = sorted(short for short, converter in CONVERTERS.items()
               if not converter.enable and converter.direction == "up")
WRITTEN = converter_deck.written()


@pytest.mark.parametrize("path", sorted(WRITTEN), ids=lambda path: path.name)
def test_committed_deck_is_what_the_generator_writes(path):
    assert path.read_text() == WRITTEN[path]


def test_the_generator_writes_both_decks_of_each_converter():
    assert sorted(WRITTEN) == sorted(ROOT / converter.path(kind) for converter in CONVERTERS.values()
                                     for kind in decks.KINDS)


@pytest.mark.parametrize("path", sorted(WRITTEN), ids=lambda path: path.name)
def test_deck_prints_exactly_the_figures_of_its_kind(path):
    converter = next(converter for converter in CONVERTERS.values() if converter.kind_of(path.stem))
    printed = re.findall(r'^\s*echo "(\w+) = \$&\1"$', WRITTEN[path], re.MULTILINE)
    assert printed == list(converter.figures(converter.kind_of(path.stem)))


def test_paper_bench_holds_the_cell_once_and_its_base():
    text = WRITTEN[ROOT / CONVERTERS["dvf4"].path("pdp")]
    assert len(re.findall(r"^X\S* .* imshift_dvf4$", text, re.MULTILINE)) == 1
    assert re.search(r"^Etrans x_b 0 a_b 0 ", text, re.MULTILINE)
    assert "op\n" not in text and "while" not in text


def test_supply_deck_holds_one_copy_of_the_cell_and_no_driver():
    text = WRITTEN[ROOT / CONVERTERS["dvf4"].path("supply")]
    assert len(re.findall(r"^X\S* .* imshift_dvf4$", text, re.MULTILINE)) == 1
    assert "sg13g2_inv_4" not in text and ".include" not in text


def test_vectors_are_seed_one():
    pattern = converter_deck.bits()
    assert len(pattern) == 100
    assert pattern == converter_deck.bits()
    assert 0 < sum(pattern) < 100


def test_first_edges_follow_the_driver_inversion():
    # the vector falls at period 3, so A and X rise there; it rises at period 5
    assert converter_deck.first_edges([1, 1, 1, 0, 0, 1]) == (3, 5)


def test_first_edges_need_both():
    with pytest.raises(SystemExit):
        converter_deck.first_edges([0, 0, 1, 1, 1])


def test_edge_window_ends_at_the_next_change():
    assert converter_deck.next_change([1, 1, 1, 0, 0, 1], 3) == 5
    assert converter_deck.next_change([1, 1, 1, 0, 0, 0], 3) == 6


def test_transitions_count_changes():
    assert converter_deck.transitions([0, 1, 1, 0, 1]) == 3


# the decks' own picks, run in ngspice on given values

def pick_lines(deck):
    text = (ROOT / "benches" / deck).read_text()
    start = text.index("* pick:")
    end = text.index("* pick: end")
    return text[start:end]


def run_control(tmp_path, lines, outputs):
    deck = "picks\n.control\n" + lines + "".join(f'echo "value {name} $&{name}"\n' for name in outputs)
    deck += ".endc\n.end\n"
    (tmp_path / "pick.sp").write_text(deck)
    process = subprocess.run(["ngspice", "-b", "pick.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^value (\w+) (\S+)$", process.stdout, re.MULTILINE))
    assert set(found) == set(outputs), process.stdout + process.stderr
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("a0, a1, signed, clipped", [
    (0.5, 2.0, 2.0, 2.0), (2.0, 0.5, 2.0, 2.0), (-0.5, -2.0, -0.5, 0.0), (-2.0, -0.5, -0.5, 0.0)])
def test_reverse_pick_in_either_order(tmp_path, a0, a1, signed, clipped):
    lines = f"let reverse_a0 = {a0}\nlet reverse_a1 = {a1}\n" + pick_lines("dvf4.sp")
    found = run_control(tmp_path, lines, ["reverse_signed_na", "reverse_na"])
    assert found == {"reverse_signed_na": pytest.approx(signed), "reverse_na": pytest.approx(clipped)}


STATES = ("00", "01", "10", "11")


def enable_state_lines(static, reverse):
    return "".join(f'set static_{state} = "{value}"\n' for state, value in static.items()) + "".join(
        f'set reverse_{state} = "{value}"\n' for state, value in reverse.items())


@pytest.mark.parametrize("worst", STATES)
def test_enable_static_max_picks_the_worst_state(tmp_path, worst):
    # the worst state in each place, the others unequal and in rising, then falling, order
    for others in ((1.0, 2.0, 3.0), (3.0, 2.0, 1.0)):
        rest = iter(others)
        static = {state: 5.0 if state == worst else next(rest) for state in STATES}
        reverse = {state: -value for state, value in static.items()}
        lines = enable_state_lines(static, reverse) + pick_lines("dvf4en.sp")
        found = run_control(tmp_path, lines, ["static_max_na", "reverse_signed_na", "reverse_na"])
        assert found == {"static_max_na": pytest.approx(5.0), "reverse_signed_na": pytest.approx(-min(others)),
                         "reverse_na": pytest.approx(0.0)}


@pytest.mark.parametrize("worst", STATES)
def test_enable_reverse_picks_the_worst_state(tmp_path, worst):
    reverse = {state: 2.0 if state == worst else -1.0 - k for k, state in enumerate(STATES)}
    lines = enable_state_lines({state: 1.0 for state in STATES}, reverse) + pick_lines("dvf4en.sp")
    found = run_control(tmp_path, lines, ["reverse_signed_na", "reverse_na"])
    assert found == {"reverse_signed_na": pytest.approx(2.0), "reverse_na": pytest.approx(2.0)}


@pytest.mark.parametrize("state, value", [("10", None), ("10", "abc"), ("01", ""), ("11", None)])
def test_enable_pick_without_a_state_prints_no_figure(tmp_path, state, value):
    static = {name: 1.0 + k for k, name in enumerate(STATES)}
    lines = enable_state_lines(static, {name: -1.0 for name in STATES})
    wrong = f'set static_{state} = "{static[state]}"\n'
    lines = lines.replace(wrong, "" if value is None else f'set static_{state} = "{value}"\n')
    deck = "picks\n.control\n" + lines + pick_lines("dvf4en.sp") + 'echo "value static_max_na $&static_max_na"\n'
    (tmp_path / "pick.sp").write_text(deck + ".endc\n.end\n")
    process = subprocess.run(["ngspice", "-b", "pick.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert re.search(r"^value static_max_na\s*$", process.stdout, re.MULTILINE), process.stdout


@pytest.mark.parametrize("worst", ["s00", "s01", "s10", "s11"])
def test_iso_static_max_picks_the_worst_state(tmp_path, worst):
    values = {name: (5.0 if name == worst else 1.0 + k) for k, name in enumerate(("s00", "s01", "s10", "s11"))}
    lines = "".join(f'set {name} = "{value}"\n' for name, value in values.items()) + pick_lines("iso.sp")
    assert run_control(tmp_path, lines, ["static_max_na"]) == {"static_max_na": pytest.approx(5.0)}


# signoff's figures at tt and the netlists it simulated, for the second measurements

HEADER = """* {title}
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.option seed=1
.param vdd=1.2
.param vddh=3.3
.include {netlist}
"""


def ngspice(folder, name, text):
    shutil.copy(tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / name).write_text(text)
    process = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                             env={**os.environ, "PDK": tech.KIT})
    assert process.returncode == 0, process.stdout[-3000:]
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", process.stdout, re.MULTILINE)}


MODELS = tech.kit_root() / "libs.tech" / "ngspice" / "models"
SIGNOFF = values.Run(ROOT)


def signed(short, kind, name):
    """signoff's figure of one of a converter's decks at tt."""
    return SIGNOFF.figure(f"{CONVERTERS[short].bench(kind)}.{name}", "tt")


def test_direct_and_subtracted_delay_agree():
    # the two measurements differ by the driver and the load, not by a factor of 2 or a swap
    assert signed("dvf4", "pdp", "rise_ps") == pytest.approx(signed("dvf4", "pdp", "direct_rise_ps"), rel=0.25)
    assert signed("dvf4", "pdp", "fall_ps") == pytest.approx(signed("dvf4", "pdp", "direct_fall_ps"), rel=0.25)


# Until the sizing loop this was a listed miss (2.2 times at the first sizing, whose slow rise drew
# crowbar current through the load); at the chosen sizing it passes.
def test_cell_energy_within_a_factor_of_two_thirds():
    assert signed("dvf4", "pdp", "cell_energy_fj") == pytest.approx(signed("dvf4", "pdp", "energy_fj"), rel=0.33)


# One rise and one fall of A on the paper's bench, base subtracted, written apart from the deck and run
# at the convergence table's reference setting. The driver is signoff's extraction of sg13g2_inv_4,
# which its run of the deck used.
EDGES = """
.include {driver}
Vvec vec 0 pwl(0 1.2 4n 1.2 4.02n 0 8n 0 8.02n 1.2)
Vdrv drv 0 1.2
XDRV a vec drv 0 sg13g2_inv_4
Vcell_l cell_l 0 1.2
Vcell_h cell_h 0 3.3
XDUT a x cell_l cell_h 0 {cell}
Vload load 0 3.3
{load}
Vdrv_b drv_b 0 1.2
XDRV_B a_b vec drv_b 0 sg13g2_inv_4
Etrans x_b 0 a_b 0 2.75
Vload_b load_b 0 3.3
{load_b}
{option}.control
set num_threads=1
{tran}
meas tran q_drv integ i(vdrv) from=2n to=12n
meas tran q_cell_l integ i(vcell_l) from=2n to=12n
meas tran q_cell_h integ i(vcell_h) from=2n to=12n
meas tran q_load integ i(vload) from=2n to=12n
meas tran q_drv_b integ i(vdrv_b) from=2n to=12n
meas tran q_load_b integ i(vload_b) from=2n to=12n
let edges_fj = -(1.2 * (q_drv - q_drv_b + q_cell_l) + 3.3 * (q_cell_h + q_load - q_load_b)) / 2 * 1e15
echo "edges_fj = $&edges_fj"
{delays}.endc
.end
"""


def load(tag, out, node, supply):
    return "".join(f"X{tag}{k}N {out}{k} {node} 0 0 sg13_hv_nmos w=0.74u l=0.45u ng=1\n"
                   f"X{tag}{k}P {out}{k} {node} {supply} {supply} sg13_hv_pmos w=1.80u l=0.45u ng=1\n"
                   for k in range(1, 5))


def static_correction_fj(short):
    """The static energy a transition carries in the deck beyond the two-edge run, in fJ.

    The two-edge run holds X low for 3 ns and high for 2 ns a transition (2 to 12 ns); the deck holds
    X low while the vector is high, over 101 periods and its transitions. The static current of the
    supply deck is taken as drawn from VDDH: imshift_pass's static path runs from VDDH to VSS, and the
    other converters' static figures at tt (at most 0.84 nA) make the whole correction under 1e-4 of
    their energy figures."""
    pattern = converter_deck.bits()
    period = 4e-9
    vec_high = (sum(pattern) + pattern[-1]) * period
    vec_low = 101 * period - vec_high
    per = converter_deck.transitions(pattern)
    extra = (signed(short, "supply", "static_a0_na") * (vec_high / per - 3e-9)
             + signed(short, "supply", "static_a1_na") * (vec_low / per - 2e-9))
    return 3.3 * extra * 1e-9 * 1e15


EDGE_RUNS = {}

# X rises on the vector's fall at 4 ns and falls on its rise at 8 ns, and the load output inverts X;
# the delays of the bench less those of the base
DELAYS = """meas tran t_out_r when v(y1)={half} fall=1 from=4n to=8n
meas tran t_base_r when v(yb1)={half} fall=1 from=4n to=8n
meas tran t_out_f when v(y1)={half} rise=1 from=8n to=12n
meas tran t_base_f when v(yb1)={half} rise=1 from=8n to=12n
let rise_ps = (t_out_r - t_base_r) * 1e12
let fall_ps = (t_out_f - t_base_f) * 1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
"""


def reference_control(setting=converge.REFERENCE, stop="12n"):
    """The option line and the tran line of the convergence table's reference setting."""
    option = setting.option()
    return {"option": option + "\n" if option else "", "tran": setting.tran(stop)}


def edges(short, folder):
    if short not in EDGE_RUNS:
        cell = CONVERTERS[short].cell
        text = (HEADER.format(title="one rise and one fall", models=MODELS, netlist=SIGNOFF.netlist(cell))
                + EDGES.format(driver=SIGNOFF.netlist("sg13g2_inv_4"), cell=cell, load=load("L", "y", "x", "load"),
                               load_b=load("LB", "yb", "x_b", "load_b"), delays=DELAYS.format(half=1.65),
                               **reference_control()))
        EDGE_RUNS[short] = ngspice(folder, "edges.sp", text)
    return EDGE_RUNS[short]


@pytest.mark.parametrize("short", PLAIN)
def test_delay_against_the_reference(tmp_path_factory, short):
    # signoff's delays at the chosen setting against one edge of each at the reference. The convergence
    # table holds the two within 1 ps on the whole deck; the edges here follow 4 ns of steady input
    # where the deck's follow its vectors, hence 2 ps. Rise and fall differ by over 50 ps on every
    # converter, so a swapped edge shows, as does a factor of 2.
    found = edges(short, tmp_path_factory.mktemp(f"{short}_edges"))
    assert abs(found["rise_ps"] - found["fall_ps"]) > 50
    assert signed(short, "pdp", "rise_ps") == pytest.approx(found["rise_ps"], abs=2.0)
    assert signed(short, "pdp", "fall_ps") == pytest.approx(found["fall_ps"], abs=2.0)


@pytest.mark.parametrize("short", PLAIN)
def test_energy_against_two_edges(tmp_path_factory, short):
    # Without the static correction the two agreed within 0.2 % at tt for DVF4 and the standard
    # converter. 1 % catches a factor of 2 and a left-out cell or load supply, each over 4 % of the
    # total, and the driver's part (1.5 % on DVF4, 3.1 % on std). imshift_pass draws 52 uA with X
    # low, and the deck holds X low 3.86 ns a transition against the two-edge run's 3 ns: 148 fJ of
    # its 1025 fJ, which the correction adds.
    found = edges(short, tmp_path_factory.mktemp(f"{short}_edges"))
    correction = static_correction_fj(short)
    assert signed(short, "pdp", "energy_fj") == pytest.approx(found["edges_fj"] + correction, rel=0.01)


# The second simulation of the static and reverse figures: A held by an ideal source at 0 for
# 200 ns and then high for 200 ns in a transient, the cell's supplies averaged over the last
# 10 ns of each hold, with the same load on its own source. Sources deliver negative current,
# so positive current into the 1.2 V network is reverse current.
HOLD = """
Vsa sa 0 pwl(0 0 200n 0 200.02n 1.2)
Vsl sl 0 1.2
Vsh sh 0 3.3
XS sa sx sl sh 0 {cell}
Vload load 0 3.3
{load}
.control
set num_threads=1
tran 10p 400n 0 100p
meas tran sl_0 avg i(vsl) from=190n to=200n
meas tran sh_0 avg i(vsh) from=190n to=200n
meas tran sa_0 avg i(vsa) from=190n to=200n
meas tran sl_1 avg i(vsl) from=390n to=400n
meas tran sh_1 avg i(vsh) from=390n to=400n
meas tran sa_1 avg i(vsa) from=390n to=400n
let static_a0_na = -(sl_0 + sh_0 + sa_0) * 1e9
let static_a1_na = -(sl_1 + sh_1 + sa_1) * 1e9
let reverse_a0_na = sl_0 * 1e9
let reverse_a1_na = (sl_1 + sa_1) * 1e9
echo "static_a0_na = $&static_a0_na"
echo "static_a1_na = $&static_a1_na"
echo "reverse_a0_na = $&reverse_a0_na"
echo "reverse_a1_na = $&reverse_a1_na"
.endc
.end
"""

HOLDS = {}


def hold(short, folder):
    if short not in HOLDS:
        cell = CONVERTERS[short].cell
        text = (HEADER.format(title="static current at the end of each hold", models=MODELS,
                              netlist=SIGNOFF.netlist(cell))
                + HOLD.format(cell=cell, load=load("L", "y", "sx", "load")))
        HOLDS[short] = ngspice(folder, "hold.sp", text)
    return HOLDS[short]


@pytest.mark.parametrize("short", PLAIN)
def test_static_against_the_end_of_a_hold(tmp_path_factory, short):
    # R8: the operating points against the end of a 200 ns hold. The two input states differ by
    # more than a third at tt on both converters, so 10 % catches them swapped as well as a
    # factor of 2.
    found = hold(short, tmp_path_factory.mktemp(f"{short}_hold"))
    low, high = found["static_a0_na"], found["static_a1_na"]
    assert abs(low - high) > 0.25 * max(low, high)
    assert signed(short, "supply", "static_a0_na") == pytest.approx(low, rel=0.1)
    assert signed(short, "supply", "static_a1_na") == pytest.approx(high, rel=0.1)


@pytest.mark.parametrize("short", PLAIN)
def test_reverse_against_the_end_of_a_hold(tmp_path_factory, short):
    # Into the 1.2 V network: the VDD pin with A low, the VDD and A pins with A high.
    # Both converters give a negative worse state at tt (the network delivers
    # current), so reverse_na is clipped to zero there.
    found = hold(short, tmp_path_factory.mktemp(f"{short}_hold"))
    worse = max(found["reverse_a0_na"], found["reverse_a1_na"])
    assert signed(short, "supply", "reverse_signed_na") == pytest.approx(worse, rel=0.1)
    assert signed(short, "supply", "reverse_na") == pytest.approx(max(worse, 0.0), rel=0.1, abs=1e-6)


# The hot row's second simulation: DVF4 at ff and 125 C, an operating point in each input state written
# apart from the deck, the load on its own source
HOT = """* static current of {cell} at ff and 125 C
.lib {models}/cornerMOSlv.lib mos_ff
.lib {models}/cornerMOShv.lib mos_ff
.temp 125
.option seed=1
.include {netlist}
Vsa sa 0 0
Vsl sl 0 1.32
Vsh sh 0 3.6
XS sa sx sl sh 0 {cell}
Vload load 0 3.6
{load}
.control
set num_threads=1
op
let static_a0_na = -(i(vsl) + i(vsh) + i(vsa)) * 1e9
echo "static_a0_na = $&static_a0_na"
alter vsa dc = 1.32
op
let static_a1_na = -(i(vsl) + i(vsh) + i(vsa)) * 1e9
echo "static_a1_na = $&static_a1_na"
.endc
.end
"""


def test_hot_static_against_operating_points(tmp_path):
    # The two states differ by nearly a factor of 2, so 10 % catches them swapped as well as a factor
    # of 2, and the fast corner at its own -40 C lies far under both, so a wrong temperature shows.
    cell = CONVERTERS["dvf4"].cell
    found = ngspice(tmp_path, "hot.sp", HOT.format(cell=cell, models=MODELS, netlist=SIGNOFF.netlist(cell),
                                                     load=load("L", "y", "sx", "load")))
    low, high = found["static_a0_na"], found["static_a1_na"]
    assert abs(low - high) > 0.25 * max(low, high)
    hot = "ff temp=125"
    assert SIGNOFF.figure("dvf4.static_a0_na", hot) == pytest.approx(low, rel=0.1)
    assert SIGNOFF.figure("dvf4.static_a1_na", hot) == pytest.approx(high, rel=0.1)
    assert SIGNOFF.figure("dvf4.static_a0_na", "ff") < 0.1 * low


# the schematic sweep of benches/sizing, run on the extracted netlist
def test_lowest_supply_against_the_sweep(tmp_path_factory, monkeypatch):
    folder = tmp_path_factory.mktemp("sweep")
    monkeypatch.setattr(vddl_sweep, "ROOT", folder)
    monkeypatch.setattr(vddl_sweep, "BUILD", folder / "build" / "sizing")
    monkeypatch.setenv("PDK", tech.KIT)
    converter = vddl_sweep.CONVERTERS["dvf4"]
    row = vddl_sweep.sweep(vddl_sweep.CORNERS["tt"], converter, None, "extracted",
                           netlist=SIGNOFF.netlist(converter.cell))
    assert row["failures"] == []
    assert signed("dvf4", "supply", "vddl_min_mv") == pytest.approx(row["vddl_min_mv"], abs=20)


# imshift_dvf4en powered down: VDD at 0 V, A and EN low, an operating point written apart from the deck
POWERED_DOWN = """
Vpl pl 0 0
Vph ph 0 3.3
Vpa pa 0 0
Vpe pe 0 0
XP pa pe px pl ph 0 {cell}
Vload load 0 3.3
{load}
.control
set num_threads=1
op
let vddh_na = -i(vph) * 1e9
let x_mv = v(px) * 1000
echo "vddh_na = $&vddh_na"
echo "x_mv = $&x_mv"
.endc
.end
"""


def test_powered_down_against_an_operating_point(tmp_path_factory):
    cell = CONVERTERS["dvf4en"].cell
    text = (HEADER.format(title="powered down", models=MODELS, netlist=SIGNOFF.netlist(cell))
            + POWERED_DOWN.format(cell=cell, load=load("L", "y", "px", "load")))
    found = ngspice(tmp_path_factory.mktemp("dvf4en_off"), "off.sp", text)
    assert signed("dvf4en", "supply", "static_off_na") == pytest.approx(found["vddh_na"], rel=0.1)
    assert signed("dvf4en", "supply", "x_off_mv") == pytest.approx(found["x_mv"], rel=0.1)
    # both are far under their rows (100 nA, 100 mV), so a sign or a unit off by 1e3 still shows
    assert 0 < found["vddh_na"] < 1 and abs(found["x_mv"]) < 1


# The rivals' static current against DC operating points written apart from the deck: A held at 0
# and then at VDD by its own source, every source of the cell counted.
OPERATING_POINTS = """
Vol ol 0 1.2
Voh oh 0 3.3
Voa oa 0 0
XO oa ox ol oh 0 {cell}
Vload load 0 3.3
{load}
.control
set num_threads=1
op
let low_na = -(i(vol) + i(voh) + i(voa)) * 1e9
set low = "$&low_na"
alter voa dc = 1.2
op
let high_na = -(i(vol) + i(voh) + i(voa)) * 1e9
let low_na = $low
echo "low_na = $&low_na"
echo "high_na = $&high_na"
.endc
.end
"""


@pytest.mark.parametrize("short", ["pass", "halflatch"])
def test_rival_static_against_operating_points(tmp_path_factory, short):
    cell = CONVERTERS[short].cell
    text = (HEADER.format(title="static current at two operating points", models=MODELS,
                          netlist=SIGNOFF.netlist(cell))
            + OPERATING_POINTS.format(cell=cell, load=load("L", "y", "ox", "load")))
    found = ngspice(tmp_path_factory.mktemp(f"{short}_op"), "op.sp", text)
    # the two states differ by far more than a factor of 2 in both cells, so a swap shows
    assert signed(short, "supply", "static_a0_na") == pytest.approx(found["low_na"], rel=0.1)
    assert signed(short, "supply", "static_a1_na") == pytest.approx(found["high_na"], rel=0.1)
    assert abs(found["low_na"] - found["high_na"]) > 0.5 * max(found["low_na"], found["high_na"])


# The half-latch with A low holds P at VDDH behind its pass device MN1, whose gate is on VDD and
# whose source is the input inverter's output at VDD, so its reverse current was expected to be that
# device's off current. The second simulation is MN1 alone at that bias, at its size in
# halflatch.toml; current leaving its source flows into the 1.2 V network.
PASS_DEVICE = """
Vd d 0 3.3
Vg g 0 1.2
Vs s 0 1.2
XMN1 d g s 0 sg13_hv_nmos w={w}u l={l}u ng={nf}
.control
set num_threads=1
op
let off_na = i(vs) * 1e9
echo "off_na = $&off_na"
.endc
.end
"""


def halflatch_reverse_pair(tmp_path_factory):
    size = sizes.load("imshift_halflatch").devices["MN1"]
    text = (HEADER.format(title="the pass device alone", models=MODELS, netlist=SIGNOFF.netlist("imshift_halflatch"))
            + PASS_DEVICE.format(w=size["w"], l=size["l"], nf=size["nf"]))
    found = ngspice(tmp_path_factory.mktemp("halflatch_pass"), "pass.sp", text)
    return signed("halflatch", "supply", "reverse_signed_na"), found["off_na"]


# A listed miss: at tt the deck gives reverse_signed_na -0.250 nA and MN1 alone 3.5e-7 nA. The deck's
# figure is the net current of the VDD pin (and of A while it is high), in which the input inverter's
# own leakage drawn from VDD outweighs MN1's off current by six orders, so the two differ in sign.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the VDD pin's net current is the "
                   "input inverter's leakage, not the pass device's off current")
def test_halflatch_reverse_against_the_pass_device_alone(tmp_path_factory):
    deck, alone = halflatch_reverse_pair(tmp_path_factory)
    assert deck == pytest.approx(alone, rel=0.5)
