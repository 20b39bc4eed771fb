import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "converter_deck.py"

# benches/ is no package, so the generator is loaded from its path
spec = importlib.util.spec_from_file_location("converter_deck", SCRIPT)
converter_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter_deck)


@pytest.mark.parametrize("short, cell", sorted(converter_deck.CONVERTERS.items()))
def test_committed_deck_is_what_the_generator_writes(short, cell):
    assert (ROOT / "benches" / f"{short}.sp").read_text() == converter_deck.deck(cell)


def test_vectors_are_seed_one():
    pattern = converter_deck.bits()
    assert len(pattern) == 100
    assert pattern == converter_deck.bits()
    assert 0 < sum(pattern) < 100


def test_first_edges_follow_the_driver_inversion():
    # the vector falls at period 3, so A and X rise there; it rises at period 5
    assert converter_deck.first_edges([1, 1, 1, 0, 0, 1]) == (3, 5)


def test_first_edges_need_both():
    with pytest.raises(SystemExit):
        converter_deck.first_edges([0, 0, 1, 1, 1])


def test_transitions_count_changes():
    assert converter_deck.transitions([0, 1, 1, 0, 1]) == 3
