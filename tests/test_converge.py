import math
import re
from pathlib import Path

import pytest

from imshift import build, characterise, converge
from imshift.converge import ConvergeError, Outcome
from imshift.transient import Transient, TransientError
from test_benches import (HEADER, MODELS, OPERATING_POINTS, SIGNOFF, load, ngspice, reference_control,
                          signed)

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = converge.REFERENCE.label()
FAST = Transient(1, 100, trtol=1, chgtol=1e-16)
SLOW = Transient(1, 20, trtol=1, chgtol=1e-16)

FIGURES = {("dvf4", "tt", "rise_ps"): 400.0, ("dvf4", "tt", "energy_fj"): 480.0,
           ("dvf4", "tt", "vddl_min_mv"): 840.0, ("dvf4", "tt", "static_a0_na"): 0.0624259}


def outcomes(candidates, reference=FIGURES):
    """{label: Outcome}: the reference, then each (setting, seconds, changes to the reference's figures)."""
    found = {REFERENCE: Outcome(converge.REFERENCE, 100.0, dict(reference))}
    for setting, seconds, changes in candidates:
        found[setting.label()] = Outcome(setting, seconds, {**reference, **changes})
    return found


# the pick

@pytest.mark.parametrize("shift_ps, taken", [(0.999, True), (-0.999, True), (1.001, False), (-1.001, False)])
def test_delay_bound(shift_ps, taken):
    found = outcomes([(FAST, 10.0, {("dvf4", "tt", "rise_ps"): 400.0 + shift_ps})])
    assert converge.pick(found) == (FAST.label() if taken else REFERENCE)


@pytest.mark.parametrize("share, taken", [(0.004999, True), (-0.004999, True), (0.005001, False), (-0.005001, False)])
def test_energy_bound(share, taken):
    found = outcomes([(FAST, 10.0, {("dvf4", "tt", "energy_fj"): 480.0 * (1 + share)})])
    assert converge.pick(found) == (FAST.label() if taken else REFERENCE)


@pytest.mark.parametrize("name, value", [("vddl_min_mv", 850.0), ("vddl_min_mv", 830.0),
                                         ("static_a0_na", 0.0624258), ("static_a0_na", 0.062426)])
def test_lowest_supply_and_static_must_be_equal(name, value):
    found = outcomes([(FAST, 10.0, {("dvf4", "tt", name): value})])
    assert converge.pick(found) == REFERENCE


def test_figure_not_printed_is_refused():
    found = outcomes([(FAST, 10.0, {})])
    del found[FAST.label()].figures[("dvf4", "tt", "vddl_min_mv")]
    assert converge.pick(found) == REFERENCE
    found[FAST.label()].figures[("dvf4", "tt", "vddl_min_mv")] = None
    assert converge.pick(found) == REFERENCE


@pytest.mark.parametrize("fast_seconds, slow_seconds", [(10.0, 20.0), (20.0, 10.0)])
def test_fastest_admissible_is_chosen_in_either_order(fast_seconds, slow_seconds):
    found = outcomes([(FAST, fast_seconds, {}), (SLOW, slow_seconds, {})])
    assert converge.pick(found) == (FAST if fast_seconds < slow_seconds else SLOW).label()
    # the order of the table does not decide
    assert converge.pick(dict(reversed(list(found.items())))) == converge.pick(found)


def test_faster_refused_setting_is_passed_over():
    found = outcomes([(FAST, 5.0, {("dvf4", "tt", "rise_ps"): 402.0}), (SLOW, 50.0, {})])
    assert converge.pick(found) == SLOW.label()


def test_missing_reference_fails():
    found = outcomes([(FAST, 10.0, {})])
    del found[REFERENCE]
    with pytest.raises(ConvergeError, match="no reference run"):
        converge.pick(found)


def test_empty_reference_fails():
    with pytest.raises(ConvergeError, match="printed no figure"):
        converge.pick(outcomes([(FAST, 10.0, {})], reference={}))


@pytest.mark.parametrize("value", [math.nan, math.inf, "480.0", True])
def test_garbled_figure_fails(value):
    with pytest.raises(ConvergeError, match="not a finite number"):
        converge.pick(outcomes([(FAST, 10.0, {("dvf4", "tt", "energy_fj"): value})]))
    with pytest.raises(ConvergeError, match="not a finite number"):
        converge.pick(outcomes([(FAST, 10.0, {})], reference={**FIGURES, ("dvf4", "tt", "energy_fj"): value}))


def test_reference_figure_not_printed_fails():
    with pytest.raises(ConvergeError, match="reference"):
        converge.pick(outcomes([(FAST, 10.0, {})], reference={**FIGURES, ("dvf4", "tt", "rise_ps"): None}))


@pytest.mark.parametrize("name, kind", [
    ("rise_ps", "delay"), ("direct_fall_ps", "delay"), ("A-X slew 0.02 ns load 2 fF rise transition_ps", "delay"),
    ("energy_fj", "energy"), ("pdp_aj", "energy"), ("power_uw", "energy"), ("cap A rise_pf", "energy"),
    ("A-X slew 1 ns load 100 fF fall energy_pj", "energy"), ("vddl_min_mv", "supply"), ("vdd_min_mv", "supply"),
    ("static_a0_na", "static"), ("x_off_mv", "static"), ("reverse_signed_na", "static")])
def test_figure_kind(name, kind):
    assert converge.figure_kind(name) == kind


def test_largest_differences():
    found = outcomes([(FAST, 10.0, {("dvf4", "tt", "rise_ps"): 399.5, ("dvf4", "tt", "energy_fj"): 481.2})])
    worst = converge.largest(found[FAST.label()], found[REFERENCE])
    assert worst["delay_ps"] == pytest.approx(0.5)
    assert worst["energy_pct"] == pytest.approx(0.25)
    assert worst["supply_equal"] and worst["static_equal"]


def test_saved_outcomes_read_back(tmp_path):
    found = outcomes([(FAST, 10.0, {("dvf4", "tt", "rise_ps"): 399.5})])
    converge.save("pdp", found, tmp_path)
    again = converge.load("pdp", tmp_path)
    assert again.keys() == found.keys()
    assert again[FAST.label()].setting == FAST
    assert again[FAST.label()].figures == found[FAST.label()].figures


@pytest.mark.parametrize("text", ["{", '{"cap1_trtol1": {"setting": {"first_ps": -1}, "seconds": 1, "figures": []}}',
                                  '{"cap1_trtol1": {"seconds": 1, "figures": []}}'])
def test_garbled_saved_outcomes_fail(tmp_path, text):
    (tmp_path / "pdp.json").write_text(text)
    with pytest.raises(ConvergeError, match="cannot be read"):
        converge.load("pdp", tmp_path)


def test_missing_saved_outcomes_fail(tmp_path):
    with pytest.raises(ConvergeError, match="does not exist"):
        converge.load("pdp", tmp_path)


# the settings

def test_tran_and_option_lines():
    assert FAST.tran("47n") == "tran 1p 47n 0 100p"
    assert FAST.option() == ".option trtol=1 chgtol=1e-16"
    assert Transient(10, 10).option() == ""
    assert Transient(1, 50, trtol=1, method="gear").option() == ".option trtol=1 method=gear"


def test_cap_set_by_the_run():
    assert Transient(1).tran("12n", 4) == "tran 1p 12n 0 4p"
    assert Transient(1, 50).tran("12n", 4) == "tran 1p 12n 0 50p"
    with pytest.raises(TransientError, match="no step cap"):
        Transient(1).tran("12n")


@pytest.mark.parametrize("arguments", [dict(first_ps=0), dict(first_ps=1, cap_ps=-5), dict(first_ps=1, trtol=math.nan),
                                       dict(first_ps=1, chgtol="1e-16"), dict(first_ps=1, method="euler")])
def test_refused_settings(arguments):
    with pytest.raises(TransientError):
        Transient(**arguments)


def test_characteriser_deck_carries_its_setting(tmp_path):
    cell = characterise.cell_of(build.CELLS["imshift_std"])
    corner = characterise.corners()[0]
    deck, _, _ = characterise.point_deck(cell, corner, tmp_path / "std.spice", "A", "X", "positive_unate", {},
                                         0.02, 0.002, transient=FAST)
    assert re.search(r"^\.option trtol=1 chgtol=1e-16$", deck, re.MULTILINE)
    assert re.search(r"^tran 1p \S+n 0 100p$", deck, re.MULTILINE)


# the committed page against the settings in use

def chosen_rows(text):
    """(deck kind, chosen setting, in use) of each row of the page's table of chosen settings."""
    start = text.index("Chosen settings\n---------------")
    table = text[start:text.index("\n\n", text.index("* - ", start))]
    rows = []
    for line in table.splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):])
    return [tuple(row[:3]) for row in rows[1:]]


def test_settings_in_use_are_the_pages_choice():
    text = (ROOT / converge.PAGE).read_text()
    rows = chosen_rows(text)
    current = converge.in_use()
    assert [row[0] for row in rows] == [converge.SECTIONS[section] for section in converge.SECTIONS]
    for section, (_, chosen, use) in zip(converge.SECTIONS, rows):
        assert use == "yes", f"{section}: the page chose {chosen}, and {current[section].describe()} is in use"
        assert chosen == current[section].describe()


def test_decks_carry_their_setting():
    writer = converge.converter_deck()
    pdp = writer.pdp_deck("imshift_dvf4", transient=FAST)
    assert re.search(r"^\.option trtol=1 chgtol=1e-16\n\.control$", pdp, re.MULTILINE)
    assert re.findall(r"^\s*tran .*$", pdp, re.MULTILINE) == ["tran 1p $&t_stop 0 100p"]
    for enable, direction in ((None, "up"), ("EN", "up"), (None, "down")):
        supply = writer.supply_deck("imshift_x", enable, direction, transient=FAST)
        assert re.search(r"^\.option trtol=1 chgtol=1e-16\n\.control$", supply, re.MULTILINE)
        assert re.findall(r"^\s*tran .*$", supply, re.MULTILINE) == ["  tran 1p 47n 0 100p"]


def test_each_converter_deck_has_a_setting():
    writer = converge.converter_deck()
    assert set(writer.SETTINGS) == set(converge.DECK_SECTIONS)
    assert writer.setting_kind("pdp", "EN") == "pdp"
    assert writer.setting_kind("supply", "EN") == "enable"
    assert writer.setting_kind("supply", None, "down") == "down_supply"


# signoff's figures at the chosen settings against the reference at one point: DVF4 at tt. The delay
# and the energy are in tests/test_benches.py (test_delay_against_the_reference and
# test_energy_against_two_edges), whose one rise and one fall run at the reference setting.

SWING = """
Vl l 0 {vdd}
Vh h 0 3.3
Va a 0 pulse(0 {vdd} 1n 20p 20p 25n 100n)
XS a x l h 0 imshift_dvf4
Vload load 0 3.3
{load}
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
def test_lowest_supply_against_the_reference(tmp_path, below, swings):
    # at the deck's figure X swings from rail to rail at the reference setting, and 10 mV below it does not
    vdd = (signed("dvf4", "supply", "vddl_min_mv") - below) / 1000
    text = (HEADER.format(title=f"X at VDD {vdd} V", models=MODELS, netlist=SIGNOFF.netlist("imshift_dvf4"))
            + SWING.format(vdd=vdd, load=load("L", "y", "x", "load"), **reference_control(stop="47n")))
    found = ngspice(tmp_path, "swing.sp", text)
    assert (found["high"] >= 0.9 * 3.3 and found["low"] <= 0.1 * 3.3) == swings


def test_static_against_the_reference(tmp_path):
    # The deck's static figures are operating points, which no transient setting touches, so the
    # reference is an operating point too, written apart from the deck: equal to the printed digits.
    # The two input states differ by over a third, so a swap shows.
    text = (HEADER.format(title="static current at two operating points", models=MODELS,
                          netlist=SIGNOFF.netlist("imshift_dvf4"))
            + OPERATING_POINTS.format(cell="imshift_dvf4", load=load("L", "y", "ox", "load")))
    found = ngspice(tmp_path, "op.sp", text)
    assert abs(found["low_na"] - found["high_na"]) > 0.25 * max(found["low_na"], found["high_na"])
    assert signed("dvf4", "supply", "static_a0_na") == pytest.approx(found["low_na"], rel=1e-4)
    assert signed("dvf4", "supply", "static_a1_na") == pytest.approx(found["high_na"], rel=1e-4)
