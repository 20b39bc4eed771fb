"""Signoff's figures, the specification's bounds, the areas, the picks and the list-tables."""
import json
import math
from dataclasses import dataclass
from pathlib import Path

from .. import config, tech, values as values_
from .common import CONFIG, FIGURES, StudyError
from .simulation import kind_of


# signoff's figures

def spec_rows(path=CONFIG):
    """[[spec]] rows of the library's configuration and the files it includes: {name: row}."""
    try:
        return config.rows(path)
    except config.ConfigError as error:
        raise StudyError(str(error)) from None


def signoff_values(path):
    """spec/values.csv of a signoff run: {(row, corner): value}."""
    try:
        return values_.signoff_values(path)
    except values_.ValuesError as error:
        raise StudyError(str(error)) from None


def signoff_areas(path):
    """Slice areas that signoff's lvs reported, from report.json: {cell: um2}."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist: run make signoff first")
    try:
        figures = json.loads(path.read_text())["figures"]
        return {name[:-len(".area_um2")]: float(value) for name, value in figures.items()
                if name.endswith(".area_um2")}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise StudyError(f"{path} cannot be read: {error!r}") from None


def bench_figures(converter, corner, rows, values, names=FIGURES):
    """A converter's figures at one corner from signoff's values, each from the deck that prints it; None
    where signoff left none or no deck of the converter prints it."""
    found = {}
    for name in names:
        kind = kind_of(name, converter)
        if kind is None:
            found[name] = None
            continue
        try:
            found[name] = values_.lookup(f"{converter.bench(kind)}.{name}", corner, rows, values)
        except values_.ValuesError as error:
            raise StudyError(str(error)) from None
    return found


def limits_of(converter, rows):
    """The specification's binding bounds on a converter's figures: {figure: (least, greatest)}."""
    found = {}
    for entry in rows.values():
        bench_name, _, figure = entry["figure"].partition(".")
        kind = converter.kind_of(bench_name)
        if kind is None or entry.get("stretch") or figure not in FIGURES or kind_of(figure) != kind:
            continue
        least, greatest = found.get(figure, (-math.inf, math.inf))
        found[figure] = (max(least, entry.get("min", -math.inf)), min(greatest, entry.get("max", math.inf)))
    return found


# layout areas

def _layout(path, cell):
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell):
        raise StudyError(f"{path} holds no cell {cell}")
    return db, layout, layout.cell(cell)


def cell_area(path, cell):
    """Area of a cell's bounding box in um2."""
    _, _, top = _layout(path, cell)
    return top.dbbox().area()


def device_area(path, cell):
    """Area in um2 of the bounding box of every transistor's diffusion and gate poly: each Activ shape
    that GatPoly crosses, and each GatPoly shape that crosses Activ. Tie rows, rails and pins fall
    outside it unless a device reaches past them."""
    db, layout, top = _layout(path, cell)

    def region(name):
        index = layout.find_layer(*tech.LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    active, poly = region("Activ"), region("GatPoly")
    gates = active & poly
    if gates.is_empty():
        raise StudyError(f"{cell} in {path} has no transistor")
    box = (active.interacting(gates) + poly.interacting(gates)).bbox()
    return box.to_dtype(layout.dbu).area()


# the picks

@dataclass
class Row:
    topology: str
    figures: dict
    runs: tuple


WORDS = {"static_a0_na": "static current with A low", "static_a1_na": "static current with A high",
         "reverse_na": "reverse current", "vddl_min_mv": "lowest input supply"}
UNITS = {"na": "nA", "mv": "mV", "ps": "ps", "fj": "fJ", "aj": "aJ"}


def amount(figure, value):
    return f"{number(figure, value)} {UNITS[figure.rsplit('_', 1)[1]]}"


def verdict(topology, bench_limits, tables):
    """Every figure of a topology that misses or lacks a bound of the specification, with the corners."""
    problems = []
    for figure, (least, greatest) in sorted(bench_limits.items()):
        words = WORDS.get(figure, figure)
        values = [(corner, table[topology].figures.get(figure)) for corner, table in tables.items()]
        missing = [corner for corner, value in values if value is None]
        over = [f"{amount(figure, value)} at {corner}" for corner, value in values
                if value is not None and value > greatest]
        under = [f"{amount(figure, value)} at {corner}" for corner, value in values
                 if value is not None and value < least]
        if missing:
            problems.append(f"its {words} is missing at {' and '.join(missing)}")
        if over:
            problems.append(f"its {words} is {' and '.join(over)}, over the specification's "
                            f"{amount(figure, greatest)}")
        if under:
            problems.append(f"its {words} is {' and '.join(under)}, under the specification's "
                            f"{amount(figure, least)}")
    return problems


def worse_corner(topology, tables):
    """The corner with the larger PDP and that PDP; None where a corner lacks it."""
    found = [(table[topology].figures.get("pdp_aj"), corner) for corner, table in tables.items()]
    if any(value is None for value, _ in found):
        return None
    value, corner = max(found, key=lambda pair: pair[0])
    return corner, value


def worse_static(figures):
    """The larger static current of the two input states, None if either is missing."""
    both = (figures.get("static_a0_na"), figures.get("static_a1_na"))
    return None if None in both else max(both)


def best(topologies, limits, tables):
    """The topology that meets every bound at every corner with the least PDP at its worse corner,
    with the reasons the others were passed over."""
    passed_over = {}
    ranked = []
    for topology in topologies:
        problems = verdict(topology, limits[topology], tables)
        worse = worse_corner(topology, tables)
        if worse is None:
            problems.append("its PDP is missing at a corner")
        if problems:
            passed_over[topology] = problems
        else:
            ranked.append((worse[1], topology))
    chosen = min(ranked)[1] if ranked else None
    return chosen, passed_over


# list-tables

COLUMNS = (
    ("rise_ps", "Rise (ps)"),
    ("fall_ps", "Fall (ps)"),
    ("energy_fj", "Energy per transition (fJ)"),
    ("static_a0_na", "Static, A low (nA)"),
    ("static_a1_na", "Static, A high (nA)"),
    ("reverse_na", "Reverse (nA)"),
    ("vddl_min_mv", "Lowest VDD (mV)"),
    ("pdp_aj", "PDP (aJ)"),
    ("area_um2", "Slice area (um2)"),
    ("device_area_um2", "Device area (um2)"),
)


# the down shifter's lowest supply is the core's, at its output
DOWN_COLUMNS = tuple(("vdd_min_mv", title) if figure == "vddl_min_mv" else (figure, title)
                     for figure, title in COLUMNS)


def number(figure, value):
    if value is None:
        return "missing"
    if figure.endswith("_na"):
        return "0" if value == 0 else f"{value:.3g}"
    if figure.endswith("_um2"):
        return f"{value:.1f}"
    return f"{value:.0f}"


def table(rows, columns=COLUMNS):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Topology"]
    lines += [f"     - {title}" for _, title in columns] + ["     - Runs"]
    for row in rows:
        lines.append(f"   * - {row.topology}")
        lines += [f"     - {number(figure, row.figures.get(figure))}" for figure, _ in columns]
        lines.append(f"     - {', '.join(row.runs)}")
    return "\n".join(lines)



def plot_table(points):
    supplies = sorted({vdd for by_vdd in points.values() for vdd in by_vdd})
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Topology"]
    lines += [f"     - {vdd:.1f} V: delay (ps), energy (fJ)" for vdd in supplies]
    for topology, by_vdd in points.items():
        lines.append(f"   * - {topology}")
        for vdd in supplies:
            figures = by_vdd.get(vdd, {})
            lines.append(f"     - {number('delay_ps', figures.get('delay_ps'))}, "
                         f"{number('energy_fj', figures.get('energy_fj'))}")
    return "\n".join(lines)
