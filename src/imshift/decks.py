"""The converters' decks: benches/NAME_pdp.sp, the paper's bench, and benches/NAME.sp, the cell's
static and reverse current and its lowest input supply."""
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE = Path("benches/converters.toml")
BENCHES = Path("benches")

# what each kind of deck prints, in order
FIGURES = {
    "pdp": ("rise_ps", "fall_ps", "delay_ps", "direct_rise_ps", "direct_fall_ps", "energy_fj", "cell_energy_fj",
            "power_uw", "pdp_aj"),
    "supply": ("static_a0_na", "static_a1_na", "reverse_na", "reverse_signed_na", "vddl_min_mv"),
}
KINDS = tuple(FIGURES)
# the supply deck of a converter with an enable: the worst of the four (A, EN) states, and the
# state with VDD at 0 V and EN low
ENABLE_FIGURES = {**FIGURES, "supply": ("static_max_na", "reverse_na", "reverse_signed_na", "static_off_na",
                                        "x_off_mv", "vddl_min_mv")}
# the supply deck of a level-down shifter searches the core supply, on which X swings
DOWN_FIGURES = {**FIGURES, "supply": ("static_a0_na", "static_a1_na", "reverse_na", "reverse_signed_na",
                                      "vdd_min_mv")}
DIRECTIONS = ("up", "down")


class DeckError(RuntimeError):
    """The deck table is missing, garbled or names a deck twice."""


@dataclass(frozen=True)
class Converter:
    short: str
    cell: str
    benches: dict
    enable: str = None
    direction: str = "up"

    def figures(self, kind):
        """What the converter's deck of this kind prints, in order."""
        if self.direction == "down":
            return DOWN_FIGURES[kind]
        return (ENABLE_FIGURES if self.enable else FIGURES)[kind]

    def bench(self, kind):
        return self.benches[kind]

    def path(self, kind):
        return BENCHES / f"{self.benches[kind]}.sp"

    def kind_of(self, bench):
        """The kind of one of this converter's benches; None for a bench of another cell."""
        return next((kind for kind, name in self.benches.items() if name == bench), None)


def load(path=TABLE):
    """{short name: Converter} in the table's order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise DeckError(f"{path} cannot be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DeckError(f"{path} cannot be read: {error}") from None
    if not data:
        raise DeckError(f"{path} names no converter")

    found = {}
    seen = {}
    for short, entry in data.items():
        where = f"{path}: converter {short}"
        if not isinstance(entry, dict):
            raise DeckError(f"{where} is not a table")
        unknown = sorted(set(entry) - {"cell", "enable", "direction", *KINDS})
        if unknown:
            raise DeckError(f"{where} has unknown keys {', '.join(unknown)}")
        for key in ("cell", *KINDS):
            if key not in entry:
                raise DeckError(f"{where} names no {key} {'deck' if key in KINDS else 'name'}")
            if not isinstance(entry[key], str) or not re.fullmatch(r"[a-z][a-z0-9_]*", entry[key]):
                raise DeckError(f"{where}: {key} = {entry[key]!r} is not a lower-case name")
        for kind in KINDS:
            bench = entry[kind]
            if bench in seen:
                raise DeckError(f"{where}: deck {bench} is already the {seen[bench]}")
            seen[bench] = f"{kind} deck of {short}"
        enable = entry.get("enable")
        if enable is not None and (not isinstance(enable, str) or not re.fullmatch(r"[A-Z][A-Z0-9]*", enable)):
            raise DeckError(f"{where}: enable = {enable!r} is not an upper-case pin name")
        direction = entry.get("direction", "up")
        if direction not in DIRECTIONS:
            raise DeckError(f"{where}: direction = {direction!r} is not one of {', '.join(DIRECTIONS)}")
        if direction == "down" and enable is not None:
            raise DeckError(f"{where}: a level-down shifter with an enable has no deck")
        found[short] = Converter(short, entry["cell"], {kind: entry[kind] for kind in KINDS}, enable, direction)
    return found


def of_cell(cell, path=TABLE):
    """The decks of one converter by its cell name."""
    table = load(path)
    found = [converter for converter in table.values() if converter.cell == cell]
    if len(found) != 1:
        raise DeckError(f"{path} has {len(found)} converters of cell {cell}, not one")
    return found[0]
