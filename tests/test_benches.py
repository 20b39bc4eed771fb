import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "converter_deck.py"

# benches/ is no package, so the generator is loaded from its path
spec = importlib.util.spec_from_file_location("converter_deck", SCRIPT)
converter_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter_deck)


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


# one run of the DVF4 deck at tt, outside signoff, for the second measurements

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


def deck_at_tt(short, folder):
    """The figures of one converter deck at tt, run once for the module."""
    if short not in RUNS:
        cell = converter_deck.CONVERTERS[short]
        netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
        assert netlist.is_file(), "run make extract (make test does) before the tests"
        models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
        deck = (ROOT / "benches" / f"{short}.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        title, body = deck.split("\n", 1)
        text = HEADER.format(title=title[2:], models=models, netlist=netlist) + body
        RUNS[short] = ngspice(folder, f"{short}.sp", text)
    return RUNS[short]


@pytest.fixture(scope="module")
def dvf4_tt(tmp_path_factory):
    return deck_at_tt("dvf4", tmp_path_factory.mktemp("dvf4_tt"))


def test_direct_and_subtracted_delay_agree(dvf4_tt):
    # the two measurements differ by the driver and the load, not by a factor of 2 or a swap
    assert dvf4_tt["rise_ps"] == pytest.approx(dvf4_tt["direct_rise_ps"], rel=0.25)
    assert dvf4_tt["fall_ps"] == pytest.approx(dvf4_tt["direct_fall_ps"], rel=0.25)


@pytest.mark.xfail(strict=True, reason="listed miss: on the paper's bench energy_fj is 2.2 times cell_energy_fj "
                   "at tt, because DVF4's slow rise of X draws crowbar current through the load, which only "
                   "energy_fj counts; see bench:paper in signoff/pending")
def test_cell_energy_within_a_factor_of_two_thirds(dvf4_tt):
    assert dvf4_tt["cell_energy_fj"] == pytest.approx(dvf4_tt["energy_fj"], rel=0.33)


STATIC = """
Vsa sa 0 {level}
Vsl sl 0 1.2
Vsh sh 0 3.3
XS sa sx sl sh 0 {cell}
.control
set num_threads=1
op
let static_na = -(i(vsl) + i(vsh) + i(vsa)) * 1e9
echo "static_na = $&static_na"
.endc
.end
"""


@pytest.mark.parametrize("short", sorted(converter_deck.CONVERTERS))
@pytest.mark.parametrize("level, figure", [(0, "static_a0_na"), (1.2, "static_a1_na")])
def test_static_against_an_operating_point(tmp_path_factory, short, level, figure):
    # R8: the pA figure at the end of a 200 ns hold against the DC operating point
    figures = deck_at_tt(short, tmp_path_factory.mktemp(short))
    cell = converter_deck.CONVERTERS[short]
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    text = (HEADER.format(title="static operating point", models=models, netlist=netlist)
            + STATIC.format(level=level, cell=cell))
    found = ngspice(tmp_path_factory.mktemp(f"{short}_op"), "static.sp", text)
    assert figures[figure] == pytest.approx(found["static_na"], rel=0.1)
