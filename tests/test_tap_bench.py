import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "tap.sp"
LIMIT_NA = 100


def leakage(tmp_path, body, vdd=1.2, vddh=3.3):
    """Runs benches/tap.sp on an imshift_tap of the given body, as signoff would feed it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, rest = DECK.read_text().split("\n", 1)
    deck = "\n".join([title, f".param vdd = {vdd} vddh = {vddh}",
                      ".subckt imshift_tap VDD VDDH VSS", *body, ".ends", rest])
    (tmp_path / "tap.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "tap.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = re.findall(r"^leakage_na = (\S+)$", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and len(values) == 1, run.stdout + run.stderr
    return float(values[0])


def test_clean_tap(tmp_path):
    assert leakage(tmp_path, ["C1 VDD VSS 1f"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("ohms, limit_met", [(33.3e6, True), (32.9e6, False)])
def test_resistance_to_ground_against_the_row(tmp_path, ohms, limit_met):
    # 3.3 V over 33 Mohm is 100 nA, the row's limit
    value = leakage(tmp_path, [f"R1 VDDH VSS {ohms}"])
    assert value == pytest.approx(3.3 / ohms * 1e9, rel=1e-3)
    assert (value <= LIMIT_NA) == limit_met


@pytest.mark.parametrize("ends", ["VDD VSS", "VSS VDD", "VDDH VDD", "VDD VDDH", "VDDH VSS"])
def test_short_between_rails_fails_the_row(tmp_path, ends):
    assert leakage(tmp_path, [f"R1 {ends} 1k"]) > LIMIT_NA


def test_missing_cell_fails(tmp_path):
    title, rest = DECK.read_text().split("\n", 1)
    (tmp_path / "tap.sp").write_text("\n".join([title, ".param vdd = 1.2 vddh = 3.3", rest]))
    run = subprocess.run(["ngspice", "-b", "tap.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert not re.search(r"^leakage_na = [-0-9.e+]+$", run.stdout, re.MULTILINE)
