"""Thin drawing layer over klayout.db: boxes in um on named layers."""
import klayout.db as db

from . import tech


class RuleError(ValueError):
    """A generator parameter breaks a layout rule or cannot be read."""


def number(name, value):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise RuleError(f"{name} = {value!r} is not a number") from None
    if result != result or result in (float("inf"), float("-inf")):
        raise RuleError(f"{name} = {value!r} is not a finite number")
    if not tech.on_grid(result):
        raise RuleError(f"{name} = {result} um is off the {tech.GRID} um grid")
    return result


def count(name, value):
    if isinstance(value, bool):
        raise RuleError(f"{name} = {value!r} is not a whole number")
    try:
        result = int(value)
    except (TypeError, ValueError):
        raise RuleError(f"{name} = {value!r} is not a whole number") from None
    if result != value and str(result) != str(value).strip():
        raise RuleError(f"{name} = {value!r} is not a whole number")
    return result


def at_least(name, value, minimum, rule):
    if value < minimum - 1e-9:
        raise RuleError(f"{name} = {value} um is below {rule} ({minimum} um)")


class Canvas:
    """Draws into one cell of a layout; coordinates are um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number_, datatype = tech.LAYERS[name]
        return self.layout.layer(number_, datatype)

    def box(self, name, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if box.width() <= 0 or box.height() <= 0:
            raise RuleError(f"empty {name} box {box}")
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.DText(text, x, y))

    def place(self, child, x, y, mirror=False):
        trans = db.DCplxTrans(1.0, 0.0, mirror, x, y)
        return self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layer(name)))


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    for number_, datatype in tech.LAYERS.values():
        layout.layer(number_, datatype)
    return layout
