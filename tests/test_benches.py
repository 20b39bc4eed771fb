import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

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


@pytest.mark.parametrize("short, cell", sorted(converter_deck.CONVERTERS.items()))
def test_committed_deck_is_what_the_generator_writes(short, cell):
    assert (ROOT / "benches" / f"{short}.sp").read_text() == converter_deck.deck(cell)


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


@pytest.mark.parametrize("worst", ["s00", "s01", "s10", "s11"])
def test_iso_static_max_picks_the_worst_state(tmp_path, worst):
    values = {name: (5.0 if name == worst else 1.0 + k) for k, name in enumerate(("s00", "s01", "s10", "s11"))}
    lines = "".join(f'set {name} = "{value}"\n' for name, value in values.items()) + pick_lines("iso.sp")
    assert run_control(tmp_path, lines, ["static_max_na"]) == {"static_max_na": pytest.approx(5.0)}


# one run of each converter deck at tt, outside signoff, for the second measurements

from imshift import tech  # noqa: E402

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


RUNS = {}
MODELS = tech.kit_root() / "libs.tech" / "ngspice" / "models"


def extracted(cell):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), "run make extract (make test does) before the tests"
    return netlist


def deck_at_tt(short, folder):
    """The figures of one converter deck at tt, run once for the module."""
    if short not in RUNS:
        cell = converter_deck.CONVERTERS[short]
        deck = (ROOT / "benches" / f"{short}.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        title, body = deck.split("\n", 1)
        text = HEADER.format(title=title[2:], models=MODELS, netlist=extracted(cell)) + body
        RUNS[short] = ngspice(folder, f"{short}.sp", text)
    return RUNS[short]


@pytest.fixture(scope="module")
def dvf4_tt(tmp_path_factory):
    return deck_at_tt("dvf4", tmp_path_factory.mktemp("dvf4_tt"))


def test_direct_and_subtracted_delay_agree(dvf4_tt):
    # the two measurements differ by the driver and the load, not by a factor of 2 or a swap
    assert dvf4_tt["rise_ps"] == pytest.approx(dvf4_tt["direct_rise_ps"], rel=0.25)
    assert dvf4_tt["fall_ps"] == pytest.approx(dvf4_tt["direct_fall_ps"], rel=0.25)


# Until the sizing loop this was a listed miss (2.2 times at the first sizing, whose slow rise drew
# crowbar current through the load); at the chosen sizing it passes.
def test_cell_energy_within_a_factor_of_two_thirds(dvf4_tt):
    assert dvf4_tt["cell_energy_fj"] == pytest.approx(dvf4_tt["energy_fj"], rel=0.33)


# one rise and one fall of A on the paper's bench, base subtracted, written apart from the deck
EDGES = """
.include {stdcells}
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
.control
set num_threads=1
tran 10p 12n 0 10p
meas tran q_drv integ i(vdrv) from=2n to=12n
meas tran q_cell_l integ i(vcell_l) from=2n to=12n
meas tran q_cell_h integ i(vcell_h) from=2n to=12n
meas tran q_load integ i(vload) from=2n to=12n
meas tran q_drv_b integ i(vdrv_b) from=2n to=12n
meas tran q_load_b integ i(vload_b) from=2n to=12n
let edges_fj = -(1.2 * (q_drv - q_drv_b + q_cell_l) + 3.3 * (q_cell_h + q_load - q_load_b)) / 2 * 1e15
echo "edges_fj = $&edges_fj"
.endc
.end
"""


def load(tag, out, node, supply):
    return "".join(f"X{tag}{k}N {out}{k} {node} 0 0 sg13_hv_nmos w=0.74u l=0.45u ng=1\n"
                   f"X{tag}{k}P {out}{k} {node} {supply} {supply} sg13_hv_pmos w=1.80u l=0.45u ng=1\n"
                   for k in range(1, 5))


@pytest.mark.parametrize("short", sorted(converter_deck.CONVERTERS))
def test_energy_against_two_edges(tmp_path_factory, short):
    # The two agree within 0.2 % at tt for both converters. 1 % catches a factor of 2 and
    # a left-out cell or load supply, each over 4 % of the total, and the driver's part
    # (1.5 % on DVF4, 3.1 % on std).
    figures = deck_at_tt(short, tmp_path_factory.mktemp(short))
    cell = converter_deck.CONVERTERS[short]
    stdcells = tech.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = (HEADER.format(title="one rise and one fall", models=MODELS, netlist=extracted(cell))
            + EDGES.format(stdcells=stdcells, cell=cell, load=load("L", "y", "x", "load"),
                           load_b=load("LB", "yb", "x_b", "load_b")))
    found = ngspice(tmp_path_factory.mktemp(f"{short}_edges"), "edges.sp", text)
    assert figures["energy_fj"] == pytest.approx(found["edges_fj"], rel=0.01)


# sources deliver negative current, so positive current into the 1.2 V network is reverse current
OPERATING_POINT = """
Vsa sa 0 {level}
Vsl sl 0 1.2
Vsh sh 0 3.3
XS sa sx sl sh 0 {cell}
.control
set num_threads=1
op
let static_na = -(i(vsl) + i(vsh) + i(vsa)) * 1e9
let vdd_pin_na = i(vsl) * 1e9
let a_pin_na = i(vsa) * 1e9
echo "static_na = $&static_na"
echo "vdd_pin_na = $&vdd_pin_na"
echo "a_pin_na = $&a_pin_na"
.endc
.end
"""

POINTS = {}


def operating_point(short, level, folder):
    if (short, level) not in POINTS:
        cell = converter_deck.CONVERTERS[short]
        text = (HEADER.format(title="static operating point", models=MODELS, netlist=extracted(cell))
                + OPERATING_POINT.format(level=level, cell=cell))
        POINTS[short, level] = ngspice(folder, "static.sp", text)
    return POINTS[short, level]


@pytest.mark.parametrize("short", sorted(converter_deck.CONVERTERS))
@pytest.mark.parametrize("level, figure", [(0, "static_a0_na"), (1.2, "static_a1_na")])
def test_static_against_an_operating_point(tmp_path_factory, short, level, figure):
    # R8: the pA figure at the end of a 200 ns hold against the DC operating point
    figures = deck_at_tt(short, tmp_path_factory.mktemp(short))
    found = operating_point(short, level, tmp_path_factory.mktemp(f"{short}_op"))
    assert figures[figure] == pytest.approx(found["static_na"], rel=0.1)


@pytest.mark.parametrize("short", sorted(converter_deck.CONVERTERS))
def test_reverse_against_operating_points(tmp_path_factory, short):
    # Into the 1.2 V network: the VDD pin with A low, the VDD and A pins with A high.
    # Both converters give a negative worse state at tt (the network delivers
    # current), so reverse_na is clipped to zero there.
    figures = deck_at_tt(short, tmp_path_factory.mktemp(short))
    low = operating_point(short, 0, tmp_path_factory.mktemp(f"{short}_op"))
    high = operating_point(short, 1.2, tmp_path_factory.mktemp(f"{short}_op"))
    worse = max(low["vdd_pin_na"], high["vdd_pin_na"] + high["a_pin_na"])
    assert figures["reverse_signed_na"] == pytest.approx(worse, rel=0.1)
    assert figures["reverse_na"] == pytest.approx(max(worse, 0.0), rel=0.1, abs=1e-6)


# the schematic sweep of benches/sizing, run on the extracted netlist
def test_lowest_supply_against_the_sweep(tmp_path_factory, monkeypatch):
    figures = deck_at_tt("dvf4", tmp_path_factory.mktemp("dvf4"))
    folder = tmp_path_factory.mktemp("sweep")
    monkeypatch.setattr(vddl_sweep, "ROOT", folder)
    monkeypatch.setattr(vddl_sweep, "BUILD", folder / "build" / "sizing")
    monkeypatch.setenv("PDK", tech.KIT)
    converter = vddl_sweep.CONVERTERS["dvf4"]
    row = vddl_sweep.sweep(vddl_sweep.CORNERS["tt"], converter, None, "extracted",
                           netlist=extracted(converter.cell))
    assert row["failures"] == []
    assert figures["vddl_min_mv"] == pytest.approx(row["vddl_min_mv"], abs=20)
