import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from imshift import build, characterise, config, decks, schematic, study, tech

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"
PORTS = build.CELLS["imshift_std"].PORTS
STD = decks.of_cell("imshift_std", ROOT / decks.TABLE)
DVF4 = decks.of_cell("imshift_dvf4", ROOT / decks.TABLE)


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def rows():
    return study.spec_rows(study.CONFIG)


# the kit and its cell

def test_kit_reference_reads_the_kit_files():
    found = study.kit_reference()
    assert found.kit == tech.KIT
    assert found.gds.name == "sg13g2_io.gds" and found.spice.name == "sg13g2_io.spi"


def test_kit_reference_refuses_nokit():
    with pytest.raises(study.StudyError, match="nokit"):
        study.kit_reference(CASES / "kitref_nokit.toml")


def test_kit_reference_missing():
    with pytest.raises(study.StudyError, match="does not exist"):
        study.kit_reference(CASES / "no_such_kitref.toml")


def test_kit_ports_are_read_from_the_netlist():
    spice = study.kit_reference().spice
    assert study.subckt_ports(spice.read_text(), "sg13g2_LevelUp", spice) == ["vdd", "iovdd", "vss", "i", "o"]


def test_kit_cell_that_does_not_exist():
    spice = study.kit_reference().spice
    with pytest.raises(study.StudyError, match="no subcircuit sg13g2_LevelUpX"):
        study.subckt_ports(spice.read_text(), "sg13g2_LevelUpX", spice)


def test_study_command_names_a_missing_kit_cell():
    process = subprocess.run([sys.executable, "-m", "imshift.cli", "study", "--kit-cell", "sg13g2_NoSuchCell"],
                             cwd=ROOT, capture_output=True, text=True)
    assert process.returncode != 0
    assert "no subcircuit sg13g2_NoSuchCell" in process.stderr


def test_ports_continued_on_a_second_line():
    text = ".subckt cell vdd iovdd\n+ vss i o\n.ends\n"
    assert study.subckt_ports(text, "cell", "case") == ["vdd", "iovdd", "vss", "i", "o"]


def test_port_order_follows_the_kit():
    assert study.port_order(["vdd", "iovdd", "vss", "i", "o"], PORTS, "kit") == ["VDD", "VDDH", "VSS", "A", "X"]
    assert study.port_order(["o", "i", "vss", "iovdd", "vdd"], PORTS, "kit") == ["X", "A", "VSS", "VDDH", "VDD"]


def test_unknown_kit_port_is_refused():
    with pytest.raises(study.StudyError, match="port 'en'"):
        study.port_order(["vdd", "iovdd", "vss", "i", "en"], PORTS, "kit")


def test_kit_ports_must_cover_ours():
    with pytest.raises(study.StudyError, match="one to one"):
        study.port_order(["vdd", "iovdd", "vss", "i", "i"], PORTS, "kit")


# the deck

DECK = """* title
.include some/cells.spice
.lib models.lib mos_tt
Vsrc a 0 1
XDUT a x l h 0 imshift_std
XDRV a vec drv 0 sg13g2_inv_4
.end
"""


def test_adapt_rewires_by_port_name():
    body = study.adapt(DECK, "imshift_std", PORTS, "kitcell", ["VDD", "VDDH", "VSS", "A", "X"])
    assert "XDUT l h 0 a x kitcell" in body
    assert ".include" not in body and ".lib" not in body and "* title" not in body
    assert study.kit_cells_in(body) == ["sg13g2_inv_4"]


def test_adapt_keeps_our_own_cell():
    body = study.adapt(DECK, "imshift_std", PORTS)
    assert "XDUT a x l h 0 imshift_std" in body


def test_adapt_needs_an_instance():
    with pytest.raises(study.StudyError, match="no instance of imshift_dvf4"):
        study.adapt(DECK, "imshift_dvf4", PORTS)


def test_adapt_refuses_a_short_instance():
    with pytest.raises(study.StudyError, match="4 nets for 5 ports"):
        study.adapt(DECK.replace("a x l h 0", "a x l h"), "imshift_std", PORTS, "kitcell", list(PORTS))


def test_printed_figures():
    text = "rise_ps = 600.5\nx_high              =  1.2e-08\nfall_ps = 679\npdp_aj = \n"
    found = study.figures_of(text, "case", "pdp")
    assert found["rise_ps"] == 600.5 and found["fall_ps"] == 679
    assert found["energy_fj"] is None and found["pdp_aj"] is None


def test_each_deck_gives_only_its_own_figures():
    text = "rise_ps = 600.5\nstatic_a0_na = 0.5\n"
    assert study.figures_of(text, "case", "pdp") == {
        "rise_ps": 600.5, "fall_ps": None, "delay_ps": None, "energy_fj": None, "pdp_aj": None}
    assert study.figures_of(text, "case", "supply") == {
        "static_a0_na": 0.5, "static_a1_na": None, "reverse_na": None, "vddl_min_mv": None}


def test_empty_figure_before_another():
    found = study.figures_of("rise_ps = \nfall_ps = 679\n", "case", "pdp")
    assert found["rise_ps"] is None and found["fall_ps"] == 679


def test_garbled_figure_fails():
    with pytest.raises(study.StudyError, match="rise_ps"):
        study.figures_of("rise_ps = $&rise_ps\n", "case", "pdp")
    with pytest.raises(study.StudyError, match="not a finite"):
        study.figures_of("fall_ps = nan\n", "case", "pdp")


def test_figure_printed_twice_fails():
    with pytest.raises(study.StudyError, match="printed 2 times"):
        study.figures_of("pdp_aj = 1\npdp_aj = 2\n", "case", "pdp")


# signoff's figures

def test_values_by_corner():
    values = study.signoff_values(CASES / "values.csv")
    tt = study.bench_figures(STD, "tt", rows(), values)
    ss = study.bench_figures(STD, "ss", rows(), values)
    assert tt["rise_ps"] == 708.1 and ss["rise_ps"] == 1203.5
    assert tt["pdp_aj"] == 36823.4 and ss["pdp_aj"] == 25593.3
    assert ss["static_a0_na"] is None and tt["fall_ps"] is None


@pytest.mark.parametrize("case, message", [
    ("values_not_a_number.csv", "not a number"),
    ("values_short_line.csv", "fields"),
    ("values_twice.csv", "twice"),
    ("values_no_header.csv", "header"),
    ("no_such_values.csv", "does not exist"),
])
def test_garbled_values_fail(case, message):
    with pytest.raises(study.StudyError, match=message):
        study.signoff_values(CASES / case)


def test_rows_that_disagree_fail():
    values = {("std_pdp_tt", "tt"): 1.0, ("std_pdp_ss", "tt"): 2.0}
    with pytest.raises(study.StudyError, match="disagree"):
        study.bench_figures(STD, "tt", rows(), values)


def test_report_without_figures_fails():
    with pytest.raises(study.StudyError, match="cannot be read"):
        study.signoff_areas(CASES / "report_no_figures.json")
    with pytest.raises(study.StudyError, match="does not exist"):
        study.signoff_areas(CASES / "no_such_report.json")


@pytest.mark.parametrize("first, second", [(100, 50), (50, 100)])
def test_limits_take_the_tighter_row_in_either_order(first, second):
    rows_ = {"a": {"figure": "std.static_a0_na", "max": first, "min": 1},
             "b": {"figure": "std.static_a0_na", "max": second, "min": 2}}
    assert study.limits_of(STD, rows_) == {"static_a0_na": (2, 50)}


def test_a_figure_is_read_from_its_own_deck_only():
    # a row naming a figure on the other deck of the converter is no figure of the converter
    rows_ = {"a": {"figure": "std_pdp.static_a0_na", "max": 5}, "b": {"figure": "std.rise_ps", "max": 900},
             "c": {"figure": "std.static_a0_na", "max": 50}}
    assert study.limits_of(STD, rows_) == {"static_a0_na": (-math.inf, 50)}
    values = {("a", "tt"): 1.0, ("b", "tt"): 2.0, ("c", "tt"): 3.0}
    found = study.bench_figures(STD, "tt", rows_, values)
    assert found["static_a0_na"] == 3.0 and found["rise_ps"] is None


def test_spec_row_without_a_figure_fails():
    with pytest.raises(study.StudyError, match="lacks its name or figure"):
        study.spec_rows(CASES / "spec_no_figure.toml")
    with pytest.raises(study.StudyError, match="does not exist"):
        study.spec_rows(CASES / "no_such_config.toml")


def test_limits_are_the_specifications():
    limits = study.limits_of(STD, rows())
    assert limits["vddl_min_mv"] == (-math.inf, 900)
    assert limits["static_a0_na"][1] == 100 and limits["reverse_na"][1] == 10
    assert "pdp_aj" not in limits and "rise_ps" not in limits


# the picks

def tables_of(by_corner):
    return {corner: {topology: study.Row(topology, figures, ("S",)) for topology, figures in rows_.items()}
            for corner, rows_ in by_corner.items()}


GOOD = {"static_a0_na": 1.0, "static_a1_na": 2.0, "reverse_na": 0.0, "vddl_min_mv": 800.0}
LIMITS = {"static_a0_na": (-math.inf, 100), "static_a1_na": (-math.inf, 100), "reverse_na": (-math.inf, 10),
          "vddl_min_mv": (-math.inf, 900)}


def test_lowest_supply_at_the_limit_passes_and_just_past_it_fails():
    at = tables_of({"tt": {"a": {**GOOD, "vddl_min_mv": 900.0}}})
    past = tables_of({"tt": {"a": {**GOOD, "vddl_min_mv": 900.001}}})
    assert study.verdict("a", LIMITS, at) == []
    assert study.verdict("a", LIMITS, past) == ["its lowest input supply is 900 mV at tt, over the "
                                                "specification's 900 mV"]


def test_verdict_names_every_corner_once():
    tables = tables_of({"tt": {"a": {**GOOD, "vddl_min_mv": 920.0}}, "ss": {"a": {**GOOD, "vddl_min_mv": 930.0}}})
    assert study.verdict("a", LIMITS, tables) == [
        "its lowest input supply is 920 mV at tt and 930 mV at ss, over the specification's 900 mV"]


def test_verdict_below_a_least_bound():
    limits = {"vddl_min_mv": (500.0, 900.0)}
    assert study.verdict("a", limits, tables_of({"tt": {"a": {"vddl_min_mv": 500.0}}})) == []
    assert study.verdict("a", limits, tables_of({"tt": {"a": {"vddl_min_mv": 499.0}}})) == [
        "its lowest input supply is 499 mV at tt, under the specification's 500 mV"]


def test_missing_figure_fails_the_verdict():
    tables = tables_of({"tt": {"a": {**GOOD, "reverse_na": None}}})
    assert study.verdict("a", LIMITS, tables) == ["its reverse current is missing at tt"]


@pytest.mark.parametrize("a0, a1, worse", [(1.0, 3.0, 3.0), (3.0, 1.0, 3.0)])
def test_worse_state_in_both_orders(a0, a1, worse):
    assert study.worse_static({"static_a0_na": a0, "static_a1_na": a1}) == worse


def test_worse_state_missing():
    assert study.worse_static({"static_a0_na": 1.0, "static_a1_na": None}) is None


@pytest.mark.parametrize("tt, ss, worse", [(100.0, 200.0, ("ss", 200.0)), (200.0, 100.0, ("tt", 200.0))])
def test_worse_corner_in_both_orders(tt, ss, worse):
    tables = tables_of({"tt": {"a": {"pdp_aj": tt}}, "ss": {"a": {"pdp_aj": ss}}})
    assert study.worse_corner("a", tables) == worse


def test_worse_corner_missing():
    tables = tables_of({"tt": {"a": {"pdp_aj": 100.0}}, "ss": {"a": {"pdp_aj": None}}})
    assert study.worse_corner("a", tables) is None


@pytest.mark.parametrize("first, second, chosen", [(300.0, 400.0, "a"), (400.0, 300.0, "b")])
def test_best_topology_in_both_orders(first, second, chosen):
    tables = tables_of({corner: {"a": {**GOOD, "pdp_aj": first}, "b": {**GOOD, "pdp_aj": second}}
                        for corner in ("tt", "ss")})
    assert study.best(["a", "b"], {"a": LIMITS, "b": LIMITS}, tables) == (chosen, {})


def test_best_ranks_by_the_worse_corner():
    # a is better at tt but worse at its worse corner
    tables = tables_of({"tt": {"a": {**GOOD, "pdp_aj": 100.0}, "b": {**GOOD, "pdp_aj": 200.0}},
                        "ss": {"a": {**GOOD, "pdp_aj": 300.0}, "b": {**GOOD, "pdp_aj": 250.0}}})
    assert study.best(["a", "b"], {"a": LIMITS, "b": LIMITS}, tables)[0] == "b"


def test_best_passes_over_a_topology_that_misses_a_bound():
    tables = tables_of({"tt": {"a": {**GOOD, "pdp_aj": 100.0, "vddl_min_mv": 920.0},
                               "b": {**GOOD, "pdp_aj": 200.0}}})
    chosen, passed_over = study.best(["a", "b"], {"a": LIMITS, "b": LIMITS}, tables)
    assert chosen == "b"
    assert passed_over == {"a": ["its lowest input supply is 920 mV at tt, over the specification's 900 mV"]}


def test_no_topology_qualifies():
    tables = tables_of({"tt": {"a": {**GOOD, "pdp_aj": None}}})
    chosen, passed_over = study.best(["a"], {"a": LIMITS}, tables)
    assert chosen is None and passed_over == {"a": ["its PDP is missing at a corner"]}


# the page

def corner(name, vdd, vddh, temp):
    return characterise.Corner(name, name, vdd, vddh, temp, "typ", "typ", "typ", f"{name}.lib")


def test_page_prints_a_missing_figure_as_missing():
    corners = [corner("tt", 1.2, 3.3, 25)]
    figures = {**GOOD, "rise_ps": 700.4, "fall_ps": None, "energy_fj": 500.0, "pdp_aj": 3000.0,
               "area_um2": 907.2, "device_area_um2": 119.23}
    kit = {**figures, "rise_ps": 600.0, "pdp_aj": 4000.0}
    tables = tables_of({"tt": {"imshift_std": figures, study.KIT_CELL: kit}})
    chosen, passed_over = study.best(["imshift_std", study.KIT_CELL], {"imshift_std": LIMITS,
                                                                        study.KIT_CELL: LIMITS}, tables)
    points = {"imshift_std": {1.2: {"delay_ps": 650.0, "energy_fj": None}}}
    text = study.page(corners, tables, {"S": "a run"}, points, chosen, passed_over, "study/plot.png")
    assert text.startswith(".. Generated by")
    rows_ = text.split("   * - ")
    std_row = next(row for row in rows_ if row.startswith("imshift_std\n"))
    cells = [line.strip()[2:] for line in std_row.splitlines()[1:] if line.strip().startswith("- ")]
    assert cells[:3] == ["700", "missing", "500"]
    assert "650, missing" in text
    assert "We would tape out imshift_std" in text
    assert "PDP over the kit's sg13g2_LevelUp at tt: imshift_std 0.75" in text


def test_plot_leaves_a_gap_for_a_missing_point(tmp_path):
    points = {"a": {0.9: {"delay_ps": None, "energy_fj": None}, 1.2: {"delay_ps": 600.0, "energy_fj": 500.0}}}
    path = tmp_path / "plot.png"
    study.plot(points, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_agreement_with_signoff():
    study.agree({"rise_ps": 100.0, "pdp_aj": 1.0}, {"rise_ps": 100.9, "pdp_aj": None}, "case")
    with pytest.raises(study.StudyError, match="rise_ps"):
        study.agree({"rise_ps": 100.0}, {"rise_ps": 101.1}, "case")
    with pytest.raises(study.StudyError, match="rise_ps None"):
        study.agree({"rise_ps": None}, {"rise_ps": 100.0}, "case")


# areas, against hand-drawn boxes

def draw_devices(path, with_device=True):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    active = layout.layer(*tech.LAYERS["Activ"])
    poly = layout.layer(*tech.LAYERS["GatPoly"])
    # a tie row that no gate crosses, and the cell's outline
    top.shapes(active).insert(db.DBox(0, 0, 20, 0.5))
    top.shapes(layout.layer(*tech.LAYERS["Metal1"])).insert(db.DBox(0, 0, 20, 10))
    if with_device:
        top.shapes(active).insert(db.DBox(2, 2, 4, 3))
        top.shapes(poly).insert(db.DBox(2.9, 1.8, 3.1, 3.6))
        top.shapes(active).insert(db.DBox(6, 5, 7, 8))
        top.shapes(poly).insert(db.DBox(6.4, 4.8, 6.6, 8.2))
    layout.write(str(path))


def test_device_area_by_hand(tmp_path):
    path = tmp_path / "case.gds"
    draw_devices(path)
    # diffusion and gates from x 2 to 7 and y 1.8 to 8.2
    assert study.device_area(path, "case") == pytest.approx(5 * 6.4)
    assert study.cell_area(path, "case") == pytest.approx(200)


def test_device_area_without_a_transistor(tmp_path):
    path = tmp_path / "case.gds"
    draw_devices(path, with_device=False)
    with pytest.raises(study.StudyError, match="no transistor"):
        study.device_area(path, "case")


def test_device_area_of_a_missing_cell(tmp_path):
    path = tmp_path / "case.gds"
    draw_devices(path)
    with pytest.raises(study.StudyError, match="no cell other"):
        study.device_area(path, "other")
    with pytest.raises(study.StudyError, match="does not exist"):
        study.device_area(tmp_path / "none.gds", "case")


# the kit run against a second bench

SECOND_BENCH = """* second bench: one pulse through the kit's converter and through an ideal translator
{header}
.param vdd={vdd}
.param vddh={vddh}
.include cells.spice
Vin in 0 pulse(0 {vdd} 2n 20p 20p 10n 40n)
Vd d 0 {vdd}
Vh h 0 {vddh}
XD a in d 0 sg13g2_inv_4
XK d h 0 a x sg13g2_LevelUp
{loads}
XDB ab in d 0 sg13g2_inv_4
E1 xb 0 ab 0 {ratio}
{base_loads}
* the converter held still, for its static current
Vsa sa 0 dc 0
Vsd sd 0 {vdd}
Vsh sh 0 {vddh}
XS sd sh 0 sa sx sg13g2_LevelUp
.control
set num_threads=1
op
let s0 = -(i(vsd) + i(vsh) + i(vsa)) * 1e9
echo "static_a0 = $&s0"
alter vsa dc = {vdd}
op
let s1 = -(i(vsd) + i(vsh) + i(vsa)) * 1e9
echo "static_a1 = $&s1"
tran 2p 24n
* X falls as the input pulse rises, and rises as it falls
meas tran out_f when v(y1)={half} rise=1
meas tran base_f when v(yb1)={half} rise=1
meas tran out_r when v(y1)={half} fall=1
meas tran base_r when v(yb1)={half} fall=1
let rise = (out_r - base_r) * 1e12
let fall = (out_f - base_f) * 1e12
echo "rise = $&rise"
echo "fall = $&fall"
.endc
.end
"""


def inverters(prefix, output, supply):
    return "\n".join(f"X{prefix}{k}N {prefix}{k} {output} 0 0 sg13_hv_nmos w=0.74u l=0.45u ng=1\n"
                     f"X{prefix}{k}P {prefix}{k} {output} {supply} {supply} sg13_hv_pmos w=1.80u l=0.45u ng=1"
                     for k in range(1, 5))


def test_kit_run_against_a_second_bench(tmp_path):
    tt = next(c for c in characterise.corners() if c.name == "tt")
    kitref = study.kit_reference()
    spice = kitref.spice
    order = study.port_order(study.subckt_ports(spice.read_text(), study.KIT_CELL, spice), PORTS, study.KIT_CELL)
    extracted = study.extract(kitref, [study.KIT_CELL, "sg13g2_inv_4"], tmp_path)
    cells = extracted["sg13g2_inv_4"] + extracted[study.KIT_CELL]
    deck_figures = {}
    for kind in decks.KINDS:
        body = study.adapt(study.read_deck(STD.path(kind)), "imshift_std", PORTS, study.KIT_CELL, order)
        job = study.Job(study.KIT_CELL, tt, tt.vdd, kind)
        deck_figures.update(study.execute(job, body, cells, tmp_path / kind, kitref.kit))

    second = SECOND_BENCH.format(header=characterise.header(tt), vdd=tt.vdd, vddh=tt.vddh,
                                 ratio=tt.vddh / tt.vdd, half=tt.vddh / 2,
                                 loads=inverters("y", "x", "h"), base_loads=inverters("yb", "xb", "h"))
    text, where = characterise.simulate(second, tmp_path / "second", kitref.kit, {"cells.spice": cells})
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}
    assert {"rise", "fall", "static_a0", "static_a1"} <= set(found), where

    # rise and fall differ by more than a tenth, so a swap would show
    assert abs(found["rise"] - found["fall"]) > 0.1 * found["rise"]
    assert deck_figures["rise_ps"] == pytest.approx(found["rise"], rel=0.05)
    assert deck_figures["fall_ps"] == pytest.approx(found["fall"], rel=0.05)
    assert deck_figures["static_a0_na"] == pytest.approx(found["static_a0"], rel=0.1)
    assert deck_figures["static_a1_na"] == pytest.approx(found["static_a1"], rel=0.1)


def test_failed_measure_reads_as_missing(tmp_path):
    # ngspice echoes "name = " with no value when a measure found no crossing in its window
    deck = """failed measure
V1 a 0 pulse(0 1 1n 10p 10p 5n 20n)
R1 a 0 1k
.control
tran 10p 10n
meas tran t_first when v(a)=0.5 rise=1
meas tran t_late when v(a)=0.5 rise=1 from=2n to=9n
let rise_ps = (t_late - t_first) * 1e12
let fall_ps = t_first * 1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = study.figures_of(process.stdout, "case", "pdp")
    assert found["rise_ps"] is None
    assert found["fall_ps"] == pytest.approx(1005, abs=1)


# the bare DVF4 core, a study circuit

def study_row(text, corner, topology):
    """Figures of one row of the committed study page at one corner, by the page's columns."""
    part = text[text.index(f"Corner {corner} ("):]
    part = part[:part.index("PDP over")]
    row = next((row for row in part.split("   * - ")[1:] if row.startswith(f"{topology}\n")), None)
    assert row is not None, f"doc/study.rst has no {topology} row at {corner}"
    cells = [line.strip()[2:] for line in row.splitlines()[1:] if line.strip().startswith("- ")]
    return {figure: float(cell) for (figure, _), cell in zip(study.COLUMNS, cells) if cell != "missing"}


def test_bare_core_is_drc_clean_and_matches_its_schematic(tmp_path):
    netlist = study.bare_core(tmp_path)
    assert study.subckt_ports(netlist.read_text(), study.CORE, netlist) == list(PORTS)
    gds = netlist.parents[1] / "gds" / f"{study.CORE}.gds"
    assert study.device_area(gds, study.CORE) < study.device_area(ROOT / "build" / "gds" / "imshift_dvf4.gds",
                                                                   "imshift_dvf4")


def test_bare_core_row_against_its_schematic(tmp_path):
    tt = next(c for c in characterise.corners() if c.name == "tt")
    committed = study_row((ROOT / "doc" / "study.rst").read_text(), "tt", study.CORE)
    core = build.STUDY[study.CORE]
    body = study.adapt(study.read_deck(DVF4.path("pdp")), "imshift_dvf4", PORTS, study.CORE, PORTS)
    stdcells = tech.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    cells = f".include {stdcells}\n" + schematic.write(core)
    found = study.execute(study.Job(study.CORE, tt, tt.vdd, "pdp"), body, cells, tmp_path, tech.KIT)
    # the schematic has no wiring capacitance, so it is faster; a factor of 2 or a swapped edge still shows
    for figure in ("rise_ps", "fall_ps", "energy_fj", "pdp_aj"):
        assert found[figure] == pytest.approx(committed[figure], rel=0.3), figure
    assert abs(committed["rise_ps"] - committed["fall_ps"]) > 0.6 * committed["fall_ps"]


def test_over_standard_names_both_ratios():
    table = {name: study.Row(name, {"pdp_aj": pdp}, ()) for name, pdp in
             (("imshift_std", 20000.0), ("imshift_dvf4", 24000.0), (study.CORE, 20400.0))}
    assert study.over_standard(table, "tt") == ["PDP over imshift_std at tt: imshift_dvf4 1.20, "
                                                f"{study.CORE} 1.02.", ""]
    del table[study.CORE]
    assert study.over_standard(table, "tt") == []


def test_enable_section_gives_the_cell_beside_its_base():
    corners = [c for c in characterise.corners() if c.name == "tt"]
    enable = {"tt": {"imshift_dvf4": {"fall_ps": 200.0, "vddl_min_mv": 840.0, "static_a0_na": 0.8,
                                      "static_a1_na": 0.6},
                     "imshift_dvf4en": {"fall_ps": 214.0, "vddl_min_mv": 850.0, "static_max_na": 0.83,
                                        "static_off_na": 0.0003, "x_off_mv": 2e-7}}}
    text = "\n".join(study.enable_text(enable, corners))
    assert "at tt its fall is 7.0 % slower and its lowest input supply 10 mV higher" in text
    # the base's static current is its worse input state
    assert "     - 0.8\n" in text and "     - 0.83\n" in text


def test_enable_section_leaves_out_a_corner_without_figures():
    corners = [c for c in characterise.corners() if c.name == "tt"]
    enable = {"tt": {"imshift_dvf4": {"fall_ps": 200.0}, "imshift_dvf4en": {"fall_ps": 214.0}}}
    text = "\n".join(study.enable_text(enable, corners))
    assert "slower" not in text and "missing" in text


# the level-down shifter's kit rows

EXTRACTED_DOWN = """* wrapper, extracted
.subckt study_LevelDown vdd vss iovdd pad core
X0 x1_padres pad vss rppd l=2u w=1u
X1 vss x1_padres dantenna l=3.1u w=0.64u
X2 x1_padres_n x1_padres vss vss sg13_hv_nmos w=2.65u l=0.45u
X3 x1_padres iovdd dpantenna l=0.64u w=4.98u
X4 x1_padres_n x1_padres vdd vdd sg13_hv_pmos w=4.65u l=0.45u
Cw0 x1_padres vss 2.9e-15
Cw1 pad vss 4.3e-16
.ends study_LevelDown
"""


def test_protection_dropped_and_padres_driven():
    text = study.without_protection(EXTRACTED_DOWN)
    assert "rppd" not in text and "antenna" not in text
    assert "X2 x1_padres_n pad vss vss sg13_hv_nmos" in text
    assert "X4 x1_padres_n pad vdd vdd sg13_hv_pmos" in text
    assert "Cw0 pad vss 2.9e-15" in text


@pytest.mark.parametrize("change, count", [("X0 x1_padres pad vss rppd l=2u w=1u\n", 0),
                                           ("X0 x1_padres pad vss rppd l=2u w=1u\n", 2)])
def test_protection_needs_one_resistor_from_the_pad(change, count):
    text = EXTRACTED_DOWN.replace(change, change * count)
    with pytest.raises(study.StudyError, match=f"{count} rppd from pad"):
        study.without_protection(text)


def test_wrapper_ties_iovss_to_vss(tmp_path):
    kitref = study.kit_reference()
    config = study.wrapper(kitref, study.DOWN_KIT, study.DOWN_WRAPPER, study.DOWN_JOINED, tmp_path)
    spice = (tmp_path / f"{study.DOWN_WRAPPER}.spice").read_text()
    assert study.subckt_ports(spice, study.DOWN_WRAPPER, "wrapper") == ["vdd", "vss", "iovdd", "pad", "core"]
    assert "X1 vdd vss iovdd vss pad core sg13g2_LevelDown" in spice
    assert f'cells = ["{study.DOWN_WRAPPER}"]' in config.read_text()
    assert (tmp_path / f"{study.DOWN_WRAPPER}.gds").is_file()


@pytest.mark.parametrize("joined, message", [({"iovdd2": "vss"}, "no ports iovdd2"),
                                             ({"iovss": "gnd"}, "no ports iovss")])
def test_wrapper_refuses_an_unknown_tie(tmp_path, joined, message):
    with pytest.raises(study.StudyError, match=message):
        study.wrapper(study.kit_reference(), study.DOWN_KIT, study.DOWN_WRAPPER, joined, tmp_path)


def test_wrapper_of_a_missing_cell(tmp_path):
    with pytest.raises(study.StudyError, match="holds no cell sg13g2_LevelSideways"):
        study.wrapper(study.kit_reference(), "sg13g2_LevelSideways", "wrapped", {}, tmp_path)


# Why the kit cell as extracted has no transient figures: its dantenna diode alone, under an ideal
# 20 ps ramp from 3.3 V to 0 V, stops ngspice. Should a later kit's model run through, this test
# fails and the study's note on the missing figures must be looked at again.
DANTENNA = """* the kit's dantenna diode under an ideal ramp
{header}
Vp r 0 pulse(0 3.3 1n 20p 20p 3n 8n)
X1 0 r dantenna l=3.1u w=0.64u
.control
set num_threads=1
tran 10p 20n 0 10p
.endc
.end
"""


def test_kit_dantenna_stops_the_transient(tmp_path):
    tt = next(c for c in characterise.corners() if c.name == "tt")
    folder = tmp_path / "dantenna"
    try:
        characterise.simulate(DANTENNA.format(header=characterise.header(tt)), folder)
    except characterise.CharError:
        pass
    assert "Timestep too small" in (folder / "deck.log").read_text()


def test_dc_only_cuts_the_search():
    body = study.adapt(study.read_deck(ROOT / "benches" / "down.sp"), "imshift_down", PORTS)
    cut = study.dc_only(body)
    assert "op\n" in cut and "tran " not in cut and cut.rstrip().endswith(".end")
    assert "echo \"static_a0_na = $&static_a0_na\"" in cut


def test_dc_only_needs_the_search():
    with pytest.raises(study.StudyError, match="no search"):
        study.dc_only("op\n.endc\n.end\n")


# the corners table

CORNERS_CONFIG = CASES / "corners.toml"
CORNERS_VALUES = CASES / "corners_values.csv"
PAIR = ("imshift_std", "imshift_dvf4")
RUN_VALUES = ROOT / "build" / "signoff" / "imshift" / "spec" / "values.csv"


def owners():
    return study.bench_owners(study.converters())


def case_corners():
    return config.corners(CORNERS_CONFIG)


def case_table(path=CORNERS_VALUES, config_path=CORNERS_CONFIG):
    return study.corner_table(path, study.spec_rows(config_path), case_corners(), owners(), PAIR)


def values_with(tmp_path, changes):
    """The case's values with some lines changed, {(row, where): value}; None drops the line."""
    lines = CORNERS_VALUES.read_text().splitlines()
    kept = [lines[0]]
    for line in lines[1:]:
        row, where, value, unit, netlist = line.split(",")
        if (row, where) in changes:
            if changes[(row, where)] is None:
                continue
            value = changes[(row, where)]
        kept.append(",".join([row, where, str(value), unit, netlist]))
    path = tmp_path / "values.csv"
    path.write_text("\n".join(kept) + "\n")
    return path


def pick(path, order, extra=None):
    """best() over the case's converters, in the order given, as study() calls it."""
    rows_ = study.spec_rows(CORNERS_CONFIG)
    corners = case_corners()
    table = study.converters()
    values = study.signoff_values(path)
    tables = {corner.name: {topology: study.Row(topology, study.bench_figures(table[topology], corner.name, rows_,
                                                                              values), ("S",))
                            for topology in PAIR} for corner in corners}
    limits = {topology: study.limits_of(table[topology], rows_) for topology in PAIR}
    for topology, by_corner in (extra or {}).items():
        for name, figures in by_corner.items():
            tables[name][topology] = study.Row(topology, figures, ("K",))
        limits[topology] = LIMITS
    by_condition = study.corner_table(path, rows_, corners, owners(), PAIR)
    compared = study.compared_corners(PAIR, table, rows_, corners)
    chosen, passed_over = study.best(list(order), limits, tables, by_condition, compared)
    return chosen, passed_over, study.Tables(tables, by_condition, compared)


def test_conditions_as_signoff_names_them():
    found = case_table().conditions
    assert [condition.name for condition in found] == ["tt", "ss", "ff", "ss temp=-40", "ff temp=125"]
    assert [condition.title for condition in found][3:] == ["ss at -40 C", "ff at 125 C"]
    assert [condition.temp for condition in found] == [25, 125, -40, -40, 125]
    assert [condition.label for condition in found][3:] == ["S-ss-40C", "S-ff+125C"]


def test_corner_table_measures_each_figure_where_its_rows_hold():
    table = case_table()
    cold, hot = table.conditions[3:]
    assert [reading.row for reading in table.readings["imshift_std"][cold.name]] == ["std_vddl_min_cold"]
    assert {reading.row for reading in table.readings["imshift_std"][hot.name]} == {
        "std_static_a0_hot", "std_static_a1_hot", "std_reverse_hot"}
    delay = study.CORNER_COLUMNS[0][2]
    assert study.corner_figure(table.column("imshift_std", hot, delay)) == ""
    assert study.corner_figure(table.column("imshift_std", table.conditions[0], delay)) == "250"
    assert table.misses("imshift_std") == [] and table.misses("imshift_dvf4") == []


def test_corner_table_of_a_missing_condition_fails():
    with pytest.raises(study.StudyError, match="no figure of imshift_dvf4 at ff temp=125: run make signoff"):
        case_table(CASES / "corners_no_hot.csv")


def test_corner_table_of_a_garbled_figure_fails():
    with pytest.raises(study.StudyError, match="'4O' is not a number"):
        case_table(CASES / "corners_garbled.csv")


def test_corner_table_refuses_a_figure_of_the_wrong_cell():
    with pytest.raises(study.StudyError, match="row std_static_borrowed is of cell imshift_std, but its bench dvf4 "
                                               "is a deck of imshift_dvf4"):
        case_table(config_path=CASES / "corners_wrong_cell.toml")


@pytest.mark.parametrize("cell, figure, owner", [
    ("imshift_dvf4", "lclatch.static_max_na", "a deck of imshift_lclatch"),
    ("imshift_lclatch", "dvf4.static_a0_na", "a deck of imshift_dvf4"),
    ("imshift_dvf4", "nobench.static_a0_na", "no deck of any cell"),
])
def test_corner_table_refuses_every_crossing(cell, figure, owner):
    rows_ = {"crossed": {"name": "crossed", "figure": figure, "max": 100, "cell": cell}}
    with pytest.raises(study.StudyError, match=f"row crossed is of cell {cell}, but .* is {owner}"):
        study.corner_table(CORNERS_VALUES, rows_, case_corners(), owners())


def test_corner_table_refuses_a_value_where_its_row_does_not_hold(tmp_path):
    path = values_with(tmp_path, {})
    path.write_text(path.read_text() + "std_vddl_min_cold,ss,880,mV,layout\n")
    with pytest.raises(study.StudyError, match="holds std_vddl_min_cold at ss, where the configuration"):
        case_table(path)


def test_corner_table_shows_a_lost_figure_as_missing(tmp_path):
    table = case_table(values_with(tmp_path, {("std_static_a1_hot", "ff temp=125"): None}))
    hot = table.conditions[4]
    assert study.corner_figure(table.column("imshift_std", hot, study.CORNER_COLUMNS[1][2])) == "missing"
    assert [(reading.row, reading.value) for reading in table.misses("imshift_std")] == [("std_static_a1_hot", None)]


def test_corner_table_of_the_last_run():
    # every binding row of the library's converters against its limit, read straight from the files
    rows_ = study.spec_rows()
    table = study.corner_table(RUN_VALUES, rows_, config.corners(), owners())
    assert [condition.name for condition in table.conditions] == ["tt", "ss", "ff", "ss temp=-40", "ff temp=125"]
    expected = set()
    for (name, where), value in study.signoff_values(RUN_VALUES).items():
        row = rows_[name]
        if row.get("cell") in study.LIBRARY and not row.get("stretch"):
            if value > row.get("max", math.inf) or value < row.get("min", -math.inf):
                expected.add((name, where))
    found = {(reading.row, reading.condition.name) for cell in study.LIBRARY for reading in table.misses(cell)}
    assert found == expected
    assert table.misses("imshift_std") == []


def test_committed_page_marks_every_miss_of_the_last_run():
    text = (ROOT / "doc" / "study.rst").read_text()
    part = text[text.index("These rows are missed:"):]
    part = part[:part.index("\n\n", part.index(".. list-table::") + 40)]
    table = study.corner_table(RUN_VALUES, study.spec_rows(), config.corners(), owners())
    for cell in study.LIBRARY:
        for reading in table.misses(cell):
            assert f"   * - {reading.row}\n     - {reading.condition.title}\n" in part, reading.row


@pytest.mark.parametrize("row, where, limit, past", [
    ("std_static_a1_hot", "ff temp=125", 100, 100.001),
    ("std_reverse_hot", "ff temp=125", 10, 10.001),
    ("std_vddl_min_cold", "ss temp=-40", 900, 900.001),
    ("std_delay", "ff", 2000, 2000.001),
    ("std_reverse_signed", "tt", -10, -10.001),
])
def test_corner_table_at_a_limit_and_just_past_it(tmp_path, row, where, limit, past):
    at = case_table(values_with(tmp_path, {(row, where): limit}))
    assert at.misses("imshift_std") == []
    past_table = case_table(values_with(tmp_path, {(row, where): past}))
    assert [(reading.row, reading.condition.name, reading.value) for reading in past_table.misses("imshift_std")] == [
        (row, where, past)]


@pytest.mark.parametrize("row, value, words", [
    ("std_reverse_signed", -10.001, "row std_reverse_signed is -10.001 nA at tt (min -10 nA)"),
    ("std_delay", 2000.001, "row std_delay is 2000.001 ps at tt (max 2000 ps)"),
])
def test_a_miss_is_worded_on_its_side_of_the_limit(tmp_path, row, value, words):
    table = case_table(values_with(tmp_path, {(row, "tt"): value}))
    assert study.reasons(table.misses("imshift_std")) == [words]


@pytest.mark.parametrize("row, where, column, limit, past", [
    ("std_static_a1_hot", "ff temp=125", 1, 100, 100.001),
    ("std_delay", "ff", 0, 2000, 2000.001),
])
def test_marked_figure_is_not_rounded_onto_its_limit(tmp_path, row, where, column, limit, past):
    at = case_table(values_with(tmp_path, {(row, where): limit}))
    condition = next(condition for condition in at.conditions if condition.name == where)
    figures = study.CORNER_COLUMNS[column][2]
    assert study.corner_figure(at.column("imshift_std", condition, figures)) == f"{limit}"
    past_table = case_table(values_with(tmp_path, {(row, where): past}))
    assert study.corner_figure(past_table.column("imshift_std", condition, figures)) == f"**{past}** (max {limit})"


@pytest.mark.parametrize("a0, a1", [(30.0, 60.0), (60.0, 30.0)])
def test_corner_table_shows_the_worst_state_in_both_orders(tmp_path, a0, a1):
    table = case_table(values_with(tmp_path, {("std_static_a0_hot", "ff temp=125"): a0,
                                              ("std_static_a1_hot", "ff temp=125"): a1}))
    column = table.column("imshift_std", table.conditions[4], study.CORNER_COLUMNS[1][2])
    assert study.corner_figure(column) == "60"
    assert study.worst(column).row == ("std_static_a1_hot" if a1 > a0 else "std_static_a0_hot")


@pytest.mark.parametrize("a0, a1, marked", [(150.0, 60.0, "**150** (max 100)"), (60.0, 150.0, "**150** (max 100)")])
def test_corner_table_marks_a_miss_in_either_state(tmp_path, a0, a1, marked):
    table = case_table(values_with(tmp_path, {("std_static_a0_hot", "ff temp=125"): a0,
                                              ("std_static_a1_hot", "ff temp=125"): a1}))
    column = table.column("imshift_std", table.conditions[4], study.CORNER_COLUMNS[1][2])
    assert study.corner_figure(column) == marked


# DVF4 has the lower PDP, so it is chosen unless a row passes it over
MISSES = {
    "hot": (("dvf4_static_a1_hot", "ff temp=125"), 100.001,
            "row dvf4_static_a1_hot is 100.001 nA at ff at 125 C (max 100 nA)"),
    "cold": (("dvf4_vddl_min_cold", "ss temp=-40"), 900.001,
             "row dvf4_vddl_min_cold is 900.001 mV at ss at -40 C (max 900 mV)"),
}


@pytest.mark.parametrize("order", [PAIR, PAIR[::-1]])
def test_lower_pdp_wins_where_every_row_is_met(order):
    assert pick(CORNERS_VALUES, order)[:2] == ("imshift_dvf4", {})


@pytest.mark.parametrize("order", [PAIR, PAIR[::-1]])
@pytest.mark.parametrize("case", sorted(MISSES))
def test_a_miss_at_one_condition_passes_over(tmp_path, case, order):
    key, value, words = MISSES[case]
    chosen, passed_over, tables = pick(values_with(tmp_path, {key: value}), order)
    assert chosen == "imshift_std"
    assert list(passed_over) == ["imshift_dvf4"]
    assert study.reasons(passed_over["imshift_dvf4"]) == [words]
    text = study.recommendation(chosen, passed_over, tables, case_corners())
    assert text.startswith("We would tape out imshift_std. It is the only topology that meets every binding row "
                           "of the specification at tt, ss, ff, ss at -40 C and ff at 125 C.")
    assert f"imshift_dvf4 is passed over because {words}." in text


@pytest.mark.parametrize("order", [PAIR, PAIR[::-1]])
def test_the_same_miss_on_the_other_converter(tmp_path, order):
    # now the standard converter misses at the hot condition alone, and DVF4 stays chosen
    chosen, passed_over, _ = pick(values_with(tmp_path, {("std_reverse_hot", "ff temp=125"): 10.001}), order)
    assert chosen == "imshift_dvf4" and list(passed_over) == ["imshift_std"]


@pytest.mark.parametrize("order", [PAIR, PAIR[::-1]])
def test_both_miss_at_different_conditions(tmp_path, order):
    path = values_with(tmp_path, {("std_reverse_hot", "ff temp=125"): 11.0,
                                  ("dvf4_vddl_min_cold", "ss temp=-40"): 910.0})
    chosen, passed_over, tables = pick(path, order)
    assert chosen is None and set(passed_over) == set(PAIR)
    assert study.recommendation(chosen, passed_over, tables, case_corners()).startswith(
        "No topology meets every binding row of the specification at tt, ss, ff, ss at -40 C and ff at 125 C")


def test_a_missing_figure_passes_over(tmp_path):
    chosen, passed_over, _ = pick(values_with(tmp_path, {("dvf4_reverse_hot", "ff temp=125"): None}), PAIR)
    assert chosen == "imshift_std"
    assert study.reasons(passed_over["imshift_dvf4"]) == ["row dvf4_reverse_hot has no figure at ff at 125 C"]


def test_a_row_missed_at_several_conditions_is_named_once(tmp_path):
    path = values_with(tmp_path, {("dvf4_static_a0", "tt"): 150.0, ("dvf4_static_a0", "ff"): 170.0})
    _, passed_over, _ = pick(path, PAIR)
    assert study.reasons(passed_over["imshift_dvf4"]) == [
        "row dvf4_static_a0 is 150 nA at tt and 170 nA at ff (max 100 nA)"]


@pytest.mark.parametrize("order", [PAIR + ("kit",), ("kit",) + PAIR])
def test_a_topology_without_rows_is_not_run_at_the_extremes(order):
    # the kit's cell meets every bound at the corners with the least PDP, and has no figure elsewhere
    kit = {name: {**GOOD, "pdp_aj": 1000.0} for name in ("tt", "ss", "ff")}
    chosen, passed_over, tables = pick(CORNERS_VALUES, order, {"kit": kit})
    assert chosen == "imshift_dvf4"
    assert study.reasons(passed_over["kit"]) == ["it is not run at ss at -40 C or ff at 125 C"]


def test_pdp_is_compared_where_every_topology_has_a_row():
    table = study.converters()
    rows_ = study.spec_rows(CORNERS_CONFIG)
    assert study.compared_corners(PAIR, table, rows_, case_corners()) == ["tt", "ss"]
    rows_ = {name: row for name, row in rows_.items() if name != "dvf4_pdp_ss"}
    assert study.compared_corners(PAIR, table, rows_, case_corners()) == ["tt"]
    rows_ = {name: row for name, row in rows_.items() if name != "std_pdp_tt"}
    with pytest.raises(study.StudyError, match="no corner has a PDP row of every one"):
        study.compared_corners(PAIR, table, rows_, case_corners())


def test_missing_pdp_at_an_uncompared_corner_passes_nothing_over():
    chosen, passed_over, tables = pick(CORNERS_VALUES, PAIR)
    assert tables["ff"]["imshift_std"].figures["pdp_aj"] is None
    text = study.recommendation(chosen, passed_over, tables, case_corners())
    assert "The PDP is compared at tt and ss alone, where signoff gives it for every topology." in text
    assert "at the worse of tt and ss: 16000 aJ (at tt), against 18025 aJ for imshift_std (at tt)." in text
    page = study.page(case_corners(), tables, {}, {}, chosen, passed_over, "study/plot.png")
    assert ("Signoff's rows give no PDP of imshift_std and imshift_dvf4 at ff, so it reads missing here, and the "
            "recommendation compares the PDP at tt and ss alone.") in page
    assert "no PDP of imshift_std and imshift_dvf4 at tt" not in page


@pytest.mark.parametrize("hot, slow, words", [(80.0, 70.0, "at most 80 nA, at ff at 125 C"),
                                              (70.0, 80.0, "at most 80 nA, at ss")])
def test_worst_static_over_the_conditions_in_both_orders(tmp_path, hot, slow, words):
    path = values_with(tmp_path, {("dvf4_static_a1_hot", "ff temp=125"): hot, ("dvf4_static_a0", "ss"): slow})
    chosen, passed_over, tables = pick(path, PAIR)
    assert chosen == "imshift_dvf4"
    assert f"Its static current in the worst input state is {words}." in study.recommendation(
        chosen, passed_over, tables, case_corners())


def test_corners_section_names_each_condition_and_the_kit():
    corners = case_corners()
    text = "\n".join(study.corners_text(case_table(), corners))
    assert "   * - ss at -40 C\n     - ss\n     - 1.08\n     - 3.00\n     - -40\n     - Lowest supply\n" in text
    assert ("   * - ff at 125 C\n     - ff\n     - 1.32\n     - 3.60\n     - 125\n"
            "     - Static current and reverse current\n") in text
    assert "No binding row is missed at any condition." in text
    assert (f"{study.KIT_CELL} has no rows in signoff's specification, so it is not in this table. The study runs "
            "it on imshift_std's decks at tt, ss and ff (runs K-tt, K-ss and K-ff) and never at ss at -40 C or "
            "ff at 125 C") in text


def test_page_carries_the_corners_section():
    corners = case_corners()
    _, _, tables = pick(CORNERS_VALUES, PAIR)
    chosen, passed_over = "imshift_dvf4", {}
    points = {"imshift_std": {1.2: {"delay_ps": 650.0, "energy_fj": 500.0}}}
    text = study.page(corners, tables, {"S-tt": "a run"}, points, chosen, passed_over, "study/plot.png")
    assert "Corners and temperature extremes\n--------------------------------" in text
    assert text.index("Corners and temperature extremes") < text.index("Recommendation")
