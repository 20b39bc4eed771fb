"""Signoff's figures, the specification's bounds, the areas, the picks and the list-tables."""
import itertools
import json
import math
from dataclasses import dataclass
from pathlib import Path

from .. import config, decks, tech, values as values_
from .common import CONFIG, FIGURES, LIBRARY, StudyError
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


# the corners table

@dataclass(frozen=True)
class Condition:
    """A corner, or a corner at the temperature that a row's `at` sets; name is values.csv's where."""
    name: str
    corner: config.Corner
    temp: float

    @property
    def plain(self):
        return self.name == self.corner.name

    @property
    def title(self):
        return self.corner.name if self.plain else f"{self.corner.name} at {self.temp:g} C"

    @property
    def label(self):
        return f"S-{self.corner.name}" if self.plain else f"S-{self.corner.name}{self.temp:+g}C"


@dataclass(frozen=True)
class Reading:
    """One row's figure at one condition; value is None where the row holds there and the run left none."""
    row: str
    figure: str
    condition: Condition
    value: float = None
    least: float = -math.inf
    greatest: float = math.inf

    @property
    def binding(self):
        return math.isfinite(self.least) or math.isfinite(self.greatest)

    @property
    def missed(self):
        return self.binding and (self.value is None or not self.least <= self.value <= self.greatest)


@dataclass(frozen=True)
class Unrun:
    """Conditions at which a topology without rows was not run."""
    conditions: tuple


# what the table shows, each the worst of the rows behind it
CORNER_COLUMNS = (
    ("Delay (ps)", "delay", ("delay_ps",)),
    ("Static, worst state (nA)", "static current", ("static_a0_na", "static_a1_na", "static_max_na")),
    ("VDDH current, VDD off (nA)", "VDDH current with VDD off", ("static_off_na",)),
    ("Reverse (nA)", "reverse current", ("reverse_na",)),
    ("Lowest supply (mV)", "lowest supply", ("vddl_min_mv", "vdd_min_mv")),
)


@dataclass
class CornerTable:
    conditions: list
    # {cell: {condition name: [Reading]}}
    readings: dict

    def column(self, cell, condition, figures):
        return [reading for reading in self.readings[cell][condition.name] if reading.figure in figures]

    def misses(self, cell):
        return [reading for condition in self.conditions for reading in self.readings[cell][condition.name]
                if reading.missed]


def _points(row, corners):
    """Where a row holds, as (where, corner, temperature): each of its corners, or every corner where it
    names none, with each value of its `at`, named as signoff names them in values.csv."""
    known = {corner.name: corner for corner in corners}
    listed = row.get("corners", list(known))
    unknown = [name for name in listed if name not in known]
    if unknown:
        raise StudyError(f"row {row['name']} names corner {', '.join(unknown)}, which the configuration lacks")
    at = {key.lower(): value if isinstance(value, list) else [value] for key, value in sorted(row.get("at", {}).items())}
    if set(at) - {"temp"}:
        raise StudyError(f"row {row['name']} sets {', '.join(sorted(set(at) - {'temp'}))} in its at, and the "
                         "corners table knows temp alone")
    found = []
    for name in dict.fromkeys(listed):
        for values in itertools.product(*at.values()):
            where = " ".join([name, *(f"{key}={value}" for key, value in zip(at, values))])
            found.append((where, known[name], float(values[0]) if values else known[name].temp))
    return found


def held_at(row, corners):
    """The conditions at which a row holds, as values.csv names them."""
    return [where for where, _, _ in _points(row, corners)]


def conditions(corners, rows):
    """The corners, then each condition that some row adds, in the order of the rows."""
    found = {corner.name: Condition(corner.name, corner, corner.temp) for corner in corners}
    for row in rows.values():
        for where, corner, temp in _points(row, corners):
            found.setdefault(where, Condition(where, corner, temp))
    return list(found.values())


def bench_owners(table, path=CONFIG):
    """The cell of each bench: each converter's two decks in benches/converters.toml, and any other bench
    as the signoff configuration's [[bench]] names its cell."""
    try:
        files = config.included(path)
    except config.ConfigError as error:
        raise StudyError(str(error)) from None
    owners = {}
    for _, data in files:
        for bench in data.get("bench", []):
            cell = bench.get("cell")
            owners[bench.get("name")] = cell[0] if isinstance(cell, list) and len(cell) == 1 else cell
    for converter in table.values():
        for bench in converter.benches.values():
            if owners.get(bench, converter.cell) != converter.cell:
                raise StudyError(f"{decks.TABLE} gives bench {bench} to {converter.cell}, and {path} or a file "
                                 f"it includes gives it to {owners[bench]}")
            owners[bench] = converter.cell
    return owners


def corner_table(path, rows, corners, owners, cells=LIBRARY):
    """Each cell's rows at every condition from a signoff run's spec/values.csv. A row of one cell on
    another cell's bench, a value where its row does not hold, and a cell with no figure at some
    condition all fail."""
    values = signoff_values(path)

    # each cell's rows, on its own benches
    mine = {}
    for name, row in rows.items():
        bench, _, figure = row["figure"].partition(".")
        cell = row.get("cell")
        owner = owners.get(bench, bench if bench in cells else None)
        if cell not in cells and owner not in cells:
            continue
        if owner != cell:
            where = f"a deck of {owner}" if owner else "no deck of any cell"
            raise StudyError(f"row {name} is of cell {cell}, but its bench {bench} is {where}, so its figure "
                             "would stand for the wrong cell")
        mine[name] = row

    found = conditions(corners, mine)
    readings = {cell: {condition.name: [] for condition in found} for cell in cells}
    for name, row in mine.items():
        held = held_at(row, corners)
        stray = sorted(where for row_name, where in values if row_name == name and where not in held)
        if stray:
            raise StudyError(f"{path} holds {name} at {', '.join(stray)}, where the configuration does not hold "
                             "it: run make signoff again")
        bounds = (-math.inf, math.inf) if row.get("stretch") else (row.get("min", -math.inf),
                                                                    row.get("max", math.inf))
        figure = row["figure"].partition(".")[2]
        for condition in found:
            if condition.name in held:
                readings[row["cell"]][condition.name].append(
                    Reading(name, figure, condition, values.get((name, condition.name)), *bounds))

    # one value a figure, and some figure of every cell at every condition
    for cell, by_condition in readings.items():
        for where, at in by_condition.items():
            for figure in dict.fromkeys(reading.figure for reading in at):
                given = {reading.value for reading in at if reading.figure == figure and reading.value is not None}
                if len(given) > 1:
                    raise StudyError(f"rows of {cell}'s {figure} at {where} disagree: {sorted(given)}; "
                                     "run make signoff again")
            if not any(reading.value is not None for reading in at):
                raise StudyError(f"{path} has no figure of {cell} at {where}: run make signoff")
    return CornerTable(found, readings)


def worst(readings):
    """The reading with the greatest value; None where a reading has no value or there is none."""
    if not readings or any(reading.value is None for reading in readings):
        return None
    return max(readings, key=lambda reading: reading.value)


def compared_corners(topologies, table, rows, corners):
    """The corners at which signoff's rows give the PDP of every topology, in the corners' order."""
    found = [corner.name for corner in corners]
    for topology in topologies:
        figure = f"{table[topology].bench('pdp')}.pdp_aj"
        held = {where for row in rows.values() if row["figure"] == figure for where in held_at(row, corners)}
        found = [name for name in found if name in held]
    if not found:
        raise StudyError(f"no corner has a PDP row of every one of {', '.join(topologies)}, so none can be "
                         "ranked; give each a stretch row of its pdp_aj")
    return found


class Tables(dict):
    """The study's tables, {corner: {topology: Row}}, with the corners table and the corners at which
    the PDP is compared."""

    def __init__(self, by_corner, corner_table=None, compared=None):
        super().__init__(by_corner)
        self.corner_table = corner_table
        self.compared = compared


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


def exact(figure, value, unit=True):
    """A figure as the run gave it, so that one just past its limit does not round onto it (2000.001 ps
    is 2000 ps to six digits)."""
    text = f"{value:.10g}"
    return f"{text} {UNITS[figure.rsplit('_', 1)[1]]}" if unit else text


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


def best(topologies, limits, tables, corner_table=None, compared=None):
    """The topology that meets every bound at every corner with the least PDP at its worse corner,
    with the reasons the others were passed over. With a corners table, a topology of it is judged by
    its rows at every condition, and one without rows counts every condition that its tables lack
    against it. With compared, the PDP is ranked at those corners alone."""
    passed_over = {}
    ranked = []
    ranking = {name: tables[name] for name in compared} if compared else tables
    for topology in topologies:
        if corner_table is not None and topology in corner_table.readings:
            problems = corner_table.misses(topology)
        else:
            problems = verdict(topology, limits[topology], tables)
            if corner_table is not None:
                unrun = tuple(condition for condition in corner_table.conditions if condition.name not in tables)
                if unrun:
                    problems.append(Unrun(unrun))
        worse = worse_corner(topology, ranking)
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
