import re
import subprocess

import pytest

from imshift import characterise
from test_benches import ROOT, SIGNOFF, pick_lines, reference_control, run_control

CELL = "imshift_lclatch"
DECK = ROOT / "benches" / "lclatch.sp"
CORNERS = {corner.name: corner for corner in characterise.corners(ROOT / "signoff" / "imshift.toml", ROOT)}


def signed(name, corner):
    """signoff's figure of the lclatch deck at one corner."""
    return SIGNOFF.figure(f"lclatch.{name}", corner)


def head(title, corner, netlist):
    return "\n".join([f"* {title}", characterise.header(corner), f".param vdd={corner.vdd:g}",
                      f".param vddh={corner.vddh:g}", f".include {netlist}"])


def load(node, supply):
    return "".join(f"XL{k}N y{k} {node} 0 0 sg13_hv_nmos w=0.74u l=0.45u ng=1\n"
                   f"XL{k}P y{k} {node} {supply} {supply} sg13_hv_pmos w=1.80u l=0.45u ng=1\n"
                   for k in range(1, 5))


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in points) + ")"


def edges(level, times, start):
    """PWL points of a source that starts at start and flips at each time, with 20 ps edges."""
    points, now = [(0, start)], start
    for time in times:
        points += [(time, now), (time + 0.02, level - now)]
        now = level - now
    return points


# the deck's picks on given state figures

STATES = ("d0g1", "d1g1", "d0g0q0", "d1g0q0", "d1g0q1", "d0g0q1")


def state_lines(static, reverse):
    return "".join(f'set static_{state} = "{value}"\n' for state, value in static.items()) + "".join(
        f'set reverse_{state} = "{value}"\n' for state, value in reverse.items())


@pytest.mark.parametrize("worst", STATES)
def test_static_pick_takes_the_worst_state(tmp_path, worst):
    # the worst state in each place, the others unequal and in rising, then falling, order
    for others in ((1.0, 2.0, 3.0, 4.0, 4.5), (4.5, 4.0, 3.0, 2.0, 1.0)):
        rest = iter(others)
        static = {state: 5.0 if state == worst else next(rest) for state in STATES}
        reverse = {state: -value for state, value in static.items()}
        lines = state_lines(static, reverse) + pick_lines("lclatch.sp")
        found = run_control(tmp_path, lines, ["static_max_na", "reverse_signed_na", "reverse_na"])
        assert found == {"static_max_na": pytest.approx(5.0), "reverse_signed_na": pytest.approx(-min(others)),
                         "reverse_na": pytest.approx(0.0)}


@pytest.mark.parametrize("worst", STATES)
def test_reverse_pick_takes_the_worst_state(tmp_path, worst):
    for others in ((-1.0, -2.0, -3.0, -4.0, -5.0), (-5.0, -4.0, -3.0, -2.0, -1.0)):
        rest = iter(others)
        reverse = {state: 0.5 if state == worst else next(rest) for state in STATES}
        lines = state_lines({state: 1.0 for state in STATES}, reverse) + pick_lines("lclatch.sp")
        found = run_control(tmp_path, lines, ["reverse_signed_na", "reverse_na"])
        assert found == {"reverse_signed_na": pytest.approx(0.5), "reverse_na": pytest.approx(0.5)}


@pytest.mark.parametrize("kind", ["static", "reverse"])
@pytest.mark.parametrize("state, value", [("d1g1", None), ("d0g0q1", None), ("d1g0q0", "abc"), ("d0g1", "")])
def test_pick_without_a_state_prints_no_figure(tmp_path, kind, state, value):
    # a state whose operating point left Q off its level sets no figure, as in the first case
    static = {name: 1.0 + k for k, name in enumerate(STATES)}
    reverse = {name: -1.0 - k for k, name in enumerate(STATES)}
    figures = static if kind == "static" else reverse
    if value is None:
        del figures[state]
    else:
        figures[state] = value
    deck = "picks\n.control\n" + state_lines(static, reverse) + pick_lines("lclatch.sp")
    names = ("static_max_na", "reverse_signed_na", "reverse_na")
    deck += "".join(f'echo "value {name} $&{name}"\n' for name in names)
    (tmp_path / "pick.sp").write_text(deck + ".endc\n.end\n")
    process = subprocess.run(["ngspice", "-b", "pick.sp"], cwd=tmp_path, capture_output=True, text=True)
    for name in ["static_max_na"] if kind == "static" else ["reverse_signed_na", "reverse_na"]:
        assert re.search(rf"^value {name}\s*$", process.stdout, re.MULTILINE), process.stdout


# The whole deck on a stand-in latch: Q follows D while G is high and VDD lies above a pass level,
# and holds otherwise through a keeper on Q, so the latch is bistable with G low as the cell is.
# The transparent stand-in ignores G, and with G low a drooping one moves Q towards D by a share of
# the way. Node s and the converters' nodes only give the deck's nodesets a place to land.
STAND_IN = """.subckt imshift_lclatch D G Q VDD VDDH VSS
Rs s VSS 1meg
Rdh dh VSS 1meg
Rdn dn VSS 1meg
Rdb db VSS 1meg
Rgh gh VSS 1meg
Rgn gn VSS 1meg
Rgb gb VSS 1meg
Rgt gt VSS 1meg
Bm VSS m i = 1m * ({open} ? (v(D) > 0.5 * v(VDD) ? 1 : 0) - v(m) : (v(Q) > 0.5 * v(VDDH) ? 1 : 0) - v(m))
Cm m VSS 1p
Bq VSS Q i = 1m * (v(VDDH) * (v(m) + {droop} * (v(G) > 0.5 * v(VDD) ? 0 : (v(D) > 0.5 * v(VDD) ? 1 : 0) - v(m)))
+ - v(Q))
.ends
"""
FOLLOWING = "v(G) > 0.5 * v(VDD) && v(VDD) > {level}"
TRANSPARENT = "v(VDD) > {level}"


def stand_in_run(tmp_path, level, opening=FOLLOWING, droop=0.0):
    title, body = DECK.read_text().split("\n", 1)
    text = "\n".join([title, characterise.header(CORNERS["tt"]), ".param vdd=1.2", ".param vddh=3.3",
                      STAND_IN.format(open=opening.format(level=level), droop=droop), body])
    text, _ = characterise.simulate(text, tmp_path)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


@pytest.mark.parametrize("level, lowest", [(0.749, 750), (0.751, 760), (0.799, 800), (0.801, 810)])
def test_search_lands_one_step_above_the_pass_level(tmp_path, level, lowest):
    # 0.8 V is a 100 mV step and 0.75 V a 10 mV one, so both strides meet their boundary
    found = stand_in_run(tmp_path, level)
    assert found["vddl_min_mv"] == pytest.approx(lowest)
    assert "static_max_na" in found and "gq_rise_ps" in found


@pytest.mark.parametrize("level", [1.201, 2.0])
def test_search_that_never_follows_prints_nothing(tmp_path, level):
    # failing at the corner's own vdd must not report it
    assert "vddl_min_mv" not in stand_in_run(tmp_path, level)


def test_search_of_a_latch_that_does_not_hold_prints_nothing(tmp_path):
    found = stand_in_run(tmp_path, 0.5, TRANSPARENT)
    assert "vddl_min_mv" not in found
    # Q cannot be held against D, so those operating points set no state and the static figures go
    # unprinted, and Q moves while G is low, before the G edges that the delays start from
    assert not {"static_max_na", "reverse_na", "reverse_signed_na", "gq_rise_ps", "gq_fall_ps"} & set(found)
    # its D-to-Q delays are still measured, with G high
    assert "dq_rise_ps" in found and "dq_fall_ps" in found


@pytest.mark.parametrize("droop, holds", [(0.09, True), (0.11, False)])
def test_hold_just_inside_and_past_its_tenth(tmp_path, droop, holds):
    # Q must stay within 10 % of VDDH of its level while D moves with G low, in the search and in
    # the operating points with Q against D
    found = stand_in_run(tmp_path, 0.751, droop=droop)
    assert ("vddl_min_mv" in found) == holds
    assert ("static_max_na" in found) == holds


# Second simulations on the netlist of signoff's last run. The hold runs at ss: Q is set high with G
# and D high, G falls and D toggles every 10 ns for 100 ns, then Q is set low through G with D low
# and held over the same toggling. Each hold ends with D low for 10 ns or more, so the cell sits in
# the deck's worst static state, G and D low, and its current is averaged over the hold's last 5 ns.
HOLD = """
Vl l 0 {vdd}
Vh h 0 {vddh}
Vd d 0 {d}
Vg g 0 {g}
XDUT d g q l h 0 imshift_lclatch
Vload load 0 {vddh}
{load}
.control
set num_threads=1
tran 10p 220n 0 10p
meas tran held_high min v(q) from=5n to=105n
meas tran held_low max v(q) from=120n to=220n
let supply = -(i(vl) + i(vh) + i(vd) + i(vg)) * 1e9
meas tran end_high_na avg supply from=100n to=105n
meas tran end_low_na avg supply from=215n to=220n
meas tran d1g1_na avg supply from=3n to=5n
echo "result held_high $&held_high"
echo "result held_low $&held_low"
echo "result end_high_na $&end_high_na"
echo "result end_low_na $&end_low_na"
echo "result d1g1_na $&d1g1_na"
echo "result done 1"
.endc
.end
"""


@pytest.fixture(scope="module")
def hold(tmp_path_factory):
    corner = CORNERS["ss"]
    d = edges(corner.vdd, [*range(10, 100, 10), *range(130, 210, 10)], corner.vdd)
    g = edges(corner.vdd, [5, 110, 120], corner.vdd)
    text = head("hold of Q with G low", corner, SIGNOFF.netlist(CELL)) + HOLD.format(
        vdd=corner.vdd, vddh=corner.vddh, d=pwl(d), g=pwl(g), load=load("q", "load"))
    names = ["held_high", "held_low", "end_high_na", "end_low_na", "d1g1_na"]
    return characterise.run(text, names, tmp_path_factory.mktemp("lclatch_hold")), corner


def test_hold_over_100_ns(hold):
    found, corner = hold
    assert found["held_high"] > 0.9 * corner.vddh
    assert found["held_low"] < 0.1 * corner.vddh


def test_static_against_the_end_of_the_hold(hold):
    # On the schematic at ss the deck's worst states (G and D low) drew 11.50 nA with Q low and
    # 11.47 nA with Q high, and the ends of these holds 11.66 and 11.60 nA, 1.4 % over, with G and
    # D high at 5.74 nA. 5 % catches a factor of 2 and a G-high state taken for the worst. A 100 ps
    # cap at ngspice's default tolerances read the hold's end 5 % high, hence the 10 ps cap.
    found, _ = hold
    worst = max(found["end_high_na"], found["end_low_na"])
    assert found["d1g1_na"] < 0.75 * worst
    assert signed("static_max_na", "ss") == pytest.approx(worst, rel=0.05)


# D-to-Q delays at tt, with G high throughout, at the convergence table's reference setting
DELAYS = """
Vl l 0 1.2
Vh h 0 3.3
Vd d 0 pwl(0 0 2n 0 2.02n 1.2 6n 1.2 6.02n 0)
Vg g 0 1.2
XDUT d g q l h 0 imshift_lclatch
Vload load 0 3.3
{load}
{option}.control
set num_threads=1
{tran}
meas tran t_d_r when v(d)=0.6 rise=1
meas tran t_q_r when v(q)=1.65 rise=1
meas tran t_d_f when v(d)=0.6 fall=1
meas tran t_q_f when v(q)=1.65 fall=1
let rise_ps = (t_q_r - t_d_r) * 1e12
let fall_ps = (t_q_f - t_d_f) * 1e12
echo "result rise_ps $&rise_ps"
echo "result fall_ps $&fall_ps"
echo "result done 1"
.endc
.end
"""


def test_delay_against_the_reference(tmp_path):
    # The deck's D edges follow 5 ns of steady input at a 200 ps cap, these 2 ns at 1 ps; on the
    # schematic at tt the two agreed within 0.2 ps (480.9 and 354.4 ps). Rise and fall differ by over
    # 100 ps, so a swapped edge shows, as does a factor of 2.
    text = head("D-to-Q delays", CORNERS["tt"], SIGNOFF.netlist(CELL)) + DELAYS.format(
        load=load("q", "load"), **reference_control(stop="10n"))
    found = characterise.run(text, ["rise_ps", "fall_ps"], tmp_path)
    assert found["rise_ps"] - found["fall_ps"] > 100
    assert signed("dq_rise_ps", "tt") == pytest.approx(found["rise_ps"], abs=2.0)
    assert signed("dq_fall_ps", "tt") == pytest.approx(found["fall_ps"], abs=2.0)
