import re
from pathlib import Path

import pytest

from imshift import decks

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "decks"


def test_committed_table():
    table = decks.load(ROOT / decks.TABLE)
    assert {short: converter.cell for short, converter in table.items()} == {
        "dvf4": "imshift_dvf4", "std": "imshift_std", "dvf4en": "imshift_dvf4en", "pass": "imshift_pass",
        "halflatch": "imshift_halflatch", "down": "imshift_down"}
    assert [converter.enable for converter in table.values()] == [None, None, "EN", None, None, None]
    assert [converter.direction for converter in table.values()] == ["up"] * 5 + ["down"]
    dvf4 = table["dvf4"]
    assert dvf4.path("pdp") == Path("benches/dvf4_pdp.sp")
    assert dvf4.path("supply") == Path("benches/dvf4.sp")
    assert (dvf4.kind_of("dvf4_pdp"), dvf4.kind_of("dvf4"), dvf4.kind_of("std_pdp")) == ("pdp", "supply", None)


def test_of_cell():
    assert decks.of_cell("imshift_std", ROOT / decks.TABLE).bench("pdp") == "std_pdp"
    with pytest.raises(decks.DeckError, match="0 converters of cell imshift_nokit"):
        decks.of_cell("imshift_nokit", ROOT / decks.TABLE)


def test_no_figure_in_both_kinds():
    for figures in (decks.FIGURES, decks.ENABLE_FIGURES, decks.DOWN_FIGURES):
        assert not set(figures["pdp"]) & set(figures["supply"])


def test_enable_cell_prints_its_own_supply_figures():
    table = decks.load(ROOT / decks.TABLE)
    assert table["dvf4en"].figures("pdp") == table["dvf4"].figures("pdp")
    assert "static_max_na" in table["dvf4en"].figures("supply")
    assert "static_max_na" not in table["dvf4"].figures("supply")


def test_down_shifter_searches_the_core_supply():
    table = decks.load(ROOT / decks.TABLE)
    assert table["down"].figures("pdp") == table["dvf4"].figures("pdp")
    assert "vdd_min_mv" in table["down"].figures("supply")
    assert "vddl_min_mv" not in table["down"].figures("supply")


@pytest.mark.parametrize("case, message", [
    ("no_supply.toml", "converter dvf4 names no supply deck"),
    ("garbled.toml", "cannot be read"),
    ("unknown_key.toml", "unknown keys noise"),
    ("same_deck.toml", "deck dvf4_pdp is already the pdp deck of dvf4"),
    ("not_a_table.toml", "converter dvf4 is not a table"),
    ("path_name.toml", "pdp = 'benches/dvf4_pdp.sp' is not a lower-case name"),
    ("empty.toml", "names no converter"),
    ("missing.toml", "cannot be read: No such file"),
    ("enable_lower.toml", "enable = 'en' is not an upper-case pin name"),
    ("direction_sideways.toml", "direction = 'sideways' is not one of up, down"),
    ("down_with_enable.toml", "a level-down shifter with an enable has no deck"),
])
def test_refused_table(case, message):
    with pytest.raises(decks.DeckError, match=re.escape(message)):
        decks.load(CASES / case)


def test_two_entries_of_one_cell_are_refused():
    assert len(decks.load(CASES / "two_of_a_cell.toml")) == 2
    with pytest.raises(decks.DeckError, match="2 converters of cell imshift_dvf4"):
        decks.of_cell("imshift_dvf4", CASES / "two_of_a_cell.toml")
