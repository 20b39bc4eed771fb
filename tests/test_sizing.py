import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from imshift import characterise, config, decks, sizes, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
CELL = "imshift_dvf4"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def corner(name):
    return next(found for found in characterise.corners() if found.name == name)


def good():
    return sizing.figures_of((CASES / "figures.out").read_text(), "case", corner("tt"))


def both(**changes):
    """Figures at tt and ss from the good case, with changes {corner: {figure: value}}."""
    figures = {"tt": good(), "ss": good()}
    for name, values in changes.items():
        figures[name].update(values)
    return figures


# the lowest input supply bar

@pytest.mark.parametrize("at", ["tt", "ss"])
def test_850_mv_is_kept(at):
    assert sizing.judge(both(**{at: {"vddl_min_mv": 850}}), sizing.spec_rows(CELL)) == []


@pytest.mark.parametrize("at", ["tt", "ss"])
def test_860_mv_is_rejected(at):
    reasons = sizing.judge(both(**{at: {"vddl_min_mv": 860}}), sizing.spec_rows(CELL))
    assert reasons == [f"lowest input supply 860 mV at {at}, above 850 mV"]


# spec rows

def test_binding_rows_of_one_cell():
    rows = sizing.spec_rows(CELL, CASES / "limits.toml")
    assert [row["name"] for row in rows] == ["dvf4_static_a0", "dvf4_energy_floor"]


def test_spec_row_on_the_other_deck_is_refused():
    with pytest.raises(sizing.SizingError, match=r"names 'dvf4.energy_fj', which is no figure of "
                                                 r"benches/dvf4_pdp.sp or benches/dvf4.sp"):
        sizing.spec_rows(CELL, CASES / "limits_wrong_deck.toml")


@pytest.mark.parametrize("at", ["tt", "ss"])
def test_spec_row_at_its_max_is_kept(at):
    assert sizing.judge(both(**{at: {"static_a0_na": 100.0}}), sizing.spec_rows(CELL)) == []


@pytest.mark.parametrize("at", ["tt", "ss"])
def test_spec_row_just_past_its_max_is_rejected(at):
    reasons = sizing.judge(both(**{at: {"static_a0_na": 100.001}}), sizing.spec_rows(CELL))
    assert reasons == [f"dvf4_static_a0 at {at}: static_a0_na 100.001, over its max 100"]


def test_spec_row_under_its_min_at_its_own_corner_only():
    rows = sizing.spec_rows(CELL, CASES / "limits.toml")
    assert sizing.judge(both(ss={"energy_fj": 10.0}, tt={"energy_fj": 5.0}), rows) == []
    assert sizing.judge(both(ss={"energy_fj": 9.99}), rows) == [
        "dvf4_energy_floor at ss: energy_fj 9.99, under its min 10"]


# the choice

def row(label, verdict, pdp):
    figures = {} if pdp is None else {"tt": {"pdp_aj": pdp}, "ss": {"pdp_aj": 2 * pdp}}
    return {"label": label, "verdict": verdict, "figures": figures}


@pytest.mark.parametrize("first, second", [(300.0, 200.0), (200.0, 300.0)])
def test_least_pdp_is_chosen_in_either_order(first, second):
    rows = [row("a", "kept", first), row("b", "kept", second)]
    assert sizing.choose(rows, ["tt", "ss"])["label"] == ("a" if first < second else "b")


def test_failed_and_rejected_points_are_never_chosen():
    rows = [row("failed", "failed", None), row("failed_fast", "failed", 10.0), row("rejected", "rejected", 20.0),
            row("kept", "kept", 900.0)]
    assert sizing.choose(rows, ["tt", "ss"])["label"] == "kept"


@pytest.mark.parametrize("first, second", [(30.0, 20.0), (20.0, 30.0)])
def test_without_a_kept_point_the_least_pdp_that_switched_is_chosen(first, second):
    # a rival that breaks a row at every point is still sized: the rejected points switched
    rows = [row("a", "rejected", first), row("failed_fast", "failed", 10.0), row("b", "rejected", second)]
    assert sizing.choose(rows, ["tt", "ss"])["label"] == ("a" if first < second else "b")


def test_only_failed_points_no_choice():
    assert sizing.choose([row("a", "failed", None), row("b", "failed", 10.0)], ["tt", "ss"]) is None


def test_decide_records_whether_the_choice_met_the_rows(tmp_path):
    table = sizes.load(CELL)
    name = next(iter(table.grids))
    point = {key: values[0] for key, values in table.grids[name].items()}
    rejected = {"label": "a", "point": point, "verdict": "rejected", "reason": "dvf4_static_a0 at tt",
                "figures": {"tt": {"pdp_aj": 10.0}}, "devices": sizes.apply(table, point)}
    corners = [characterise.corners()[0]]
    record, chosen = sizing.decide(table, {name: {"rows": [rejected]}}, corners, False, tmp_path)
    assert chosen["label"] == "a" and record["met"] is False
    record, chosen = sizing.decide(table, {name: {"rows": [dict(rejected, verdict="kept")]}}, corners, False,
                                   tmp_path)
    assert record["met"] is True


def test_no_choice_without_tt():
    assert sizing.choose([row("a", "kept", 10.0)], ["ss"]) is None


# failed runs, with a stand-in for ngspice

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "ngspice", folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def prints(case, status=0):
        monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(CASES / case))
        monkeypatch.setenv("FAKE_NGSPICE_STATUS", str(status))
    return prints


# the stand-in prints the same figures for both decks
BODIES = {kind: "" for kind in decks.KINDS}


def measured(tmp_path, monkeypatch, netlist=True):
    path = tmp_path / "extracted.spice"
    if netlist:
        path.write_text(f".subckt {CELL} A X VDD VDDH VSS\n.ends\n")
    monkeypatch.setattr(sizing, "prepare", lambda job, setting, template, pad_metal: path)
    setting = sizing.Setting(BODIES, sizing.spec_rows(CELL), {}, [corner("tt")], [])
    job = sizing.Job(CELL, sizes.load(CELL), {"M3.w": 0.4}, tmp_path / "point")
    return sizing.measure(job, setting, None, None)


def test_good_run_is_kept(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("figures.out")
    found = measured(tmp_path, monkeypatch)
    assert (found["verdict"], found["reason"]) == ("kept", "")
    assert found["figures"]["tt"] == good()


@pytest.mark.parametrize("case, status, reason", [
    ("figures.out", 1, "tt: .*ngspice exited with status 1"),
    ("figures_nan.out", 0, "tt: pdp_aj = 'nan' is not a finite number"),
    ("figures_abc.out", 0, "tt: pdp_aj = 'abc' is not a number"),
    ("figures_no_pdp.out", 0, "tt: no pdp_aj printed"),
    ("figures_no_vddl.out", 0, "tt: no vddl_min_mv printed, so X did not switch at VDD 1.2 V"),
    ("figures_no_rise.out", 0, "tt: no rise_ps printed, so X did not follow the vector in time"),
])
def test_failed_run_is_a_failure_row(tmp_path, monkeypatch, fake_ngspice, case, status, reason):
    fake_ngspice(case, status)
    found = measured(tmp_path, monkeypatch)
    assert found["verdict"] == "failed"
    assert found["figures"] == {}
    assert re.match(reason, found["reason"]), found["reason"]


def test_missing_netlist_is_a_failure_row(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("figures.out")
    found = measured(tmp_path, monkeypatch, netlist=False)
    assert found["verdict"] == "failed"
    assert found["reason"].startswith("tt: no extracted netlist")


def test_refused_size_is_a_failure_row(tmp_path):
    # M2 has 2 um fingers, so 13 um is refused before anything is drawn
    setting = sizing.Setting(BODIES, [], {}, [corner("tt")], [])
    job = sizing.Job(CELL, sizes.load(CELL), {"M2.w": 13.0}, tmp_path / "point")
    found = sizing.measure(job, setting, None, None)
    assert found["verdict"] == "failed"
    assert found["reason"].startswith("sizing refused: imshift_dvf4 M2.w = 13.0 um")


def test_loop_keeps_failure_rows_and_runs_the_chosen_point_cold(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("figures.out")

    def prepare(job, setting, template, pad_metal):
        if job.point["M4.l"] == 1.2:
            raise sizing.PointError("DRC: a case failure")
        path = job.folder / "extracted.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* case\n")
        return path

    monkeypatch.setattr(sizing, "prepare", prepare)
    axes = ["M3.w=0.6", "M3.l=0.45", "M4.l=0.6,1.2", "M2.w=12.0", "stage.nf=4"]
    results = sizing.size(["dvf4"], axes, characterise.corners(), 2, tmp_path / "out", log=lambda *a, **k: None)
    grid = results[CELL]["grids"]["coarse"]
    rows = grid["rows"]
    assert [(found["point"]["M4.l"], found["verdict"]) for found in rows] == [(0.6, "kept"), (1.2, "failed")]
    assert rows[1]["reason"] == "DRC: a case failure"
    choice = results[CELL]["choice"]
    assert choice["chosen"] == rows[0]["label"]
    assert choice["cold"]["corner"] == {"name": "ss_m40", "process": "ss", "vdd": 1.08, "vddh": 3.0, "temp": -40}
    assert choice["cold"]["figures"] == good()
    assert json.loads((tmp_path / "out" / "dvf4" / "coarse.json").read_text()) == grid
    assert json.loads((tmp_path / "out" / "dvf4" / "choice.json").read_text()) == choice


# the edge rule (finding R23)

BOUNDS = sizing.bounds_of(CELL)


def on_axis(key, values, pdp, **others):
    """Rows along one axis with the other sizes held; pdp maps a value to its PDP at tt."""
    return [{"label": f"{key}{value}", "point": {**others, key: value}, "verdict": "kept",
             "figures": {"tt": {"pdp_aj": pdp[value]}}} for value in values]


def chosen_edges(rows):
    return sizing.edges(rows, sizing.choose(rows, ["tt"]), BOUNDS)


# M4.l at tt with M3.w 0.6, M3.l 0.6 and M2.w 12 um, from doc/sizing.rst on main 4b3ca28
KEEPER = {0.45: 34741.0, 0.9: 34589.0, 1.5: 37094.0}


@pytest.mark.parametrize("order", [(0.45, 0.9, 1.5), (1.5, 0.9, 0.45), (0.9, 1.5, 0.45)])
def test_three_values_around_an_inside_minimum_pass(order):
    assert chosen_edges(on_axis("M4.l", order, KEEPER)) == []


@pytest.mark.parametrize("order", [(0.9, 1.5), (1.5, 0.9)])
def test_choice_on_the_greatest_value_is_refused(order):
    rows = on_axis("M4.l", order, {0.9: 30000.0, 1.5: 20000.0})
    assert chosen_edges(rows) == [{"axis": "M4.l", "value": 1.5, "side": "above"}]
    assert sizing.edge_text(chosen_edges(rows)[0]) == (
        "M4.l 1.5 is the greatest value run beside the choice's other sizes, so extend M4.l above 1.5")


@pytest.mark.parametrize("order", [(0.45, 0.9), (0.9, 0.45)])
def test_choice_at_0p45_of_an_hv_pmos_is_no_bound(order):
    rows = on_axis("M3.l", order, {0.45: 20000.0, 0.9: 30000.0})
    assert chosen_edges(rows) == [{"axis": "M3.l", "value": 0.45, "side": "below"}]


@pytest.mark.parametrize("key, least", [("M3.l", 0.40), ("M4.l", 0.40), ("M1.l", 0.45), ("M2.l", 0.45)])
def test_choice_on_the_kits_least_length_passes(key, least):
    rows = on_axis(key, (least, 0.9), {least: 20000.0, 0.9: 30000.0})
    assert chosen_edges(rows) == []


@pytest.mark.parametrize("width, edges", [(0.30, []), (0.305, [{"axis": "M4.w", "value": 0.305, "side": "below"}])])
def test_least_width_is_one_contact_inside_the_activ(width, edges):
    # the kit's Act.a allows 0.15 um, but no contacted device is narrower than Cnt.a + 2 Cnt.c
    rows = on_axis("M4.w", (width, 0.6), {width: 20000.0, 0.6: 30000.0})
    assert chosen_edges(rows) == edges


@pytest.mark.parametrize("key, past", [("M3.l", 0.405), ("M2.l", 0.455)])
def test_choice_one_step_past_the_least_length_is_refused(key, past):
    rows = on_axis(key, (past, 0.9), {past: 20000.0, 0.9: 30000.0})
    assert chosen_edges(rows) == [{"axis": key, "value": past, "side": "below"}]


def test_neighbours_count_only_with_the_other_sizes_held():
    rows = on_axis("M4.l", (0.9,), {0.9: 20000.0}, **{"M2.w": 12.0})
    rows += on_axis("M4.l", (0.45, 1.5), {0.45: 30000.0, 1.5: 30000.0}, **{"M2.w": 16.0})
    rows += on_axis("M2.w", (16.0,), {16.0: 30000.0}, **{"M4.l": 0.9})
    assert chosen_edges(rows) == [{"axis": "M2.w", "value": 12.0, "side": "below"},
                                  {"axis": "M4.l", "value": 0.9, "side": "below"},
                                  {"axis": "M4.l", "value": 0.9, "side": "above"}]


def test_rejected_neighbour_bounds_the_search():
    rows = on_axis("M4.l", (0.45, 0.9, 1.5), KEEPER)
    rows[0]["verdict"] = "rejected"
    assert chosen_edges(rows) == []


def test_failed_neighbour_bounds_nothing():
    rows = on_axis("M4.l", (0.45, 0.9, 1.5), KEEPER)
    rows[2].update(verdict="failed", figures={})
    assert chosen_edges(rows) == [{"axis": "M4.l", "value": 0.9, "side": "above"}]


def test_one_value_axis_has_no_inside():
    rows = on_axis("stage.nf", (8,), {8: 20000.0})
    assert chosen_edges(rows) == [{"axis": "stage.nf", "value": 8, "side": "below"},
                                  {"axis": "stage.nf", "value": 8, "side": "above"}]


def test_row_without_an_axis_of_the_choice_fails():
    rows = on_axis("M4.l", (0.45, 0.9, 1.5), KEEPER)
    del rows[0]["point"]["M4.l"]
    with pytest.raises(sizing.SizingError, match="lacks M4.l"):
        chosen_edges(rows)


def test_device_of_an_unknown_kind_fails(monkeypatch):
    circuit = (("case", (("M9", "X A VSS VSS", "sg13_nokit_nmos"),)),)
    monkeypatch.setattr(sizing.build.CELLS[CELL], "CIRCUIT", circuit)
    with pytest.raises(sizing.SizingError, match="M9 is a sg13_nokit_nmos"):
        sizing.bounds_of(CELL)


# the full run writes the table, or refuses to

@pytest.fixture
def case_table(tmp_path, monkeypatch):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(CASES / "tables" / "dvf4.toml", folder / "dvf4.toml")
    monkeypatch.setattr(sizes, "FOLDER", folder)

    def prepare(job, setting, template, pad_metal):
        path = job.folder / "extracted.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* case\n")
        return path

    def run(pdp):
        def run_corner(setting, corner, netlist, folder, title):
            return dict(good(), pdp_aj=pdp[float(re.search(r"M4l([\d.]+)", title).group(1))])
        monkeypatch.setattr(sizing, "prepare", prepare)
        monkeypatch.setattr(sizing, "run_corner", run_corner)
        return sizing.size(["dvf4"], [], characterise.corners(), 2, tmp_path / "out", log=lambda *a, **k: None,
                           full=True)[CELL]["choice"]
    return folder / "dvf4.toml", run


def test_full_run_writes_a_choice_inside_its_grid(case_table):
    path, run = case_table
    choice = run(KEEPER)
    assert choice["edges"] == [] and choice["written"]
    assert sizes.load(CELL, path).devices["M4"] == {"w": 0.3, "l": 0.9, "nf": 1}


def test_full_run_refuses_a_choice_on_the_end(case_table):
    path, run = case_table
    before = path.read_text()
    choice = run({0.45: 30000.0, 0.9: 25000.0, 1.5: 20000.0})
    assert not choice["written"]
    assert choice["refused"].endswith("so extend M4.l above 1.5")
    assert path.read_text() == before


def test_partial_run_never_writes_the_table(case_table, monkeypatch):
    path, run = case_table
    before = path.read_text()
    monkeypatch.setattr(sizing, "decide", lambda table, results, corners, full, out, real=sizing.decide:
                        real(table, results, corners, False, out))
    choice = run(KEEPER)
    assert choice["edges"] == [] and not choice["written"]
    assert "the run was partial" in choice["refused"]
    assert path.read_text() == before


# saved results of a grid

def saved_grid(table, **change):
    grid = table.grids["coarse"]
    rows = [{"label": sizes.label(point), "point": point, "devices": sizes.apply(table, point)}
            for point in sizing.points_of(grid)]
    result = {"grid": {key: list(values) for key, values in grid.items()}, "corners": [{"name": "tt"},
                                                                                        {"name": "ss"}],
              "rows": rows}
    result.update(change)
    return grid, result


def test_saved_grid_of_the_same_table_holds():
    table = sizes.load(CELL, CASES / "tables" / "dvf4.toml")
    grid, result = saved_grid(table)
    assert sizing.current(table, grid, result, ["tt", "ss"])


def test_saved_grid_of_other_devices_is_stale():
    table = sizes.load(CELL, CASES / "tables" / "dvf4.toml")
    grid, result = saved_grid(table)
    result["rows"][1]["devices"]["M1"]["w"] = 4.0
    assert not sizing.current(table, grid, result, ["tt", "ss"])


def test_saved_grid_without_device_sizes_is_stale():
    table = sizes.load(CELL, CASES / "tables" / "dvf4.toml")
    grid, result = saved_grid(table)
    del result["rows"][0]["devices"]
    assert not sizing.current(table, grid, result, ["tt", "ss"])


@pytest.mark.parametrize("change", [{"grid": {"M4.l": [0.45, 0.9]}}, {"corners": [{"name": "tt"}]}])
def test_saved_grid_of_other_axes_or_corners_is_stale(change):
    table = sizes.load(CELL, CASES / "tables" / "dvf4.toml")
    grid, result = saved_grid(table, **change)
    assert not sizing.current(table, grid, result, ["tt", "ss"])


# the grid options

def case_table_of(name):
    return sizes.load(CELL, ROOT / "tests" / "cases" / "sizes" / f"{name}.toml")


@pytest.mark.parametrize("text, message", [
    ("M2.w=9.0", r"--axis M2.w: 9 is not on a grid of M2.w in stage.toml \(8.0, 12.0, 10.0, 14.0\)"),
    ("M2.w=8.003", r"--axis M2.w = 8.003 um is off the 0.005 um grid"),
    ("M2.w=abc", r"--axis M2.w = 'abc' is not a number"),
    ("M2.w=8.0,,12.0", r"--axis M2.w = '' is not a number"),
    ("M2.w=8.0,8.0", r"--axis M2.w repeats 8"),
    ("stage.nf=16", r"--axis stage.nf: 16 is not on a grid of stage.nf in stage.toml \(4, 8, 12\)"),
    ("stage.nf=8.5", r"--axis stage.nf: nf = '8.5' is not a whole number of fingers"),
    ("M9.w=0.4", r"--axis M9.w: no grid axis of that name \(imshift_dvf4 has M2.w, stage.nf\)"),
    ("M2.w", r"--axis 'M2.w' is not KEY=V1,V2"),
])
def test_bad_axis_is_refused(text, message):
    with pytest.raises(sizes.SizeError, match=f"^{message}$"):
        sizing.axes([case_table_of("stage")], [text])


def test_axis_replaces_one_axis_in_every_grid_in_the_order_given():
    table = case_table_of("stage")
    replaced = sizing.axes([table], ["stage.nf=12,4"])[CELL]
    grids = sizing.grids_of(table, replaced)
    assert [grid["stage.nf"] for grid in grids.values()] == [(12, 4), (12, 4)]
    assert grids["fine"]["M2.w"] == table.grids["fine"]["M2.w"]
    assert len(sizing.points_of(grids["coarse"])) == 2 * 2


def test_one_grid_of_the_table():
    table = case_table_of("stage")
    assert list(sizing.grids_of(table, {}, ["fine"])) == ["fine"]
    with pytest.raises(sizes.SizeError, match="--grid finer: stage.toml has the grids coarse, fine"):
        sizing.grids_of(table, {}, ["finer"])


def test_axis_of_the_other_converter_reaches_it_alone():
    tables = [sizes.load(CELL), sizes.load("imshift_std")]
    assert sizing.axes(tables, ["MN1.w=4.0"]) == {CELL: {}, "imshift_std": {"MN1.w": (4.0,)}}


def test_command_refuses_an_unknown_axis(tmp_path):
    process = subprocess.run([sys.executable, "-m", "imshift.cli", "size", "dvf4", "--axis", "M9.w=0.4", "--out",
                              str(tmp_path / "out"), "--page", str(tmp_path / "sizing.rst")],
                             cwd=ROOT, capture_output=True, text=True, env=environment())
    assert process.returncode != 0
    assert "--axis M9.w: no grid axis of that name" in process.stderr
    assert not (tmp_path / "out").exists()


def test_unknown_converter_is_refused():
    with pytest.raises(sizing.SizingError, match="no converter 'iso'; the converters are dvf4, std, pass, halflatch"):
        sizing.converters(["iso"])


def test_configuration_reads_back():
    entry = sizing.cell_entry(CELL)
    data = tomllib.loads(sizing.configuration(CELL, entry, config.includes()))
    assert data["cell"] == [entry]
    assert [Path(path).name for path in data["include"]] == ["imshift.limits.toml"]
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in data["include"])
    assert data["library"]["cells"] == [CELL]


# the page

def results_of(corners, rows, chosen=None, cold=None, edges=(), written=False, refused="", cell=CELL):
    grid = {"cell": cell, "table": "dvf4.toml", "name": "coarse", "grid": {"M3.w": [0.4, 0.6]}, "seed": 1,
            "corners": [{"name": name, "process": name, "vdd": 1.2, "vddh": 3.3, "temp": 25} for name in corners],
            "bar_mv": 850, "spec_rows": ["dvf4_static_a0"], "command": "imshift size dvf4", "jobs": 2,
            "points": len(rows), "rows": rows, "wall_s": 75.0}
    choice = {"cell": cell, "grids": ["coarse"], "stale": [], "missing": [], "chosen": chosen, "point": None,
              "edges": list(edges), "written": written, "refused": refused, "cold": cold}
    return {"grids": {"coarse": grid}, "choice": choice}


def page_row(value, verdict, reason, corners):
    return {"label": f"M3w{value}", "point": {"M3.w": value}, "folder": f"build/size/dvf4/M3w{value}",
            "figures": {name: good() for name in corners} if verdict != "failed" else {}, "verdict": verdict,
            "reason": reason}


def test_page_names_the_choice_and_the_cold_run(tmp_path):
    rows = [page_row(0.4, "kept", "", ["tt", "ss"]), page_row(0.6, "failed", "DRC: M1.d *area*", ["tt", "ss"])]
    cold = {"corner": {"name": "ss_m40"}, "figures": dict(good(), vddl_min_mv=900.0), "reason": ""}
    text = sizing.page({CELL: results_of(["tt", "ss"], rows, "M3w0.4", cold, written=True)}, tmp_path)
    assert text.splitlines()[0] == ".. Generated by `imshift size` (src/imshift/sizing.py); do not edit."
    assert "The chosen point is M3.w 0.4 um" in text
    assert "The loop wrote these sizes into the sizing table." in text
    assert "its lowest input supply is 900 mV, above the 850 mV bar" in text
    assert "DRC: M1.d \\*area\\*" in text
    assert "imshift_std has not been run yet" in text
    assert "2 points of this grid in 1 min 15 s (the run's whole time), of which 1 were kept, 0 rejected and " \
           "1 failed" in text
    valid_rst(text)


def test_page_names_the_axis_to_extend(tmp_path):
    rows = [page_row(0.4, "kept", "", ["tt"]), page_row(0.6, "kept", "", ["tt"])]
    edges = [{"axis": "M3.w", "value": 0.4, "side": "below"}]
    refused = "the choice lies on an end of the grid: " + sizing.edge_text(edges[0])
    text = sizing.page({CELL: results_of(["tt"], rows, "M3w0.4", edges=edges, refused=refused)}, tmp_path)
    assert "The choice lies on an end of the grid, so the least PDP may lie past it: M3.w 0.4 is the least " \
           "value run beside the choice's other sizes, so extend M3.w below 0.4." in text
    assert "For that reason the loop did not write them into the sizing table." in text
    valid_rst(text)


def test_page_without_tt_chooses_nothing(tmp_path):
    text = sizing.page({CELL: results_of(["ss"], [page_row(0.4, "kept", "", ["ss"])])}, tmp_path)
    assert "No point is chosen, because tt was not among the corners run" in text


def test_page_without_a_kept_point(tmp_path):
    rows = [page_row(0.4, "failed", "DRC: M1.d", ["tt"])]
    text = sizing.page({CELL: results_of(["tt"], rows)}, tmp_path)
    assert "No point was kept, so none is chosen." in text


def test_page_says_that_no_point_met_the_rows(tmp_path):
    rows = [page_row(0.4, "rejected", "dvf4_static_a0 at tt: static_a0_na 5000, over its max 100", ["tt"])]
    results = results_of(["tt"], rows, "M3w0.4")
    results["choice"]["met"] = False
    text = sizing.page({CELL: results}, tmp_path)
    assert "of the points that switched at every corner of grid coarse" in text
    assert "No point of these grids met every binding row and the 850 mV bar. The chosen point was rejected " \
           "because: dvf4_static_a0 at tt: static_a0_na 5000, over its max 100." in text
    valid_rst(text)


def test_page_of_named_converters_leaves_out_the_others(tmp_path):
    text = sizing.page({CELL: results_of(["tt"], [page_row(0.4, "kept", "", ["tt"])], "M3w0.4")}, tmp_path,
                       cells=[CELL])
    assert "imshift_dvf4\n------------" in text and "imshift_std" not in text and "imshift_pass" not in text


def test_page_keeps_the_other_converters_saved_results(tmp_path):
    saved = results_of(["tt"], [page_row(2.0, "kept", "", ["tt"])], "M3w2.0", cell="imshift_std")
    (tmp_path / "std").mkdir()
    (tmp_path / "std" / "coarse.json").write_text(json.dumps(saved["grids"]["coarse"]))
    (tmp_path / "std" / "choice.json").write_text(json.dumps(saved["choice"]))
    text = sizing.page({CELL: results_of(["tt"], [page_row(0.4, "kept", "", ["tt"])])}, tmp_path)
    std = text[text.index("imshift_std\n-----------"):]
    assert "imshift_std has not been run" not in std and re.search(r"^2\.0 ", std, re.MULTILINE)
    assert "The chosen point is M3.w 2.0 um" in std


def valid_rst(text):
    from docutils import core, nodes
    tree = core.publish_doctree(text, settings_overrides={"report_level": 1, "warning_stream": False})
    assert [node.astext() for node in tree.findall(nodes.system_message)] == []


# the real 2 x 2 DVF4 grid

def environment():
    return {**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT / "src"),
                                                                      os.environ.get("PYTHONPATH")]))}


def load_script(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the axes of the 2 x 2 grid: two values of M3.w and M4.l, one of the others
GRID_AXES = ["M3.w=0.6,1.0", "M3.l=0.45", "M4.l=0.6,1.2", "M2.w=12.0", "stage.nf=4"]


@pytest.fixture(scope="module")
def grid_run(tmp_path_factory):
    # Only tt is run, to keep this test inside the CI budget.
    folder = tmp_path_factory.mktemp("size")
    command = [sys.executable, "-m", "imshift.cli", "size", "dvf4", *(f"--axis={axis}" for axis in GRID_AXES),
               "--corner", "tt", "--jobs", "2", "--out", str(folder / "out"), "--page", str(folder / "sizing.rst")]
    table = sizes.load(CELL).path.read_text()
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment())
    assert process.returncode == 0, process.stdout[-3000:] + process.stderr[-3000:]
    assert sizes.load(CELL).path.read_text() == table
    results = json.loads((folder / "out" / "dvf4" / "coarse.json").read_text())
    choice = json.loads((folder / "out" / "dvf4" / "choice.json").read_text())
    return results, choice, (folder / "sizing.rst").read_text()


def test_grid_has_four_rows_with_verdicts(grid_run):
    results, _, _ = grid_run
    assert len(results["rows"]) == 4
    for found in results["rows"]:
        assert found["verdict"] in ("kept", "rejected", "failed")
        assert (found["reason"] == "") == (found["verdict"] == "kept"), found


def test_kept_rows_have_every_tt_figure(grid_run):
    results, _, _ = grid_run
    for found in results["rows"]:
        if found["verdict"] == "kept":
            assert set(found["figures"]) == {"tt"}
            assert set(found["figures"]["tt"]) == set(sizing.FIGURES)


def test_grid_raises_the_end_of_axis_flag(grid_run):
    # a 2 x 2 grid has no inside, so every axis of its choice is on an end
    _, choice, text = grid_run
    assert choice["chosen"], "no point of the 2 x 2 grid was kept"
    flagged = {(edge["axis"], edge["side"]) for edge in choice["edges"]}
    assert flagged == {(axis.split("=")[0], side) for axis in GRID_AXES for side in ("below", "above")} - {
        (key, "above" if choice["point"][key] == min(values) else "below")
        for key, values in (("M3.w", (0.6, 1.0)), ("M4.l", (0.6, 1.2)))}
    assert not choice["written"] and "the run was partial" in choice["refused"]
    assert "The choice lies on an end of the grid" in text


def test_pdp_against_a_hand_calculation(grid_run):
    results, _, _ = grid_run
    measured = [found for found in results["rows"] if "tt" in found["figures"]]
    assert measured, "no point of the grid ran at tt"
    figures = sorted(measured, key=lambda found: found["verdict"] != "kept")[0]["figures"]["tt"]
    deck = load_script("converter_deck", ROOT / "benches" / "converter_deck.py")
    transitions = deck.transitions(deck.bits())
    # fJ over ns is uW, and uW times ps is aJ; the period is 4 ns at tt
    expected = (figures["energy_fj"] * transitions / (101 * 4.0)
                * (figures["rise_ps"] + figures["fall_ps"]) / 2)
    assert figures["pdp_aj"] == pytest.approx(expected, rel=0.01)


def test_grid_page(grid_run):
    _, choice, text = grid_run
    assert text.startswith(".. Generated by `imshift size`")
    assert "--corner tt --jobs 2" in text and "with 2 jobs, at tt" in text and "It covered 4 points" in text
    assert "not run at ss and -40 C, because ss was not among the corners run" in text
    lines = text.splitlines()
    header = next(index for index, line in enumerate(lines) if line.split()[-2:] == ["verdict", "reason"])
    closing = next(index for index in range(header + 2, len(lines)) if lines[index].startswith("===="))
    assert closing - header - 2 == 4


# the transient settings that a grid's decks ran with

def test_transient_of_a_deck():
    body = ".option trtol=1 chgtol=1e-16\n.control\nop\n  tran 1p 47n 0 200p\n  tran 1p 47n 0 200p\n.endc\n"
    assert sizing.transient_of(body) == ".option trtol=1 chgtol=1e-16; tran 1p 47n 0 200p"


def test_deck_without_a_transient_is_refused():
    with pytest.raises(sizing.SizingError, match="no tran line"):
        sizing.transient_of(".option trtol=1\n.control\nop\n.endc\n")


def test_transient_text_of_the_grids():
    recorded = {"pdp": "tran 1p $&t_stop 0 200p", "supply": "tran 1p 47n 0 200p"}
    assert "before the loop recorded" in sizing.transient_text([{}, {}])
    assert sizing.transient_text([{"transient": recorded}]).startswith("The decks ran with ``tran 1p $&t_stop 0 200p``")
    mixed = sizing.transient_text([{"transient": recorded}, {"transient": {**recorded, "pdp": "tran 10p $&t_stop 0 10p"}}])
    assert mixed.startswith("The grids ran with different transient settings")
