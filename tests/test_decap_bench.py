import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from imshift import build, checks, draw, sizes, tech, template, values

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "decap.sp"
LAYOUT = ROOT / "build" / "gds" / "imshift_decap.gds"
SIGNOFF = values.Run(ROOT)
MODELS = tech.kit_root() / "libs.tech" / "ngspice" / "models"
LIMIT_NA = 100
FIGURES = ("leakage_na", "cap_vdd_pf", "cap_vddh_pf")
EPSILON_OX = 3.9 * 8.854e-12   # F/m
# the supply that each kind of gate decouples, by its polarity and the net on its gate
SUPPLY = {("p", "VSS"): "VDDH", ("n", "VDDH"): "VDDH", ("n", "VDD"): "VDD"}

HEADER = """* {title}
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.param vdd=1.2
.param vddh=3.3
"""


def ngspice(folder, name, text):
    """Runs one deck in its own folder with the kit's .spiceinit; returns the run and its printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / name).write_text(text)
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "PDK": tech.KIT})
    figures = {}
    for key, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE):
        figures.setdefault(key, []).append(value)
    return run, figures


def figures_of(run, figures):
    """The deck's three figures, each printed exactly once as a number."""
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    assert all(len(figures.get(name, [])) == 1 for name in FIGURES), run.stdout[-3000:]
    return {name: float(figures[name][0]) for name in FIGURES}


def stand_in(tmp_path, body, vdd=1.2, vddh=3.3):
    """benches/decap.sp on an imshift_decap of the given body, as signoff would feed it."""
    title, rest = DECK.read_text().split("\n", 1)
    deck = "\n".join([title, f".param vdd = {vdd} vddh = {vddh}",
                      ".subckt imshift_decap VDD VDDH VSS", *body, ".ends", rest])
    return figures_of(*ngspice(tmp_path, "decap.sp", deck))


# the deck on stand-in cells

@pytest.mark.parametrize("body, vdd_pf, vddh_pf", [
    (["C1 VDD VSS 1p"], 1.0, 0.0),
    (["C1 VDDH VSS 2.5p"], 0.0, 2.5),
    (["C1 VDD VSS 0.7p", "C2 VDDH VSS 1.3p"], 0.7, 1.3),
    # with the other supply at AC ground, a capacitor between the supplies counts on both
    (["C1 VDD VDDH 1p"], 1.0, 1.0),
], ids=["vdd", "vddh", "both", "between"])
def test_known_capacitor_gives_its_own_value(tmp_path, body, vdd_pf, vddh_pf):
    found = stand_in(tmp_path, body)
    assert found["cap_vdd_pf"] == pytest.approx(vdd_pf, rel=1e-3, abs=1e-6)
    assert found["cap_vddh_pf"] == pytest.approx(vddh_pf, rel=1e-3, abs=1e-6)
    assert found["leakage_na"] == pytest.approx(0.0, abs=1e-6)


def test_resistor_is_no_capacitance(tmp_path):
    found = stand_in(tmp_path, ["R1 VDD VSS 1meg", "R2 VDDH VSS 1meg"])
    assert found["cap_vdd_pf"] == pytest.approx(0.0, abs=1e-6)
    assert found["cap_vddh_pf"] == pytest.approx(0.0, abs=1e-6)


def test_inductor_reads_negative(tmp_path):
    # the sign is kept, so an inductive supply never passes for a capacitor
    found = stand_in(tmp_path, ["L1 VDD VSS 1m", "R1 VDDH VSS 1meg"])
    assert found["cap_vdd_pf"] < 0


@pytest.mark.parametrize("ends, volts, ohms, limit_met", [
    ("VDDH VSS", 3.3, 33.3e6, True), ("VDDH VSS", 3.3, 32.9e6, False),
    ("VDD VSS", 1.2, 12.1e6, True), ("VDD VSS", 1.2, 11.9e6, False),
])
def test_resistance_to_ground_against_the_row(tmp_path, ends, volts, ohms, limit_met):
    value = stand_in(tmp_path, [f"R1 {ends} {ohms}"])["leakage_na"]
    assert value == pytest.approx(volts / ohms * 1e9, rel=1e-3)
    assert (value <= LIMIT_NA) == limit_met


@pytest.mark.parametrize("ends", ["VDDH VDD", "VDD VDDH"])
def test_short_between_supplies_fails_the_row(tmp_path, ends):
    assert stand_in(tmp_path, [f"R1 {ends} 1k"])["leakage_na"] > LIMIT_NA


def test_missing_cell_prints_no_figure(tmp_path):
    title, rest = DECK.read_text().split("\n", 1)
    run, figures = ngspice(tmp_path, "decap.sp", "\n".join([title, ".param vdd = 1.2 vddh = 3.3", rest]))
    assert not [name for name in FIGURES if re.search(rf"^{name} = [-0-9.e+]+$", run.stdout, re.MULTILINE)]


def test_missing_supply_parameter_prints_no_figure(tmp_path):
    title, rest = DECK.read_text().split("\n", 1)
    deck = "\n".join([title, ".param vdd = 1.2", ".subckt imshift_decap VDD VDDH VSS", "C1 VDD VSS 1p",
                      ".ends", rest])
    run, figures = ngspice(tmp_path, "decap.sp", deck)
    assert not [name for name in FIGURES if re.search(rf"^{name} = [-0-9.e+]+$", run.stdout, re.MULTILINE)]


def test_deck_prints_exactly_its_three_figures():
    text = DECK.read_text()
    assert re.findall(r'^echo "(\w+) = \$&\1"$', text, re.MULTILINE) == list(FIGURES)
    assert "set num_threads=1" in text
    assert not text.startswith("*")


# the extracted cell at tt against a hand calculation

def oxide_capacitance(polarity, models=MODELS):
    """Cox in F/m2 of the hv device at tt: eps_ox over the PSP parameter toxo of the kit's model card,
    times the tt corner's sg13g2_hv_*_toxo factor."""
    model = f"sg13g2_hv_{'nmos' if polarity == 'n' else 'pmos'}"
    card = (models / "sg13g2_moshv_parm.lib").read_text()
    start = re.search(rf"^\.model {model}_psp\s", card, re.MULTILINE)
    assert start, f"no .model {model}_psp in the kit's model card"
    toxo = re.search(r"\btoxo\s*=\s*'([0-9.eE+-]+)\s*\*\s*(\w+)'", card[start.end():])
    assert toxo and toxo.group(2) == f"{model}_toxo", f"toxo of {model}_psp cannot be read"
    corner = (models / "cornerMOShv.lib").read_text()
    section = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL mos_tt", corner, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert section, "no mos_tt section in cornerMOShv.lib"
    factor = re.search(rf"\.param\s+{toxo.group(2)}\s*=\s*([0-9.eE+-]+)", section.group(1))
    assert factor, f"no {toxo.group(2)} in mos_tt"
    return EPSILON_OX / (float(toxo.group(1)) * float(factor.group(1)))


def gate_areas(path):
    """Drawn gate area (Activ AND GatPoly) in um2, by (polarity, gate net), nets traced to the rails' labels."""
    assert path.is_file(), f"{path} does not exist: run imshift gds imshift_decap"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()

    def index(name):
        return layout.layer(*tech.LAYERS[name])

    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: netlist.make_layer(index(name), name) for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    labels = netlist.make_text_layer(index("Metal1.text"), "Metal1.text")
    for layer in layers.values():
        netlist.connect(layer)
    for lower, upper in (("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2")):
        netlist.connect(layers[lower], layers[upper])
    netlist.connect(layers["Metal1"], labels)
    netlist.extract_netlist()

    gates = db.Region(cell.begin_shapes_rec(index("Activ"))) & db.Region(cell.begin_shapes_rec(index("GatPoly")))
    well = db.Region(cell.begin_shapes_rec(index("NWell")))
    areas = {}
    for polygon in gates.each():
        net = netlist.probe_net(layers["GatPoly"], polygon.bbox().center().to_dtype(layout.dbu))
        polarity = "n" if (db.Region(polygon) & well).is_empty() else "p"
        key = (polarity, net.name if net else None)
        areas[key] = areas.get(key, 0.0) + polygon.area() * layout.dbu ** 2
    return areas


def hand_capacitance(areas):
    """pF from each supply to VSS: the drawn gate area times Cox, for every gate of a known kind."""
    unknown = [key for key in areas if key not in SUPPLY]
    assert not unknown, f"gates of no known supply: {unknown}"
    found = {"VDD": 0.0, "VDDH": 0.0}
    for key, area in areas.items():
        # um2 times F/m2 gives pF, as 1 um2 is 1e-12 m2
        found[SUPPLY[key]] += area * oxide_capacitance(key[0])
    return found


def signed(name):
    """signoff's figure of benches/decap.sp at tt."""
    return SIGNOFF.figure(f"decap.{name}", "tt")


def test_gate_areas_follow_the_sizing_table():
    areas = gate_areas(LAYOUT)
    table = sizes.load("imshift_decap").devices
    assert areas == {key: pytest.approx(table[name]["w"] * table[name]["l"], rel=1e-6)
                     for key, name in ((("p", "VSS"), "MPH"), (("n", "VDDH"), "MNH"), (("n", "VDD"), "MNL"))}


def test_oxide_capacitance_from_the_model_card():
    # toxo of sg13g2_hv_nmos_psp and sg13g2_hv_pmos_psp is 7.4256 and 6.945 nm, at a tt factor of 1
    assert oxide_capacitance("n") == pytest.approx(EPSILON_OX / 7.4256e-9, rel=1e-6)
    assert oxide_capacitance("p") == pytest.approx(EPSILON_OX / 6.945e-9, rel=1e-6)


@pytest.mark.parametrize("edit", [("toxo ", "tox_o "), ("sg13g2_hv_nmos_toxo'", "2'")], ids=["missing", "garbled"])
def test_unreadable_model_card_fails(tmp_path, edit):
    card = (MODELS / "sg13g2_moshv_parm.lib").read_text()
    (tmp_path / "sg13g2_moshv_parm.lib").write_text(card.replace(*edit))
    shutil.copy(MODELS / "cornerMOShv.lib", tmp_path)
    with pytest.raises(AssertionError, match="toxo of sg13g2_hv_nmos_psp cannot be read"):
        oxide_capacitance("n", tmp_path)


def test_hand_calculation_refuses_an_unknown_gate():
    # a gate on a net that decouples nothing is refused, never counted
    with pytest.raises(AssertionError, match="no known supply"):
        hand_capacitance({("n", "VSS"): 1.0})


def test_missing_layout_fails(tmp_path):
    with pytest.raises(AssertionError, match="does not exist"):
        gate_areas(tmp_path / "imshift_decap.gds")


@pytest.mark.parametrize("supply, figure", [("VDD", "cap_vdd_pf"), ("VDDH", "cap_vddh_pf")])
def test_capacitance_against_the_hand_calculation(supply, figure):
    hand = hand_capacitance(gate_areas(LAYOUT))
    assert signed(figure) == pytest.approx(hand[supply], rel=0.20)


def test_leakage_against_an_operating_point(tmp_path):
    text = HEADER.format(title="imshift_decap at a DC operating point", models=MODELS) + f"""\
.include {SIGNOFF.netlist("imshift_decap")}
Vcore core 0 1.2
Vio io 0 3.3
Xcell core io 0 imshift_decap
.control
set num_threads=1
op
print i(vcore) i(vio)
.endc
.end
"""
    run, figures = ngspice(tmp_path, "op.sp", text)
    assert run.returncode == 0, run.stdout[-3000:]
    currents = dict(re.findall(r"^i\((\w+)\) = (\S+)$", run.stdout, re.MULTILINE))
    assert set(currents) == {"vcore", "vio"}, run.stdout[-3000:]
    expected = (abs(float(currents["vcore"])) + abs(float(currents["vio"]))) * 1e9
    leakage = signed("leakage_na")
    assert leakage == pytest.approx(expected, rel=1e-3, abs=1e-9)
    assert 0 <= leakage <= LIMIT_NA


def test_lv_gate_would_leak_past_the_row(tmp_path):
    # an lv NMOS gate of 10 x 10 um at 1.2 V and tt; this slice's gate area of it would pass 100 nA
    text = HEADER.format(title="lv NMOS gate leakage", models=MODELS) + """\
Vgate gate 0 1.2
Xlv 0 gate 0 0 sg13_lv_nmos w=10u l=10u ng=1
.control
set num_threads=1
op
let lv_na = -i(vgate) * 1e9
echo "lv_na = $&lv_na"
.endc
.end
"""
    run, figures = ngspice(tmp_path, "lv.sp", text)
    assert run.returncode == 0 and len(figures.get("lv_na", [])) == 1, run.stdout[-3000:]
    per_um2 = float(figures["lv_na"][0]) / 100
    assert per_um2 == pytest.approx(0.4, rel=0.1)
    assert per_um2 * sum(gate_areas(LAYOUT).values()) > LIMIT_NA


# the generator's own limits on each row, at the limit and one grid step past it

def drawn_with(**changes):
    devices = sizes.load("imshift_decap").devices
    for name, size in changes.items():
        devices[name] = {**devices[name], **size}
    return build.layout_of("imshift_decap", sizes=devices)


def fingers(width):
    return {"w": tech.snap(width * 16), "nf": 16}


@pytest.mark.parametrize("name, width, rule", [
    ("MPH", 1.00, None), ("MPH", 1.005, "wider than the hv PMOS row"),
    ("MNH", 2.88, None), ("MNH", 2.885, "NW.d1"),
    # MNL's strips keep M1.b from the VDD rail while a finger holds six contacts, up to 2.335 um
    ("MNL", 2.335, None), ("MNL", 2.34, "M1.b"), ("MNL", 2.455, "TGO.b"),
])
def test_finger_width_against_its_row(name, width, rule):
    if rule is None:
        drawn_with(**{name: fingers(width)})
    else:
        with pytest.raises(draw.RuleError, match=rule):
            drawn_with(**{name: fingers(width)})


def test_fingers_against_the_slice_edges():
    length = {"l": 4.43}
    drawn_with(MPH=length, MNH=length, MNL=length)
    length = {"l": 4.435}
    with pytest.raises(draw.RuleError, match="kept clear at each slice edge"):
        drawn_with(MPH=length, MNH=length, MNL=length)


def test_devices_that_do_not_line_up_are_refused():
    with pytest.raises(draw.RuleError, match="share l and nf"):
        drawn_with(MNL={"l": 4.0})
    with pytest.raises(draw.RuleError, match="share l and nf"):
        drawn_with(MNL={"w": tech.snap(2.3 * 15), "nf": 15})


def test_garbled_size_is_refused():
    with pytest.raises(draw.RuleError, match="not a number"):
        drawn_with(MNH={"w": "wide"})


def test_pad_edge_clearance():
    # no metal of the decap meets the pad, plain or mirrored
    layout, cell = build.layout_of("imshift_decap")
    numbers = template.load()
    assert checks.pad_edge_clearance(layout, cell, checks.pad_edge_metal(numbers.pad), numbers["pins.X"],
                                     pin=None) == []
