import ast
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from imshift import config, decks, study, values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "values"
VARIANTS = CASES / "variants"
RUN = Path("run")
EXTRACTED = Path("extracted")


def project(tmp_path):
    """A copy of the case project, with its signoff run and its build/extracted."""
    root = tmp_path / "project"
    shutil.copytree(CASES, root, ignore=shutil.ignore_patterns("variants"))
    return root


def run_of(root):
    return values.Run(root, run=RUN, extracted=EXTRACTED)


def with_values(tmp_path, variant):
    root = project(tmp_path)
    shutil.copy(VARIANTS / variant, root / RUN / "spec" / "values.csv")
    return run_of(root)


# figures through their rows

def test_figure_by_its_row():
    run = run_of(CASES)
    assert run.figure("std.static_a0_na") == 0.0624259
    assert run.figure("std.static_a0_na", "ss") == 0.535787


def test_row_of_the_included_file_and_of_the_configuration():
    run = run_of(CASES)
    assert run.figure("std_pdp.rise_ps") == 327.59
    assert run.figure("std.reverse_signed_na") == -0.124937


def test_figure_of_two_rows_each_at_its_own_corner():
    run = run_of(CASES)
    assert run.figure("std_pdp.pdp_aj", "tt") == 18207.0
    assert run.figure("std_pdp.pdp_aj", "ss") == 15669.2


def test_figure_with_no_row_fails():
    with pytest.raises(values.ValuesError, match=r"std\.static_a1_na has no \[\[spec\]\] row.*make signoff"):
        run_of(CASES).figure("std.static_a1_na")


def test_row_without_the_figure_at_the_corner_fails():
    # std_rise has its tt value only
    with pytest.raises(values.ValuesError, match="no value at ss for row std_rise.*make signoff"):
        run_of(CASES).figure("std_pdp.rise_ps", "ss")


def test_missing_values_file_fails(tmp_path):
    root = project(tmp_path)
    (root / RUN / "spec" / "values.csv").unlink()
    with pytest.raises(values.ValuesError, match="does not exist: run make signoff"):
        run_of(root).figure("std.static_a0_na")


@pytest.mark.parametrize("variant, message", [
    ("values_garbled.csv", "'0.535787nA' is not a number"),
    ("values_short_line.csv", "line 3 has 2 fields, not 5"),
    ("values_no_header.csv", "header lacks row, where and value"),
    ("values_twice.csv", "std_static_a0 at tt is given twice"),
])
def test_garbled_values_file_fails(tmp_path, variant, message):
    with pytest.raises(values.ValuesError, match=f"{re.escape(message)}.*make signoff"):
        with_values(tmp_path, variant).figure("std.static_a0_na")


def test_rows_that_disagree_fail(tmp_path):
    with pytest.raises(values.ValuesError, match="disagree.*make signoff"):
        with_values(tmp_path, "values_disagree.csv").figure("std_pdp.pdp_aj")


def test_figure_of_the_schematic_fails(tmp_path):
    with pytest.raises(values.ValuesError, match="schematic netlist, not the extracted one: run make signoff"):
        with_values(tmp_path, "values_schematic.csv").figure("std.static_a0_na")


def test_unreadable_configuration_fails(tmp_path):
    root = project(tmp_path)
    (root / "signoff" / "imshift.limits.toml").unlink()
    with pytest.raises(values.ValuesError, match="imshift.limits.toml does not exist.*make signoff"):
        run_of(root).figure("std.static_a0_na")


# the netlist of the run against build/extracted

def test_netlist_extracted_again_unchanged_passes(tmp_path):
    # extraction rewrites an unchanged netlist with a new time, so only the content may count
    root = project(tmp_path)
    built = root / EXTRACTED / "imshift_std.spice"
    later = time.time() + 3600
    os.utime(built, (later, later))
    run = run_of(root)
    assert run.netlist("imshift_std") == root / RUN / "netlists" / "imshift_std.spice"
    assert run.figure("std.static_a0_na") == 0.0624259


def test_netlist_with_a_device_changed_fails(tmp_path):
    root = project(tmp_path)
    shutil.copy(VARIANTS / "imshift_std_device_changed.spice", root / EXTRACTED / "imshift_std.spice")
    run = run_of(root)
    with pytest.raises(values.ValuesError, match="differs from .* the last signoff run: run make signoff"):
        run.netlist("imshift_std")
    # a figure of the cell is refused too, since it was measured on the other netlist
    with pytest.raises(values.ValuesError, match="differs"):
        run.figure("std.static_a0_na")


@pytest.mark.parametrize("folder", [EXTRACTED, RUN / "netlists"])
def test_missing_netlist_fails(tmp_path, folder):
    root = project(tmp_path)
    (root / folder / "imshift_std.spice").unlink()
    with pytest.raises(values.ValuesError, match="imshift_std.spice does not exist: run make signoff"):
        run_of(root).netlist("imshift_std")


def test_kit_cell_netlist_is_signoffs_own():
    # signoff extracts the benches' kit cells itself, so build/extracted holds none of them
    run = run_of(CASES)
    assert run.netlist("sg13g2_inv_4") == CASES / RUN / "netlists" / "sg13g2_inv_4.spice"
    assert not (CASES / EXTRACTED / "sg13g2_inv_4.spice").exists()


def test_missing_kit_cell_netlist_fails(tmp_path):
    root = project(tmp_path)
    (root / RUN / "netlists" / "sg13g2_inv_4.spice").unlink()
    with pytest.raises(values.ValuesError, match="sg13g2_inv_4.spice does not exist: run make signoff"):
        run_of(root).netlist("sg13g2_inv_4")


# a reader error is never an expected failure

LISTED_MISS = """import pytest

from imshift import values


@pytest.mark.xfail(strict=True, {raises}reason="a listed miss")
def test_listed_miss(tmp_path):
    assert values.Run({root!r}, run=tmp_path / "no_run").figure("std.static_a0_na") == 0
"""


@pytest.mark.parametrize("raises, outcome", [("raises=AssertionError, ", "1 failed"), ("", "1 xfailed")],
                         ids=["assertion_only", "any_exception"])
def test_missing_values_file_under_a_listed_miss(tmp_path, raises, outcome):
    # without raises, pytest takes any exception, one in a fixture's setup too, as the expected failure
    (tmp_path / "test_listed_miss.py").write_text(LISTED_MISS.format(raises=raises, root=str(CASES)))
    path = os.pathsep.join([str(ROOT / "src"), *filter(None, [os.environ.get("PYTHONPATH")])])
    process = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "test_listed_miss.py"],
                             cwd=tmp_path, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": path})
    assert re.search(rf"^{outcome} in ", process.stdout, re.MULTILINE), process.stdout + process.stderr
    if raises:
        assert "ValuesError: " in process.stdout


def test_every_listed_miss_takes_only_an_assertion():
    found = []
    for path in sorted((ROOT / "tests").rglob("*.py")):
        tree = ast.parse(path.read_text())
        calls = {id(node.func): node for node in ast.walk(tree) if isinstance(node, ast.Call)}
        for node in ast.walk(tree):
            if not (isinstance(node, ast.Attribute) and node.attr == "xfail"
                    and isinstance(node.value, ast.Attribute) and node.value.attr == "mark"):
                continue
            keywords = calls[id(node)].keywords if id(node) in calls else []
            raises = next((keyword.value for keyword in keywords if keyword.arg == "raises"), None)
            if not (isinstance(raises, ast.Name) and raises.id == "AssertionError"):
                found.append(f"{path.relative_to(ROOT)}:{node.lineno}")
    assert found == []


# the project's rows

def test_every_figure_the_study_reads_has_a_row():
    rows = values.config_rows(root=ROOT)
    table = {converter.cell: converter for converter in decks.load(ROOT / decks.TABLE).values()}
    reads = [(cell, study.FIGURES) for cell in study.TOPOLOGIES]
    reads += [(cell, study.ENABLE_FIGURES) for cell in (study.ENABLE_BASE, study.ENABLE)]
    reads += [(study.DOWN, study.DOWN_FIGURES)]
    missing = []
    for cell, names in reads:
        converter = table[cell]
        for name in names:
            kind = study.kind_of(name, converter)
            figure = f"{converter.bench(kind)}.{name}" if kind else None
            if figure and not values.rows_of(figure, rows):
                missing.append(figure)
    assert missing == []


# read by the bench tests alone
@pytest.mark.parametrize("figure", [
    "dvf4_pdp.direct_rise_ps", "dvf4_pdp.direct_fall_ps", "dvf4_pdp.cell_energy_fj", "down_pdp.direct_rise_ps",
    "down_pdp.direct_fall_ps", "dvf4.reverse_signed_na", "std.reverse_signed_na", "pass.reverse_signed_na",
    "halflatch.reverse_signed_na", "down.reverse_signed_na", "lclatch.dq_rise_ps", "lclatch.dq_fall_ps"])
def test_figure_of_a_second_simulation_has_a_stretch_row(figure):
    rows = values.config_rows(root=ROOT)
    names = values.rows_of(figure, rows)
    assert names and all(rows[name].get("stretch") for name in names)


def test_configuration_rows_follow_the_include():
    rows = values.config_rows(root=ROOT)
    limits = config.rows(ROOT / "signoff" / "imshift.limits.toml")
    assert set(limits) < set(rows)
    assert "dvf4_direct_rise" in rows and "dvf4_static_a0" in rows
