import os
import re

import pytest

from test_benches import (CONVERTERS, DELAYS, HEADER, MODELS, ROOT, SIGNOFF, ngspice, pick_lines,
                          reference_control, run_control, signed)

DOWN = CONVERTERS["down"]
# the load cell as signoff extracted it for its runs of the down decks
LOAD = "sg13g2_inv_1"


def test_paper_bench_turned_round():
    text = (ROOT / DOWN.path("pdp")).read_text()
    assert len(re.findall(r"^XDUT a x cell_l cell_h 0 imshift_down$", text, re.MULTILINE)) == 1
    # the driver is four unit hv inverters on VDDH, the load four sg13g2_inv_1 on VDD
    assert len(re.findall(r"^XDRV\dN a vec 0 0 sg13_hv_nmos w=0.74u l=0.45u", text, re.MULTILINE)) == 4
    assert len(re.findall(r"^XDRV\dP a vec drv drv sg13_hv_pmos w=1.80u l=0.45u", text, re.MULTILINE)) == 4
    assert len(re.findall(r"^XL\d y\d x load 0 sg13g2_inv_1$", text, re.MULTILINE)) == 4
    assert re.search(r"^Vdrv drv 0 \{vddh\}$", text, re.MULTILINE)
    assert re.search(r"^Vload load 0 \{vdd\}$", text, re.MULTILINE)
    assert re.search(r"^Etrans x_b 0 a_b 0 \{vdd/vddh\}$", text, re.MULTILINE)


@pytest.mark.parametrize("a0, a1, signed, clipped", [
    (0.5, 2.0, 2.0, 2.0), (2.0, 0.5, 2.0, 2.0), (-0.5, -2.0, -0.5, 0.0), (-2.0, -0.5, -0.5, 0.0)])
def test_reverse_pick_in_either_order(tmp_path, a0, a1, signed, clipped):
    lines = f"let reverse_a0 = {a0}\nlet reverse_a1 = {a1}\n" + pick_lines("down.sp")
    found = run_control(tmp_path, lines, ["reverse_signed_na", "reverse_na"])
    assert found == {"reverse_signed_na": pytest.approx(signed), "reverse_na": pytest.approx(clipped)}


# The lowest-supply search on a stand-in cell whose X follows A on the VDD level only while VDD lies
# above a pass level: the search must land on the lowest 10 mV step above that level.
STAND_IN = """.subckt imshift_down A X VDD VDDH VSS
Bx X VSS v = (v(A) > 1.65 ? 1 : 0) * (v(VDD) > {level} ? v(VDD) : 0)
Rx X VSS 1meg
.ends
"""


def search(tmp_path, level, vdd=1.2):
    deck = (ROOT / DOWN.path("supply")).read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    title, body = deck.split("\n", 1)
    text = (f"{title}\n.param vdd={vdd}\n.param vddh=3.3\n.lib {MODELS}/cornerMOSlv.lib mos_tt\n"
            + STAND_IN.format(level=level) + body)
    found = ngspice(tmp_path, "search.sp", text)
    return found.get("vdd_min_mv")


@pytest.mark.parametrize("level, lowest", [(0.749, 750), (0.751, 760), (0.799, 800), (0.801, 810)])
def test_search_lands_one_step_above_the_pass_level(tmp_path, level, lowest):
    # 0.8 V is a 100 mV step and 0.75 V a 10 mV one, so both strides meet their boundary
    assert search(tmp_path, level) == pytest.approx(lowest)


@pytest.mark.parametrize("level", [1.201, 2.0])
def test_search_that_never_swings_prints_nothing(tmp_path, level):
    # failing at the corner's own vdd must not report it
    assert search(tmp_path, level) is None


# signoff's figures at tt against second computations on the netlist it simulated

def test_direct_and_subtracted_delay_agree():
    # the subtracted delays carry the driver and the load: at tt the rise differs from the direct one
    # by 26 % and the fall by 11 %, while a swap of the edges would be a factor of about 2.5
    figures = {name: signed("down", "pdp", name) for name in ("rise_ps", "fall_ps", "direct_rise_ps", "direct_fall_ps")}
    assert figures["rise_ps"] == pytest.approx(figures["direct_rise_ps"], rel=0.35)
    assert figures["fall_ps"] == pytest.approx(figures["direct_fall_ps"], rel=0.35)
    assert figures["fall_ps"] > 1.5 * figures["rise_ps"]


# one rise and one fall of A on the turned-round bench, base subtracted, written apart from the deck and
# run at the convergence table's reference setting
EDGES = """
.include {load_cell}
Vvec vec 0 pwl(0 3.3 4n 3.3 4.02n 0 8n 0 8.02n 3.3)
Vdrv drv 0 3.3
{driver}
Vcell_l cell_l 0 1.2
Vcell_h cell_h 0 3.3
XDUT a x cell_l cell_h 0 imshift_down
Vload load 0 1.2
{load}
Vdrv_b drv_b 0 3.3
{driver_b}
Etrans x_b 0 a_b 0 {{1.2/3.3}}
Vload_b load_b 0 1.2
{load_b}
{option}.control
set num_threads=1
{tran}
meas tran q_drv integ i(vdrv) from=2n to=12n
meas tran q_cell_l integ i(vcell_l) from=2n to=12n
meas tran q_cell_h integ i(vcell_h) from=2n to=12n
meas tran q_load integ i(vload) from=2n to=12n
meas tran q_drv_b integ i(vdrv_b) from=2n to=12n
meas tran q_load_b integ i(vload_b) from=2n to=12n
let edges_fj = -(3.3 * (q_drv - q_drv_b + q_cell_h) + 1.2 * (q_cell_l + q_load - q_load_b)) / 2 * 1e15
echo "edges_fj = $&edges_fj"
{delays}.endc
.end
"""


def driver(tag, out, supply):
    return "".join(f"X{tag}{k}N {out} vec 0 0 sg13_hv_nmos w=0.74u l=0.45u ng=1\n"
                   f"X{tag}{k}P {out} vec {supply} {supply} sg13_hv_pmos w=1.80u l=0.45u ng=1\n"
                   for k in range(1, 5))


def load(tag, out, node, supply):
    return "".join(f"X{tag}{k} {out}{k} {node} {supply} 0 sg13g2_inv_1\n" for k in range(1, 5))


@pytest.fixture(scope="module")
def edges(tmp_path_factory):
    text = (HEADER.format(title="one rise and one fall", models=MODELS, netlist=SIGNOFF.netlist("imshift_down"))
            + EDGES.format(load_cell=SIGNOFF.netlist(LOAD), driver=driver("DRV", "a", "drv"),
                           driver_b=driver("DRVB", "a_b", "drv_b"), load=load("L", "y", "x", "load"),
                           load_b=load("LB", "yb", "x_b", "load_b"), delays=DELAYS.format(half=0.6),
                           **reference_control()))
    return ngspice(tmp_path_factory.mktemp("down_edges"), "edges.sp", text)


def test_energy_against_two_edges(edges):
    # the static current (0.13 nA at tt) adds under 0.01 fJ a transition, so no correction is made;
    # 2 % catches a factor of 2 and a left-out supply, the load's and the cell's VDD each being over
    # 10 % of the total
    assert signed("down", "pdp", "energy_fj") == pytest.approx(edges["edges_fj"], rel=0.02)


def test_delay_against_the_reference(edges):
    # as for the up converters: 2 ps, where the fall is over 100 ps slower than the rise
    assert edges["fall_ps"] - edges["rise_ps"] > 100
    assert signed("down", "pdp", "rise_ps") == pytest.approx(edges["rise_ps"], abs=2.0)
    assert signed("down", "pdp", "fall_ps") == pytest.approx(edges["fall_ps"], abs=2.0)


OPERATING_POINTS = """
.include {load_cell}
Vol ol 0 1.2
Voh oh 0 3.3
Voa oa 0 0
XO oa ox ol oh 0 imshift_down
Vload load 0 1.2
{load}
.control
set num_threads=1
op
let low_na = -(i(vol) + i(voh) + i(voa)) * 1e9
let low_into_vdd_na = i(vol) * 1e9
set low = "$&low_na"
set low_into_vdd = "$&low_into_vdd_na"
alter voa dc = 3.3
op
let high_na = -(i(vol) + i(voh) + i(voa)) * 1e9
let high_into_vdd_na = i(vol) * 1e9
let low_na = $low
let low_into_vdd_na = $low_into_vdd
echo "low_na = $&low_na"
echo "high_na = $&high_na"
echo "low_into_vdd_na = $&low_into_vdd_na"
echo "high_into_vdd_na = $&high_into_vdd_na"
.endc
.end
"""


def test_static_and_reverse_against_operating_points(tmp_path_factory):
    # The load stays on its own source, but with A high X holds the four lv gates of the load at VDD,
    # and their gate leakage comes through the cell: at tt 0.147 nA with the load against 0.063 nA
    # with X open.
    text = (HEADER.format(title="static current at two operating points", models=MODELS,
                          netlist=SIGNOFF.netlist("imshift_down"))
            + OPERATING_POINTS.format(load_cell=SIGNOFF.netlist(LOAD), load=load("L", "y", "ox", "load")))
    found = ngspice(tmp_path_factory.mktemp("down_op"), "op.sp", text)
    assert signed("down", "supply", "static_a0_na") == pytest.approx(found["low_na"], rel=0.1)
    assert signed("down", "supply", "static_a1_na") == pytest.approx(found["high_na"], rel=0.1)
    worse = max(found["low_into_vdd_na"], found["high_into_vdd_na"])
    assert signed("down", "supply", "reverse_signed_na") == pytest.approx(worse, rel=0.1)


# the lowest core supply against two direct transients on the extracted netlist at the convergence
# table's reference setting: at the deck's figure X swings, and 10 mV below it does not
SWING = """
.include {load_cell}
Vl l 0 {vdd}
Vh h 0 3.3
Va a 0 pulse(0 3.3 1n 20p 20p 25n 100n)
XS a x l h 0 imshift_down
XL1 y1 x l 0 sg13g2_inv_1
XL2 y2 x l 0 sg13g2_inv_1
XL3 y3 x l 0 sg13g2_inv_1
XL4 y4 x l 0 sg13g2_inv_1
{option}.control
set num_threads=1
{tran}
meas tran high max v(x) from=1n to=21n
meas tran low min v(x) from=26n to=46n
echo "high = $&high"
echo "low = $&low"
.endc
.end
"""


@pytest.mark.parametrize("below, swings", [(0, True), (10, False)])
def test_lowest_supply_against_direct_runs(tmp_path_factory, below, swings):
    vdd = (signed("down", "supply", "vdd_min_mv") - below) / 1000
    text = (HEADER.format(title=f"X at VDD {vdd} V", models=MODELS, netlist=SIGNOFF.netlist("imshift_down"))
            + SWING.format(load_cell=SIGNOFF.netlist(LOAD), vdd=vdd, **reference_control(stop="47n")))
    found = ngspice(tmp_path_factory.mktemp(f"down_swing_{below}"), "swing.sp", text)
    assert (found["high"] >= 0.9 * vdd and found["low"] <= 0.1 * vdd) == swings
