import math
from pathlib import Path

import pytest

from imshift import characterise as ch, latch, liberty, values, verilog
from imshift.cells import lclatch

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = {corner.name: corner for corner in ch.corners(ROOT / "signoff" / "imshift.toml", ROOT)}
TT = CORNERS["tt"]
CELL = ch.cell_of(lclatch)
FAST = (0.02, 0.02)


# the bisection

def planted(boundary):
    return lambda offset: offset >= boundary


@pytest.mark.parametrize("boundary", [-1.234, -0.01, 0.0, 0.4567, 2.99])
def test_bisection_finds_a_planted_boundary_within_one_step(boundary):
    found = latch.bisect(latch.Search(-1.5, 3.0), planted(boundary))
    assert boundary <= found <= boundary + latch.RESOLUTION_NS


@pytest.mark.parametrize("steps, narrows", [(9, True), (8, False)])
def test_bisection_just_at_and_one_step_short_of_its_width(steps, narrows):
    # 4.5 ns halved nine times is 8.8 ps, under the 10 ps width; eight times is 17.6 ps
    search = latch.Search(-1.5, 3.0, steps=steps)
    if narrows:
        assert latch.bisect(search, planted(0.3)) - 0.3 <= latch.RESOLUTION_NS
    else:
        with pytest.raises(latch.SearchError, match="wider than"):
            latch.bisect(search, planted(0.3))


def test_bisection_stops_at_its_count_and_fails_short_of_its_width():
    calls = []

    def passes(offset):
        calls.append(offset)
        return offset >= 0.3

    with pytest.raises(latch.SearchError, match="after 3 steps"):
        latch.bisect(latch.Search(-1.5, 3.0, steps=3), passes)
    assert len(calls) == 2 + 3


@pytest.mark.parametrize("passes, message", [(lambda offset: True, "failing end of the bracket, passes"),
                                             (lambda offset: False, "passing end of the bracket, fails")])
def test_bisection_without_a_boundary_in_its_bracket_fails(passes, message):
    with pytest.raises(latch.SearchError, match=message):
        latch.bisect(latch.Search(-1.0, 1.0), passes)


def test_bisection_of_an_empty_bracket_fails():
    with pytest.raises(latch.SearchError, match="empty"):
        latch.bisect(latch.Search(1.0, 1.0), planted(0.5))


# the pass criterion, just inside and just past each limit

VDDH = TT.vddh


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_setup_trial_settled_limit(share, passes):
    raw = {"end": VDDH * (1 - share), "tin": 1e-9, "tq": 1.4e-9}
    assert latch.outcome("setup", raw, VDDH, VDDH, far_delay=0.4)[0] is passes


@pytest.mark.parametrize("push, passes", [(0.049, True), (0.051, False)])
def test_setup_trial_push_out_limit(push, passes):
    raw = {"end": VDDH, "tin": 1e-9, "tq": (1 + 0.4 * (1 + push)) * 1e-9}
    assert latch.outcome("setup", raw, VDDH, VDDH, far_delay=0.4)[0] is passes


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_hold_trial_swing_limit(share, passes):
    raw = {"end": 0.0, "swing": share * VDDH}
    assert latch.outcome("hold", raw, 0.0, VDDH)[0] is passes


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_hold_trial_end_limit(share, passes):
    raw = {"end": share * VDDH, "swing": share * VDDH}
    assert latch.outcome("hold", raw, 0.0, VDDH)[0] is passes


def test_a_settled_trial_without_its_delay_fails():
    with pytest.raises(ch.CharError, match="delay could not be measured"):
        latch.outcome("setup", {"end": VDDH}, VDDH, VDDH, far_delay=0.4)


# the search on stand-in netlists with a planted boundary: D and G delayed by lossless lines, an
# ideal switch, and Q at 2.75 times the held node. A rising D is captured when the delayed G opens
# the switch after the delayed D has reached 90 % of its swing.

def ninety(slew):
    return 0.4 * slew / (latch.SLEW_HIGH - latch.SLEW_LOW)


@pytest.mark.parametrize("case, data_ns, gate_ns", [("late_data", 0.3, 0.1), ("late_gate", 0.1, 0.4)])
def test_setup_search_finds_the_planted_boundary(tmp_path, case, data_ns, gate_ns):
    boundary = data_ns - gate_ns + ninety(FAST[0])
    found = latch.constraint(CELL, TT, CASES / f"latch_standin_{case}.spice", "setup", "rise", FAST, tmp_path)
    assert boundary - 0.002 <= found["value_ns"] <= boundary + latch.RESOLUTION_NS + 0.002
    assert found["far_delay_ns"] == pytest.approx(data_ns, abs=0.002)


def test_hold_search_finds_the_planted_boundary(tmp_path):
    boundary = 0.1 - 0.3 + ninety(FAST[0])
    found = latch.constraint(CELL, TT, CASES / "latch_standin_late_data.spice", "hold", "rise", FAST, tmp_path)
    assert boundary - 0.002 <= found["value_ns"] <= boundary + latch.RESOLUTION_NS + 0.002


def test_search_on_a_latch_that_never_captures_fails(tmp_path):
    with pytest.raises(latch.SearchError, match="passing end of the bracket, fails"):
        latch.constraint(CELL, TT, CASES / "latch_standin_never_open.spice", "setup", "rise", FAST, tmp_path)


# measures that a trial may lose: a Q that never crosses leaves tq unprinted

def echoed(*lines):
    return "\n".join([*lines, "result done 1"])


def test_an_optional_measure_that_failed_is_left_out():
    assert ch.parse(echoed("result end 3.3", "result tq "), ["end", "tq"], "deck", optional=("tq",)) == {"end": 3.3}
    assert ch.parse(echoed("result end 3.3"), ["end", "tq"], "deck", optional=("tq",)) == {"end": 3.3}


@pytest.mark.parametrize("text, optional, message", [
    (echoed("result end 3.3", "result tq "), (), "measure tq failed"),
    (echoed("result end 3.3"), (), "measure tq failed"),
    (echoed("result end 3.3", "result tq soon"), ("tq",), "is not a number"),
    (echoed("result tq 1e-9"), ("tq",), "measure end failed"),
])
def test_a_required_or_garbled_measure_still_fails(text, optional, message):
    with pytest.raises(ch.CharError, match=message):
        ch.parse(text, ["end", "tq"], "deck", optional=optional)


# leakage in a stored state: the stand-in's switch is open with G low and its node follows D, so Q
# low is the one state it can hold with D low

def test_stored_state_that_the_latch_holds(tmp_path):
    found = latch.stored_power(CELL, TT, CASES / "latch_standin_late_data.spice", {"D": 0, "G": 0, "Q": 0},
                               tmp_path)
    assert abs(found["power_pw"]) < 1.0


def test_stored_state_that_the_operating_point_misses_fails(tmp_path):
    with pytest.raises(ch.CharError, match="not in the state"):
        latch.stored_power(CELL, TT, CASES / "latch_standin_late_data.spice", {"D": 0, "G": 0, "Q": 1}, tmp_path)


# stored states and the views

def test_stored_states_follow_the_enable():
    states = latch.stored_states(CELL)
    assert len(states) == 6
    assert all(state["Q"] == state["D"] for state in states if state["G"])
    assert sorted((state["D"], state["Q"]) for state in states if not state["G"]) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def result(setup=0.2, hold=-0.1):
    slews, loads = list(ch.SLEWS_NS), list(ch.LOADS_PF)
    grid = [[0.5 + 0.1 * i + j for j in range(len(loads))] for i in range(len(slews))]
    arc = {"cell_rise": grid, "rise_transition": grid, "rise_power": grid,
           "cell_fall": grid, "fall_transition": grid, "fall_power": grid}
    count = len(latch.CONSTRAINT_SLEWS_NS)
    square = lambda value: [[value + 0.01 * (i - j) for j in range(count)] for i in range(count)]  # noqa: E731
    return {"cell": CELL.name, "corner": "tt", "slews_ns": slews, "loads_pf": loads,
            "leakage": [{"state": state, "power_pw": 100.0 + k} for k, state in enumerate(latch.stored_states(CELL))],
            "pins": {pin: {"rise_capacitance": 0.01, "fall_capacitance": 0.01} for pin in CELL.inputs},
            "arcs": [{"pin": "D", "output": "Q", "sense": "positive_unate", "timing_type": "combinational", **arc},
                     {"pin": "G", "output": "Q", "sense": "non_unate", "timing_type": "rising_edge", **arc}],
            "between": [], "quiet": {pin: {"rise": [0.1] * len(slews), "fall": [0.2] * len(slews)} for pin in CELL.inputs},
            "constraint_slews_ns": list(latch.CONSTRAINT_SLEWS_NS),
            "constraints": {"setup": {"rise": square(setup), "fall": square(setup - 0.05)},
                            "hold": {"rise": square(hold), "fall": square(hold - 0.05)},
                            "pulse": [0.3, 0.6]}}


def test_liberty_of_the_latch_has_its_group_and_constraints():
    text = liberty.write(TT, [CELL], [result()], {CELL.name: 907.2})
    cell = liberty.read(text).one("cell", CELL.name)
    group = cell.one("latch")
    assert group.args == ["IQ", "IQN"]
    assert (group.attribute("enable"), group.attribute("data_in")) == ("G", "D")
    assert cell.one("pin", "Q").attribute("function") == "IQ"
    kinds = sorted(timing.attribute("timing_type") for timing in cell.one("pin", "D").find("timing"))
    assert kinds == ["hold_falling", "setup_falling"]
    assert [timing.attribute("timing_type") for timing in cell.one("pin", "G").find("timing")] == ["min_pulse_width"]
    assert cell.one("pin", "G").attribute("clock") == "true"


def test_verilog_of_the_latch_takes_the_greatest_constraints():
    library = liberty.read(liberty.write(TT, [CELL], [result(setup=0.25, hold=-0.12)], {CELL.name: 907.2}))
    text = verilog.model(CELL.name, library, "test.lib")
    # the greatest entries lie where the constrained pin is slowest and the related pin fastest
    assert "$setuphold(negedge G, D, 0.2600, -0.1100);" in text
    assert "$width(posedge G, 0.6000);" in text
    assert "if (G)" in text and "(posedge G => (Q +: D))" in text


def test_verilog_of_a_latch_without_its_hold_fails():
    text = liberty.write(TT, [CELL], [result()], {CELL.name: 907.2})
    start = text.index("timing_type : hold_falling;")
    text = text[:start] + "timing_type : setup_rising;" + text[start + len("timing_type : hold_falling;"):]
    with pytest.raises(ch.CharError, match="lacks its setup, hold or pulse width"):
        verilog.model(CELL.name, liberty.read(text), "test.lib")


# setup and hold of the Liberty file against direct transients on the extracted netlist at tt: at
# the stated offset the latch passes, one search step inside it fails. The stimulus is written here,
# apart from the search's.

def direct(tmp_path, netlist, kind, offset, edge="rise"):
    vin, vout = TT.vdd, TT.vddh
    full = FAST[0] / (latch.SLEW_HIGH - latch.SLEW_LOW)
    new = 1 if edge == "rise" else 0
    first = 1.0 + max(0.0, -offset)
    d_mid, g_mid = (first, first + offset) if kind == "setup" else (first + offset, first)

    def ramp(mid, before, after):
        return f"pwl(0 {before * vin:g} {mid - full / 2:.6g}n {before * vin:g} {mid + full / 2:.6g}n {after * vin:g})"

    stop = max(d_mid, g_mid) + 6.0
    deck = "\n".join([
        f"* direct {kind} trial of imshift_lclatch at offset {offset:.4g} ns", ch.header(TT), f".include {netlist}",
        ch.supplies(TT), f"VD D 0 {ramp(d_mid, 1 - new, new)}", f"VG G 0 {ramp(g_mid, 1, 0)}",
        "XDUT D G Q VDD VDDH VSS imshift_lclatch", f"CLOAD Q 0 {latch.CONSTRAINT_LOAD_PF:g}p",
        ".control", "set num_threads=1", f"tran 1p {stop:.6g}n 0 5p",
        f"meas tran qend find v(Q) at={stop - 0.01:.6g}n",
        f"meas tran qmax max v(Q) from={min(d_mid, g_mid):.6g}n to={stop - 0.01:.6g}n",
        f"meas tran tq when v(Q)={vout / 2:g} rise=LAST",
        'echo "result qend $&qend"', 'echo "result qmax $&qmax"', 'echo "result tq $&tq"', 'echo "result done 1"',
        ".endc", ".end"]) + "\n"
    raw = ch.run(deck, ["qend", "qmax", "tq"], tmp_path / f"{kind}_{offset:.4f}", optional=("tq",))
    delay = (raw["tq"] * 1e9 - d_mid) if "tq" in raw else math.inf
    return raw["qend"], raw["qmax"], delay


def stated(kind):
    path = ROOT / TT.lib
    if not path.is_file():
        raise values.ValuesError(f"{path} does not exist: run make signoff first")
    cell = liberty.read(path.read_text()).one("cell", CELL.name)
    timing = next(timing for timing in cell.one("pin", "D").find("timing")
                  if timing.attribute("timing_type") == f"{kind}_falling")
    group = timing.one("rise_constraint")
    return liberty.floats(group.complex["values"][0][0], "values")[0]


def test_setup_at_tt_against_direct_transients(tmp_path):
    netlist = values.Run(ROOT).netlist(CELL.name)
    value = stated("setup")
    far = direct(tmp_path, netlist, "setup", 4.0)
    at = direct(tmp_path, netlist, "setup", value)
    inside = direct(tmp_path, netlist, "setup", value - latch.RESOLUTION_NS)
    assert far[0] > 0.9 * TT.vddh
    assert at[0] > 0.9 * TT.vddh and at[2] <= (1 + latch.PUSH_OUT) * far[2]
    assert inside[0] < 0.9 * TT.vddh or inside[2] > (1 + latch.PUSH_OUT) * far[2]


def test_hold_at_tt_against_direct_transients(tmp_path):
    netlist = values.Run(ROOT).netlist(CELL.name)
    value = stated("hold")
    at = direct(tmp_path, netlist, "hold", value)
    inside = direct(tmp_path, netlist, "hold", value - latch.RESOLUTION_NS)
    assert at[0] < 0.1 * TT.vddh and at[1] <= 0.1 * TT.vddh
    assert inside[1] > 0.1 * TT.vddh
