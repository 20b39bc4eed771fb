import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from imshift import build, characterise as ch, datasheet, liberty, tech, values, verilog

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {corner.name: corner for corner in ch.corners(ROOT / "signoff" / "imshift.toml", ROOT)}
TT = CORNERS["tt"]
ISO = ch.cell_of(build.CELLS["imshift_iso"])
STD = ch.cell_of(build.CELLS["imshift_std"])


# functions and arcs

def test_evaluate_and():
    assert [ch.evaluate("A & EN", {"A": a, "EN": e}) for a in (0, 1) for e in (0, 1)] == [0, 0, 0, 1]
    assert ch.evaluate("!A | (A & EN)", {"A": 0, "EN": 0}) == 1


@pytest.mark.parametrize("function", ["A && EN", "A + EN", "A &", "import os"])
def test_evaluate_garbled(function):
    with pytest.raises(ch.CharError):
        ch.evaluate(function, {"A": 1, "EN": 1})


def test_iso_arcs_need_the_other_input_high():
    assert ch.arcs(ISO) == [("A", "X", "positive_unate", [{"EN": 1}]),
                            ("EN", "X", "positive_unate", [{"A": 1}])]


# inputs that must exist

def test_missing_netlist(tmp_path):
    with pytest.raises(ch.CharError, match="does not exist"):
        ch.netlist(STD, tmp_path)


def test_netlist_with_other_ports(tmp_path):
    (tmp_path / "imshift_std.spice").write_text(".subckt imshift_std X A VDD VDDH VSS\n.ends\n")
    with pytest.raises(ch.CharError, match="ports"):
        ch.netlist(STD, tmp_path)


def test_missing_limits(tmp_path):
    with pytest.raises(ch.CharError, match="does not exist"):
        ch.corners(tmp_path / "none.toml")


def test_garbled_limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\n')
    with pytest.raises(ch.CharError, match="lacks or garbles"):
        ch.corners(path)


def test_missing_results(tmp_path):
    with pytest.raises(ch.CharError, match="does not exist"):
        ch.load_results("imshift_std", "tt", tmp_path)


# ngspice output

GOOD = "result a 1.5E-09\nresult b -2\nresult done 1\n"


def test_parse_good():
    assert ch.parse(GOOD, ["a", "b"], "here") == {"a": 1.5e-9, "b": -2.0}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("1.5E-09", "1.5E-0x"), "not a number"),
    (GOOD.replace("result a 1.5E-09", "result a "), "measure a failed"),
    (GOOD.replace("result a 1.5E-09\n", ""), "measure a failed"),
    (GOOD.replace("result done 1\n", ""), "did not run to its end"),
    (GOOD + "result a 2\n", "printed twice"),
    (GOOD.replace("1.5E-09", "nan"), "not a finite number"),
])
def test_parse_refuses(text, message):
    with pytest.raises(ch.CharError, match=message):
        ch.parse(text, ["a", "b"], "here")


def test_run_exit_status(monkeypatch, tmp_path):
    def fake(command, **options):
        return subprocess.CompletedProcess(command, 1, stdout=GOOD, stderr="")
    monkeypatch.setattr(ch.subprocess, "run", fake)
    with pytest.raises(ch.CharError, match="status 1"):
        ch.run("* deck\n", ["a"], tmp_path / "run")


# figures of one edge

RAW = {"delay_rise": 1e-9, "transition_rise": 2e-9, "qvdd_rise": -1e-14, "qvddh_rise": -1e-13,
       "end_rise": 3.3, "delay_fall": 5e-10, "transition_fall": 3e-10, "qvdd_fall": -1e-14,
       "qvddh_fall": -2e-14, "end_fall": 0.0}


def test_edge_energy_by_hand():
    # rise: 1.2 V x 10 fC + 3.3 V x 100 fC = 342 fJ, less 10 fF x 3.3 V^2 = 108.9 fJ
    delay, transition, energy = ch.edge_figures(RAW, "rise", TT, 0.01, 5.0, 3.3)
    assert (delay, transition) == pytest.approx((1.0, 2.0))
    assert energy == pytest.approx(0.342 - 0.1089)
    # fall: the load's charge goes to ground, so nothing is taken off
    assert ch.edge_figures(RAW, "fall", TT, 0.01, 5.0, 3.3)[2] == pytest.approx(0.012 + 0.066)


@pytest.mark.parametrize("end, settled", [(3.3 * (1 - 0.0199), True), (3.3 * (1 - 0.0201), False)])
def test_edge_settled_limit(end, settled):
    raw = {**RAW, "end_rise": end}
    if settled:
        ch.edge_figures(raw, "rise", TT, 0.01, 5.0, 3.3)
    else:
        with pytest.raises(ch.CharError, match="not 3.3 V"):
            ch.edge_figures(raw, "rise", TT, 0.01, 5.0, 3.3)


def test_edge_negative_delay_without_a_lead():
    with pytest.raises(ch.CharError, match="before the input's ramp"):
        ch.edge_figures({**RAW, "delay_fall": -1e-12}, "fall", TT, 0.01, 5.0, 3.3)


@pytest.mark.parametrize("delay, kept", [(-0.599e-9, True), (-0.601e-9, False)])
def test_edge_negative_delay_against_the_lead(delay, kept):
    # an input whose threshold lies 0.6 ns into its ramp
    raw = {**RAW, "delay_fall": delay}
    if kept:
        assert ch.edge_figures(raw, "fall", TT, 0.01, 5.0, 3.3, 0.6)[0] == pytest.approx(delay * 1e9)
    else:
        with pytest.raises(ch.CharError, match="before the input's ramp"):
            ch.edge_figures(raw, "fall", TT, 0.01, 5.0, 3.3, 0.6)


def test_edge_transition_not_positive():
    with pytest.raises(ch.CharError, match="transition of the fall edge"):
        ch.edge_figures({**RAW, "transition_fall": 0.0}, "fall", TT, 0.01, 5.0, 3.3)


# picks of a worst or greatest value

@pytest.mark.parametrize("order", [0, 1])
def test_worst_side_state_in_either_order(order):
    slow = [[3.0, 1.0], [1.0, 5.0]]
    fast = [[2.0, 4.0], [1.0, 0.5]]
    tables = [slow, fast] if order == 0 else [fast, slow]
    assert ch.worst(tables) == [[3.0, 4.0], [1.0, 5.0]]


def test_worst_refuses_shapes_and_nothing():
    with pytest.raises(ch.CharError, match="shapes"):
        ch.worst([[[1.0, 2.0]], [[1.0]]])
    with pytest.raises(ch.CharError, match="no table"):
        ch.worst([])


@pytest.mark.parametrize("capacitances", [[1.0, 2.0], [2.0, 1.0]])
def test_greatest_capacitance_in_either_order(capacitances):
    assert ch.greatest(capacitances, "capacitance") == 2.0


def test_greatest_of_nothing():
    with pytest.raises(ch.CharError):
        ch.greatest([], "capacitance")


def test_leakage_of_a_state_that_was_not_run():
    with pytest.raises(ch.CharError, match="no leakage"):
        ch.leakage_of([{"state": {"A": 0}, "power_pw": 1.0}], {"A": 1})


@pytest.mark.parametrize("order", [0, 1])
def test_cell_leakage_is_the_greatest_state(order):
    cell = ch.cell_of(build.CELLS["imshift_tap"])
    leakage = [{"state": {}, "power_pw": 5.0}, {"state": {}, "power_pw": 9.0}]
    result = {"cell": cell.name, "corner": "tt", "leakage": leakage[::-1] if order else leakage, "pins": {},
              "arcs": [], "slews_ns": [0.1], "loads_pf": [0.01]}
    text = "\n".join(liberty.cell_lines(cell, TT, result, 907.2))
    assert "cell_leakage_power : 9;" in text


# between grid points

def test_midpoints_of_a_square_grid_follow_the_diagonal():
    assert ch.midpoints([1.0, 2.0, 4.0], [10.0, 20.0, 40.0]) == [(1.5, 15.0), (3.0, 30.0)]


@pytest.mark.parametrize("longer", ["slews", "loads"])
def test_midpoints_try_every_interval_of_the_longer_and_the_shorter_axis(longer):
    long_axis, short_axis = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0], [10.0, 20.0, 30.0]
    slews, loads = (long_axis, short_axis) if longer == "slews" else (short_axis, long_axis)
    points = ch.midpoints(slews, loads)
    assert len(points) == 5
    assert {slew for slew, _ in points} == {(a + b) / 2 for a, b in zip(slews, slews[1:])}
    assert {load for _, load in points} == {(a + b) / 2 for a, b in zip(loads, loads[1:])}


def test_down_shifter_has_a_grid_of_its_own():
    down = ch.cell_of(build.CELLS["imshift_down"])
    assert down.slews == (0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0) and down.loads == ch.LOADS_PF
    assert STD.slews == ch.SLEWS_NS
    jobs = [job for job in ch.jobs_of(down, TT) if job.key[0] in ("arc", "mid")]
    assert len(jobs) == 8 * 6 + 7


def test_interpolate_at_and_between_points():
    table = [[1.0, 3.0], [5.0, 7.0]]
    assert ch.interpolate([0.1, 0.2], [1.0, 2.0], table, 0.1, 2.0) == pytest.approx(3.0)
    assert ch.interpolate([0.1, 0.2], [1.0, 2.0], table, 0.15, 1.5) == pytest.approx(4.0)
    with pytest.raises(ch.CharError, match="outside the grid"):
        ch.interpolate([0.1, 0.2], [1.0, 2.0], table, 0.25, 1.5)


@pytest.mark.parametrize("table, simulated, agrees", [
    (1.049, 1.0, True), (1.051, 1.0, False), (0.951, 1.0, True), (0.949, 1.0, False),
    (0.0119, 0.010, True), (0.0121, 0.010, False), (0.0081, 0.010, True), (0.0079, 0.010, False)])
def test_agrees_just_past_each_limit(table, simulated, agrees):
    assert ch.agrees(table, simulated) is agrees


# Liberty writer and reader

def test_writer_refuses_nokit():
    with pytest.raises(tech.KitError, match="nokit"):
        liberty.write(TT, [STD], [{}], {}, kit="nokit")


def test_writer_refuses_results_of_another_cell():
    result = {"cell": "imshift_dvf4", "corner": "tt", "leakage": [], "pins": {}, "arcs": []}
    with pytest.raises(ch.CharError, match="given for imshift_std"):
        liberty.cell_lines(STD, TT, result, 907.2)


COMMITTED = ROOT / "lib" / "imshift_tt_1p20V_3p30V_25C.lib"


def test_reader_refuses_garbled_text():
    text = COMMITTED.read_text()
    with pytest.raises(ch.CharError):
        liberty.read(text.replace("cell (imshift_std) {", "cell (imshift_std) {{", 1))
    with pytest.raises(ch.CharError):
        liberty.read(text[: len(text) // 2])


def test_lookup_off_the_grid():
    library = liberty.read(COMMITTED.read_text())
    timing = library.one("cell", "imshift_std").one("pin", "X").one("timing")
    liberty.lookup(timing, "cell_rise", 0.1, 0.01)
    with pytest.raises(ch.CharError, match="no grid point"):
        liberty.lookup(timing, "cell_rise", 0.15, 0.01)


def test_cell_of_its_own_grid_gives_it_in_its_tables():
    library = liberty.read(COMMITTED.read_text())
    down = library.one("cell", "imshift_down").one("pin", "X").one("timing")
    standard = library.one("cell", "imshift_std").one("pin", "X").one("timing")
    liberty.lookup(down, "cell_rise", 0.35, 0.02)
    with pytest.raises(ch.CharError, match="no grid point"):
        liberty.lookup(standard, "cell_rise", 0.35, 0.02)


def test_verilog_of_a_missing_cell():
    library = liberty.read(COMMITTED.read_text())
    with pytest.raises(ch.CharError, match="0 cells named imshift_nosuch"):
        verilog.model("imshift_nosuch", library, "the tt library")


def test_datasheet_of_a_missing_cell():
    library = liberty.read(COMMITTED.read_text())
    with pytest.raises(ch.CharError, match="0 cells named imshift_nosuch"):
        datasheet.sheet("imshift_nosuch", [("tt", "the tt library", library)], "")


def test_verilog_delays_are_the_liberty_table():
    library = liberty.read(COMMITTED.read_text())
    text = verilog.model("imshift_std", library, "the tt library")
    timing = library.one("cell", "imshift_std").one("pin", "X").one("timing")
    rise = liberty.lookup(timing, "cell_rise", verilog.SLEW_NS, verilog.LOAD_PF)
    fall = liberty.lookup(timing, "cell_fall", verilog.SLEW_NS, verilog.LOAD_PF)
    assert f"(A => X) = ({rise:.4f}, {fall:.4f});" in text
    assert "`ifdef USE_POWER_PINS" in text


# one arc against a second simulation, set up here apart from the characteriser:
# a pulse source in place of the PWL ramp, the kit's model sections written out in the deck, and
# the 50 % crossings found with WHEN

SECOND = """* second simulation of imshift_std A to X at tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.temp 25
.include {netlist}
vsupply_core core 0 1.2
vsupply_io io 0 3.3
vground cell_ground 0 0
vin in 0 pulse(0 1.2 1n 0.125n 0.125n 9.875n 40n)
xcell in out core io cell_ground imshift_std
cout out 0 10f
.control
set num_threads=1
tran 1p 22n 0 5p
meas tran tin_up when v(in)=0.6 rise=1
meas tran tout_up when v(out)=1.65 rise=1
meas tran tin_down when v(in)=0.6 fall=1
meas tran tout_down when v(out)=1.65 fall=1
let up = tout_up - tin_up
let down = tout_down - tin_down
echo "second up $&up"
echo "second down $&down"
.endc
.end
"""


def second_delays(tmp_path, deck, cell):
    """The 50 % delays of the output's rise and fall in ns from a second-simulation deck."""
    netlist = values.Run(ROOT).netlist(cell)
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    (tmp_path / "second.sp").write_text(deck.format(models=models, netlist=netlist))
    shutil.copy(tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    process = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True, text=True,
                             env={**os.environ, "PDK": tech.KIT})
    assert process.returncode == 0, process.stdout[-2000:]
    found = dict(re.findall(r"^second (up|down) (\S+)$", process.stdout, re.MULTILINE))
    return float(found["up"]) * 1e9, float(found["down"]) * 1e9


def test_std_delay_against_a_second_simulation(tmp_path):
    up_ns, down_ns = second_delays(tmp_path, SECOND, "imshift_std")

    library = liberty.read(COMMITTED.read_text())
    timing = library.one("cell", "imshift_std").one("pin", "X").one("timing")
    # 0.1 ns between 10 % and 90 % is a 0.125 ns full ramp
    assert liberty.lookup(timing, "cell_rise", 0.1, 0.01) == pytest.approx(up_ns, rel=0.03)
    assert liberty.lookup(timing, "cell_fall", 0.1, 0.01) == pytest.approx(down_ns, rel=0.03)


# an output that a kick lifts over 10 % of its swing before it rises, and pulls under 90 % at the start
# of the fall's window before it falls; an ideal source stands in for the cell
KICKED = """.subckt kicked A X VDD VDDH VSS
VX X 0 pwl(0 0 0.52n 0 0.525n 1.0 0.55n 0.2 0.6n 0.2 0.8n 3.3 3.5n 3.3 3.52n 2.8 3.55n 3.3 3.6n 3.3 3.8n 0)
.ends
"""


def test_edge_is_the_last_crossing_after_a_kick(tmp_path):
    netlist = tmp_path / "kicked.spice"
    netlist.write_text(KICKED)
    cell = ch.Cell("kicked", ("A", "X", "VDD", "VDDH", "VSS"), {"A": "VDD"}, {"X": ("VDDH", "A")},
                             "level_shifter")
    deck, names, _ = ch.point_deck(cell, TT, netlist, "A", "X", "positive_unate", {}, 0.02, 0.002)
    raw = ch.run(deck, names, tmp_path / "run")
    # the rise from 0.2 V at 0.6 ns to 3.3 V at 0.8 ns crosses 0.33 V and 2.97 V on that ramp; the
    # kick's crossing of 0.33 V at 0.5208 ns would give 0.258 ns, and the dip's crossing of 2.97 V at
    # 3.513 ns 0.267 ns for the fall
    ramp = lambda volts: 0.6 + 0.2 * (volts - 0.2) / 3.1
    assert raw["transition_rise"] * 1e9 == pytest.approx(ramp(2.97) - ramp(0.33), abs=1e-4)
    assert raw["transition_fall"] * 1e9 == pytest.approx(0.2 * 0.8, abs=1e-4)


# imshift_dvf4en's EN to X arc against a second simulation, SECOND with A held high and EN pulsed
SECOND_ENABLE = (SECOND.replace("imshift_std A to X", "imshift_dvf4en EN to X")
                 .replace("vin in 0 pulse(0 1.2 ", "vdata data 0 1.2\nven en 0 pulse(0 3.3 ")
                 .replace("xcell in out core io cell_ground imshift_std",
                          "xcell data en out core io cell_ground imshift_dvf4en")
                 .replace("v(in)=0.6", "v(en)=1.65"))


def test_enable_delay_against_a_second_simulation(tmp_path):
    assert "ven en 0 pulse(0 3.3 " in SECOND_ENABLE and "imshift_dvf4en\n" in SECOND_ENABLE
    assert SECOND_ENABLE.count("v(en)=1.65") == 2
    up_ns, down_ns = second_delays(tmp_path, SECOND_ENABLE, "imshift_dvf4en")

    library = liberty.read(COMMITTED.read_text())
    pin = library.one("cell", "imshift_dvf4en").one("pin", "X")
    timing = next(group for group in pin.find("timing") if group.attribute("related_pin") == "EN")
    # the two edges differ by more than the tolerance, so a swapped edge shows
    assert abs(up_ns - down_ns) > 0.1 * max(up_ns, down_ns)
    assert liberty.lookup(timing, "cell_rise", 0.1, 0.01) == pytest.approx(up_ns, rel=0.03)
    assert liberty.lookup(timing, "cell_fall", 0.1, 0.01) == pytest.approx(down_ns, rel=0.03)


# imshift_dvf4 at the fast corner, SECOND with the ff models, -40 C and 1.32 V / 3.6 V
FF = CORNERS["ff"]
SECOND_FAST = (SECOND.replace("imshift_std A to X at tt", "imshift_dvf4 A to X at ff")
               .replace("mos_tt", "mos_ff").replace(".temp 25", ".temp -40")
               .replace("vsupply_core core 0 1.2", "vsupply_core core 0 1.32")
               .replace("vsupply_io io 0 3.3", "vsupply_io io 0 3.6")
               .replace("pulse(0 1.2 ", "pulse(0 1.32 ").replace("imshift_std\n", "imshift_dvf4\n")
               .replace("v(in)=0.6", "v(in)=0.66").replace("v(out)=1.65", "v(out)=1.8"))
FAST_LIBRARY = ROOT / "lib" / "imshift_ff_1p32V_3p60V_m40C.lib"


def test_fast_corner_delay_against_a_second_simulation(tmp_path):
    assert (FF.process, FF.temp, FF.vdd, FF.vddh) == ("ff", -40, 1.32, 3.6)
    assert SECOND_FAST.count("mos_ff") == 2 and SECOND_FAST.count("v(in)=0.66") == 2
    assert SECOND_FAST.count("v(out)=1.8") == 2 and "imshift_dvf4\n" in SECOND_FAST
    up_ns, down_ns = second_delays(tmp_path, SECOND_FAST, "imshift_dvf4")

    library = liberty.read(FAST_LIBRARY.read_text())
    timing = library.one("cell", "imshift_dvf4").one("pin", "X").one("timing")
    # the two edges differ by more than the tolerance, so a swapped edge shows, and the typical
    # corner's table lies more than the tolerance away, so a wrong corner shows
    typical = liberty.read(COMMITTED.read_text()).one("cell", "imshift_dvf4").one("pin", "X").one("timing")
    assert abs(up_ns - down_ns) > 0.1 * max(up_ns, down_ns)
    assert liberty.lookup(typical, "cell_rise", 0.1, 0.01) > 1.1 * up_ns
    assert liberty.lookup(timing, "cell_rise", 0.1, 0.01) == pytest.approx(up_ns, rel=0.03)
    assert liberty.lookup(timing, "cell_fall", 0.1, 0.01) == pytest.approx(down_ns, rel=0.03)


STUCK_LOG = "doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 6.25e-24: trouble with node"


@pytest.mark.parametrize("time, stuck", [("3.1e-08", True), ("3.10000001e-08", True), ("3.100001e-08", False),
                                         ("3.09e-08", False), ("garbled", False)])
def test_stuck_only_at_the_stop(time, stuck):
    deck = "* x\n.control\ntran 1p 31n 0 5p\n.endc\n"
    assert ch.stuck_at_stop(deck, STUCK_LOG.format(time=time)) is stuck


def test_not_stuck_without_the_message_or_a_transient():
    assert not ch.stuck_at_stop("tran 1p 31n 0 5p\n", "Error: something else")
    assert not ch.stuck_at_stop("op\n", STUCK_LOG.format(time="3.1e-08"))


def test_a_run_stuck_at_its_stop_is_made_once_more(tmp_path, monkeypatch):
    decks = []

    def fake(deck, folder, kit=None):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        if len(decks) == 1:
            (folder / "deck.log").write_text(STUCK_LOG.format(time="3.1e-08"))
            raise ch.CharError("ngspice exited with status 1")
        return "result a 1\nresult done 1\n", "log"

    monkeypatch.setattr(ch, "simulate", fake)
    assert ch.run("tran 1p 31n 0 5p\n", ["a"], tmp_path / "run") == {"a": 1.0}
    assert decks[1].startswith("tran 1p 31.0137n 0 5p")


def test_a_run_stuck_twice_fails(tmp_path, monkeypatch):
    def fake(deck, folder, kit=None):
        folder.mkdir(parents=True, exist_ok=True)
        stop = re.search(r"tran 1p (\S+)n", deck).group(1)
        (folder / "deck.log").write_text(STUCK_LOG.format(time=f"{float(stop) * 1e-9:g}"))
        raise ch.CharError("ngspice exited with status 1")

    monkeypatch.setattr(ch, "simulate", fake)
    with pytest.raises(ch.CharError):
        ch.run("tran 1p 31n 0 5p\n", ["a"], tmp_path / "run")


@pytest.mark.parametrize("slew_ns, load_pf, cap_ps", [(0.5, 0.002, 4), (0.5, 0.005, 10), (0.5, 0.01, 20),
                                                     (0.5, 0.1, 20), (0.02, 0.1, 5), (0.02, 0.002, 4),
                                                     (0.5, 0.0005, 2)])
def test_step_cap_follows_the_input_and_the_load(slew_ns, load_pf, cap_ps):
    # the smaller of a fifth of the input's full ramp and 2 ps a fF of load, within 2 to 20 ps
    assert ch.step_ps(slew_ns, load_pf) == pytest.approx(cap_ps)
