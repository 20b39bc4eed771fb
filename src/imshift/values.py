"""signoff's figures of the library: the values of its last run, found through the [[spec]] rows, and
the extracted netlists that run simulated."""
import csv
import math
from pathlib import Path

from . import config as config_

CONFIG = config_.CONFIG
RUN = Path("build/signoff/imshift")
EXTRACTED = Path("build/extracted")
# the netlist column of a figure simulated on the extracted netlist
LAYOUT = "layout"


class ValuesError(RuntimeError):
    """signoff's figures are missing, unreadable, not of one run or not of the netlists in build/extracted."""


# the rows

def config_rows(config=CONFIG, root="."):
    """[[spec]] rows of a configuration and the files it includes: {name: row}."""
    try:
        return config_.rows(config, root)
    except config_.ConfigError as error:
        raise ValuesError(f"{error}, and make signoff reads its rows from it") from None


def library_cells(config=CONFIG, root="."):
    """The cells of the library that a configuration and the files it includes list."""
    try:
        return config_.cells(config, root)
    except config_.ConfigError as error:
        raise ValuesError(f"{error}, and make signoff reads its cells from it") from None


# the values

def records(path):
    """The lines of a run's spec/values.csv: {(row, where): {"value": float, "unit": str, "netlist": str}}."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path} does not exist: run make signoff first")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValuesError(f"{path}: the header lacks row, where and value; run make signoff again")
        for number, record in enumerate(reader, start=2):
            # DictReader fills a short line with None and keeps a long line's rest under None
            if None in record or None in record.values():
                count = sum(value is not None for key, value in record.items() if key is not None)
                count += len(record.get(None, []))
                raise ValuesError(f"{path}: line {number} has {count} fields, not {len(reader.fieldnames)}; "
                                  "run make signoff again")
            try:
                value = float(record["value"])
            except ValueError:
                raise ValuesError(f"{path}: line {number}: value {record['value']!r} is not a number; "
                                  "run make signoff again") from None
            if not math.isfinite(value):
                raise ValuesError(f"{path}: line {number}: value {record['value']!r} is not a finite number; "
                                  "run make signoff again")
            key = (record["row"], record["where"])
            if key in found:
                raise ValuesError(f"{path}: line {number}: {key[0]} at {key[1]} is given twice; "
                                  "run make signoff again")
            found[key] = {"value": value, "unit": record.get("unit"), "netlist": record.get("netlist")}
    return found


def signoff_values(path):
    """spec/values.csv of a signoff run: {(row, corner): value}."""
    return {key: record["value"] for key, record in records(path).items()}


def rows_of(figure, rows):
    """The names of the rows that judge a figure, BENCH.NAME."""
    return [name for name, row in rows.items() if row["figure"] == figure]


def lookup(figure, corner, rows, values):
    """A figure at one corner from the values of its rows; None where no row of it has a value there."""
    measured = {values[(name, corner)] for name in rows_of(figure, rows) if (name, corner) in values}
    if len(measured) > 1:
        raise ValuesError(f"rows of {figure} at {corner} disagree: {sorted(measured)}; run make signoff again")
    return measured.pop() if measured else None


# one run

class Run:
    """The last `signoff run` of the library under a project root: its figures, and the netlists it
    simulated. Its copy of a library cell's netlist must be the one in build/extracted; a kit cell
    (the benches' drivers and loads) is extracted by signoff alone."""

    def __init__(self, root=".", config=CONFIG, run=RUN, extracted=EXTRACTED):
        self.root = Path(root)
        self.config = config
        self.values = self.root / run / "spec" / "values.csv"
        self.netlists = self.root / run / "netlists"
        self.extracted = self.root / extracted

    def figure(self, figure, corner="tt"):
        """One figure, BENCH.NAME, at one corner, after the netlist of its cell has been checked."""
        rows = config_rows(self.config, self.root)
        names = rows_of(figure, rows)
        if not names:
            raise ValuesError(f"{figure} has no [[spec]] row in {self.config} or the files it includes, so "
                              "make signoff does not write it; give it a stretch row")
        found = records(self.values)
        at = {name: found[(name, corner)] for name in names if (name, corner) in found}
        if not at:
            raise ValuesError(f"{self.values} holds no value at {corner} for row {', '.join(names)} "
                              f"({figure}): run make signoff")
        for name, record in at.items():
            if record["netlist"] != LAYOUT:
                raise ValuesError(f"{self.values}: {name} at {corner} was simulated on the {record['netlist']} "
                                  "netlist, not the extracted one: run make signoff")
        value = lookup(figure, corner, rows, {(name, corner): record["value"] for name, record in at.items()})
        for cell in sorted({rows[name]["cell"] for name in names if "cell" in rows[name]}):
            self.netlist(cell)
        return value

    def netlist(self, cell):
        """signoff's copy of a cell's extracted netlist; for a library cell, once it is found to hold
        what build/extracted holds."""
        copy = self.netlists / f"{cell}.spice"
        built = self.extracted / f"{cell}.spice"
        if not copy.is_file():
            raise ValuesError(f"{copy} does not exist: run make signoff")
        if cell not in library_cells(self.config, self.root):
            return copy
        if not built.is_file():
            raise ValuesError(f"{built} does not exist: run make signoff")
        # extraction rewrites an unchanged netlist with a new time, so only the content counts
        if copy.read_bytes() != built.read_bytes():
            raise ValuesError(f"{built} differs from {copy}, the netlist of the last signoff run: "
                              "run make signoff again")
        return copy
