import argparse
import importlib.util
import subprocess
from pathlib import Path

import pytest

from imshift import sizes

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "sizing" / "vddl_sweep.py"

# benches/ is no package, so the script is loaded from its path
spec = importlib.util.spec_from_file_location("vddl_sweep", SCRIPT)
vddl_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vddl_sweep)

TT = vddl_sweep.CORNERS["tt"]
DVF4 = vddl_sweep.CONVERTERS["dvf4"]
STD = vddl_sweep.CONVERTERS["std"]
FULL_SWING = {"x_a0": 0.0, "x_a1": TT.vddh, "high_ns": 1.7, "low_ns": 0.4}
GOOD_RUN = """\
result static_a0_pa 282.5
result x_a0 5.45E-08
result static_a1_pa 200.4
result x_a1 3.3
result t_end 5.44E-08
result rise_ps 863.6
result fall_ps 211.7
result high_ns 1.69
result low_ns 0.371
result done 1
"""


def device(model, width, length, fingers=1):
    return vddl_sweep.Device("XM1", "n in VSS VSS", model, width, length, fingers)


# size overrides

def test_parse_size():
    assert vddl_sweep.parse_size("M2=8.0/0.45/4") == ("XM2", 8.0, 0.45, 4)
    assert vddl_sweep.parse_size("M3=0.4/0.6") == ("XM3", 0.4, 0.6, 1)


@pytest.mark.parametrize("text", ["M2=8.0x0.45", "m2=1.0/0.45", "M2=wide/0.45/4", "M2=8..0/0.45"])
def test_parse_size_garbled(text):
    with pytest.raises(argparse.ArgumentTypeError):
        vddl_sweep.parse_size(text)


# design rules

@pytest.mark.parametrize("model, length", [("sg13_hv_nmos", 0.45), ("sg13_hv_pmos", 0.40)])
def test_rules_at_and_below_minimum_length(model, length):
    vddl_sweep.check_rules(device(model, 1.0, length))
    with pytest.raises(vddl_sweep.SweepError, match="below"):
        vddl_sweep.check_rules(device(model, 1.0, round(length - 0.005, 3)))


def test_rules_width_off_grid():
    with pytest.raises(vddl_sweep.SweepError, match="off the 5 nm grid"):
        vddl_sweep.check_rules(device("sg13_hv_nmos", 1.002, 0.45))


def test_rules_finger_too_wide():
    width = 2 * vddl_sweep.MAX_FINGER_WIDTH
    vddl_sweep.check_rules(device("sg13_hv_nmos", width, 0.45, 2))
    with pytest.raises(vddl_sweep.SweepError, match="a finger"):
        vddl_sweep.check_rules(device("sg13_hv_nmos", width + 0.01, 0.45, 2))


def test_rules_finger_too_narrow():
    width = 4 * vddl_sweep.MIN_WIDTH
    vddl_sweep.check_rules(device("sg13_hv_nmos", width, 0.45, 4))
    with pytest.raises(vddl_sweep.SweepError, match="below"):
        vddl_sweep.check_rules(device("sg13_hv_nmos", round(width - 0.02, 3), 0.45, 4))


def test_device_line_keeps_grid():
    line = device("sg13_hv_nmos", 0.745, 0.455).line()
    assert "w=0.745u l=0.455u" in line


# swing criterion

def test_swings_full():
    assert vddl_sweep.swings(TT, FULL_SWING)


@pytest.mark.parametrize("name, value", [("x_a0", 0.099 * TT.vddh), ("x_a1", 0.901 * TT.vddh)])
def test_swings_just_inside_limit(name, value):
    assert vddl_sweep.swings(TT, {**FULL_SWING, name: value})


@pytest.mark.parametrize("name, value", [("x_a0", 0.1 * TT.vddh), ("x_a1", 0.9 * TT.vddh),
                                         ("high_ns", None), ("low_ns", None)])
def test_swings_past_limit(name, value):
    assert not vddl_sweep.swings(TT, {**FULL_SWING, name: value})


# deck runs on a canned ngspice

@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    monkeypatch.setattr(vddl_sweep, "ROOT", tmp_path)

    def install(stdout, returncode=0):
        def run(command, **options):
            return subprocess.CompletedProcess(command, returncode, stdout=stdout, stderr="")
        monkeypatch.setattr(vddl_sweep.subprocess, "run", run)
    return install


def test_run_deck(fake_ngspice, tmp_path):
    fake_ngspice(GOOD_RUN)
    results = vddl_sweep.run_deck(vddl_sweep.CORNERS["ss"], tmp_path, 800, DVF4)
    assert results["x_a1"] == 3.3
    assert results["low_ns"] == 0.371
    deck = (tmp_path / "vdd_0800mv.sp").read_text()
    assert ".param vdd = 0.800\n" in deck
    assert ".lib cornerMOShv.lib mos_ss\n" in deck


def test_run_deck_missing_measure(fake_ngspice, tmp_path):
    fake_ngspice(GOOD_RUN.replace("result x_a1 3.3\n", "result x_a1 \n"))
    with pytest.raises(vddl_sweep.SweepError, match="measure x_a1 failed"):
        vddl_sweep.run_deck(TT, tmp_path, 1200, DVF4)


def test_run_deck_garbled_figure(fake_ngspice, tmp_path):
    fake_ngspice(GOOD_RUN.replace("result x_a1 3.3\n", "result x_a1 3.3V\n"))
    with pytest.raises(vddl_sweep.SweepError, match="not a number"):
        vddl_sweep.run_deck(TT, tmp_path, 1200, DVF4)


def test_run_deck_missing_high_ns_is_kept(fake_ngspice, tmp_path):
    fake_ngspice(GOOD_RUN.replace("result high_ns 1.69\n", "result high_ns \n"))
    results = vddl_sweep.run_deck(TT, tmp_path, 1200, DVF4)
    assert results["high_ns"] is None
    assert not vddl_sweep.swings(TT, results)


def test_run_deck_cut_short(fake_ngspice, tmp_path):
    fake_ngspice(GOOD_RUN.replace("result done 1\n", ""))
    with pytest.raises(vddl_sweep.SweepError, match="did not run to its end"):
        vddl_sweep.run_deck(TT, tmp_path, 1200, DVF4)


def test_run_deck_exit_status(fake_ngspice, tmp_path):
    fake_ngspice(GOOD_RUN, returncode=1)
    with pytest.raises(vddl_sweep.SweepError, match="status 1"):
        vddl_sweep.run_deck(TT, tmp_path, 1200, DVF4)


# schematic parsing

def table_label(cell, name):
    size = sizes.load(cell).devices[name]
    text = f"{vddl_sweep.microns(size['w'])}/{vddl_sweep.microns(size['l'])}"
    return text if size["nf"] == 1 else f"{text}x{size['nf']}"


def test_core_devices():
    devices = vddl_sweep.core_devices(DVF4.schematic.read_text(), DVF4)
    assert devices["XM2"].label() == table_label("imshift_dvf4", "M2")


def test_core_devices_missing_device():
    text = "\n".join(line for line in DVF4.schematic.read_text().splitlines()
                     if not line.startswith("XM3 "))
    with pytest.raises(vddl_sweep.SweepError, match="XM3"):
        vddl_sweep.core_devices(text, DVF4)


def test_core_devices_of_std():
    devices = vddl_sweep.core_devices(STD.schematic.read_text(), STD)
    assert sorted(devices) == ["XMN1", "XMN2", "XMP1", "XMP2"]
    assert devices["XMP1"].label() == table_label("imshift_std", "MP1")


def test_size_of_unknown_device_refused():
    devices = vddl_sweep.core_devices(STD.schematic.read_text(), STD)
    with pytest.raises(vddl_sweep.SweepError, match="no device M2"):
        vddl_sweep.apply_sizes(devices, [vddl_sweep.parse_size("M2=8.0/0.45/4")], STD)


def test_run_deck_sets_the_converter(fake_ngspice, tmp_path):
    fake_ngspice(GOOD_RUN)
    vddl_sweep.run_deck(TT, tmp_path, 1200, STD)
    deck = (tmp_path / "vdd_1200mv.sp").read_text()
    assert ".include imshift_std.spice\n" in deck
    assert "XDUT a x vdd_cell vddh_cell 0 imshift_std\n" in deck


# a netlist swept as it is

def test_netlist_read(tmp_path):
    path = tmp_path / "imshift_dvf4.spice"
    path.write_text("* extracted\n.subckt imshift_dvf4 A X VDD VDDH VSS\n.ends\n")
    assert vddl_sweep.read_netlist(path, DVF4).startswith("* extracted")


def test_netlist_missing(tmp_path):
    with pytest.raises(vddl_sweep.SweepError, match="no netlist"):
        vddl_sweep.read_netlist(tmp_path / "imshift_dvf4.spice", DVF4)


@pytest.mark.parametrize("line", [".subckt imshift_std A X VDD VDDH VSS", ".subckt imshift_dvf4 X A VDD VDDH VSS",
                                  ".subckt imshift_dvf4 A X VDD VSS"])
def test_netlist_of_another_cell_or_port_order(tmp_path, line):
    path = tmp_path / "imshift_dvf4.spice"
    path.write_text(f"{line}\n.ends\n")
    with pytest.raises(vddl_sweep.SweepError, match="no subcircuit imshift_dvf4"):
        vddl_sweep.read_netlist(path, DVF4)


def test_netlist_with_size_refused(monkeypatch, tmp_path, capsys):
    path = tmp_path / "imshift_dvf4.spice"
    path.write_text(".subckt imshift_dvf4 A X VDD VDDH VSS\n.ends\n")
    monkeypatch.setattr("sys.argv", ["vddl_sweep.py", "tt", "--netlist", str(path), "--size", "M2=8.0/0.45/4"])
    with pytest.raises(SystemExit, match="cannot go with --netlist"):
        vddl_sweep.main()
