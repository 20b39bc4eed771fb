"""Fill for a finished tile: squares on the Activ, GatPoly, Metal1 and Metal2 filler layers, each an island."""
import math
from dataclasses import dataclass

import klayout.db as db

from . import tech

# points above each layer's minimum density that the fill aims for
MARGIN = 2.5
# the first step of a keep-out's growth, which joins contact arrays (Cnt.b is 0.18 um)
FIRST_STEP = 0.10
MEASURED = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


class FillError(ValueError):
    """Fill was asked of a layer it does not draw, or cannot reach a layer's minimum density."""


@dataclass(frozen=True)
class Rules:
    widths: tuple       # sides of the squares tried, widest first
    space: float        # between two fill squares
    keepouts: tuple     # (layer, least space); 0 keeps fill off that layer only
    minimum: float      # global density, %
    maximum: float      # None where the rules give none


# Fill never comes near drawn metal of its own layer, Cont or a via, because Magic joins x/22 metal to x/0
# metal and an island that touched a net would change LVS.
RULES = {
    "GatPoly": Rules(
        (tech.GFIL_A, 3.0, 2.0, tech.GFIL_B), tech.GFIL_C,
        (("Activ", tech.GFIL_D), ("GatPoly", tech.GFIL_D), ("Cont", tech.GFIL_D), ("pSD", tech.GFIL_D),
         ("nSD.block", tech.GFIL_D), ("SalBlock", tech.GFIL_D), ("NWell", tech.GFIL_E), ("nBuLay", tech.GFIL_E),
         ("TRANS", tech.GFIL_F), ("GatPoly.nofill", 0.0), ("GatPoly.filler", tech.GFIL_C),
         ("Activ.filler", tech.GFIL_D)),
        tech.GFIL_G, None),
    "Activ": Rules(
        (tech.AFIL_A, 3.0, 2.0, tech.AFIL_A1), tech.AFIL_B,
        (("Activ", tech.AFIL_C1), ("Cont", tech.AFIL_C), ("GatPoly", tech.AFIL_C), ("NWell", tech.AFIL_D),
         ("nBuLay", tech.AFIL_D), ("TRANS", tech.AFIL_E), ("PWell.block", tech.AFIL_I), ("Activ.nofill", 0.0),
         ("Activ.filler", tech.AFIL_B), ("GatPoly.filler", tech.AFIL_C)),
        tech.AFIL_G, tech.AFIL_G1),
    "Metal1": Rules(
        (tech.MFIL_A2, 3.0, 2.0, tech.MFIL_A1), tech.MFIL_B,
        (("Metal1", tech.MFIL_C), ("Metal1.pin", tech.MFIL_C), ("Cont", tech.MFIL_C), ("Via1", tech.MFIL_C),
         ("TRANS", tech.MFIL_D), ("Metal1.nofill", 0.0), ("Metal1.slit", 0.0), ("NoMetFiller", 0.0),
         ("Metal1.filler", tech.MFIL_B)),
        tech.M1_J, tech.M1_K),
    "Metal2": Rules(
        (tech.MFIL_A2, 3.0, 2.0, tech.MFIL_A1), tech.MFIL_B,
        (("Metal2", tech.MFIL_C), ("Metal2.pin", tech.MFIL_C), ("Via1", tech.MFIL_C), ("Via2", tech.MFIL_C),
         ("TRANS", tech.MFIL_D), ("Metal2.nofill", 0.0), ("Metal2.slit", 0.0), ("NoMetFiller", 0.0),
         ("Metal2.filler", tech.MFIL_B)),
        tech.MN_J, tech.MN_K),
}
# GatPoly first, so that Activ fill can go under its squares. Activ fill anywhere else keeps AFil.c from
# GatPoly fill, because a square that GatPoly fill covered only in part would break GFil.j.
FILLED = tuple(RULES)
ACTIV_UNDER = ("GatPoly.filler", tech.AFIL_C)


def names(given, allowed, what):
    """The layer names asked for, each checked against the ones this step takes."""
    if isinstance(given, str):
        given = [given]
    try:
        given = list(given)
    except TypeError:
        raise FillError(f"{what} takes layer names, not {given!r}") from None
    for name in given:
        if name not in allowed:
            raise FillError(f"{what} has no layer {name!r}; it takes {', '.join(allowed)}")
    if len(set(given)) != len(given):
        raise FillError(f"{what} was given a layer twice: {', '.join(given)}")
    return given


def shapes(layout, cell, name):
    """Every shape on a named layer in the cell and below it, merged, in database units."""
    if name not in tech.LAYERS:
        raise FillError(f"no layer {name!r} in tech.LAYERS")
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


class Spacing:
    """Boxes accepted so far, hashed on a coarse grid, so that a new box's distance to each is quick to test."""

    def __init__(self, space, bucket=10000):
        self.space = space
        self.bucket = bucket
        self.boxes = {}

    def keys(self, box, grow=0):
        step = self.bucket
        for x in range((box.left - grow) // step, (box.right + grow) // step + 1):
            for y in range((box.bottom - grow) // step, (box.top + grow) // step + 1):
                yield x, y

    def clear(self, box):
        for key in self.keys(box, self.space):
            for other in self.boxes.get(key, ()):
                dx = max(0, other.left - box.right, box.left - other.right)
                dy = max(0, other.bottom - box.top, box.bottom - other.top)
                if dx * dx + dy * dy < self.space * self.space:
                    return False
        return True

    def add(self, box):
        for key in self.keys(box):
            self.boxes.setdefault(key, []).append(box)


def grid_up(value, grid):
    return -(-value // grid) * grid


def squares(free, sides, space, grid, spacing=None):
    """Squares inside the free region, widest first, every one at least space from the others: a list of
    passes, one per side, each a list of db.Box."""
    spacing = spacing or Spacing(space)
    passes, placed, remaining = [], db.Region(), free
    for number, side in enumerate(sides):
        pitch = side + space
        # where a square's centre may lie, kept one unit wide where a square fits exactly
        reach = side // 2 - 1
        centres = remaining.sized(-reach)
        # The widest squares take one grid over each open piece. Narrower ones go into what is left, mostly
        # strips along the edges, and each rectangle of that gets its own origin so a strip is used from its edge.
        if number:
            centres = centres.decompose_convex_to_region(db.Polygon.PO_horizontal)
        candidates = []
        for piece in sorted(centres.each(), key=lambda piece: -piece.area()):
            box = piece.bbox().enlarged(reach, reach)
            for x in range(grid_up(box.left, grid), box.right - side + 1, pitch):
                for y in range(grid_up(box.bottom, grid), box.top - side + 1, pitch):
                    candidates.append(db.Box(x, y, x + side, y + side))

        # the grids of two pieces can overlap, so the candidates are tested one by one and not merged
        loose = db.Region(candidates)
        loose.merged_semantics = False
        inside = {polygon.bbox() for polygon in loose.inside(remaining).each()}
        found = []
        for square in candidates:
            if square in inside and spacing.clear(square):
                spacing.add(square)
                found.append(square)
        passes.append(found)
        placed += db.Region(found)
        remaining = (free - placed.sized(space)).merged()
    return passes


def spread(boxes, area):
    """At least area's worth of the boxes, or all of them, taken evenly along the list."""
    total = sum(box.area() for box in boxes)
    if total <= area:
        return list(boxes)
    share, owed, taken, kept = area / total, 0.0, 0, [False] * len(boxes)
    for index, box in enumerate(boxes):
        owed += share * box.area()
        if owed >= box.area() / 2:
            kept[index] = True
            owed -= box.area()
            taken += box.area()
    for index, box in enumerate(boxes):
        if taken >= area:
            break
        if not kept[index]:
            kept[index] = True
            taken += box.area()
    return [box for box, keep in zip(boxes, kept) if keep]


def enough(passes, area):
    chosen = []
    for found in passes:
        still = area - sum(box.area() for box in chosen)
        if still <= 0:
            break
        chosen += spread(found, still)
    return chosen


class Tile:
    """The cell being filled: its layers as merged regions, with the fill chosen so far counted in."""

    def __init__(self, layout, cell, keepouts):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.box = cell.bbox()
        self.area = self.box.area()
        self.read = {}
        self.joins = {}
        self.added = {}
        self.keepouts = db.Region()
        for corners in keepouts:
            try:
                x1, y1, x2, y2 = (float(value) for value in corners)
            except (TypeError, ValueError):
                raise FillError(f"a keep-out is a box (x1, y1, x2, y2) in um, not {corners!r}") from None
            self.keepouts.insert(db.DBox(x1, y1, x2, y2).to_itype(self.dbu))

    def units(self, um):
        return round(um / self.dbu)

    def present(self, name):
        if name not in self.read:
            self.read[name] = shapes(self.layout, self.cell, name)
        return self.read[name]

    def layer(self, name):
        return self.present(name) + self.added.get(name, db.Region())

    def joined(self, name):
        """The layer grown by FIRST_STEP and merged. Contact arrays become a few polygons, which keeps every
        later boolean quick (the tile holds about 400,000 contacts)."""
        if name not in self.joins:
            self.joins[name] = self.present(name).sized(self.units(FIRST_STEP)).merged()
        return self.joins[name] + self.added.get(name, db.Region()).sized(self.units(FIRST_STEP))

    def free(self, rules, leave_out=()):
        """Where a fill square may lie: the bounding box less every keep-out grown by its space. Fill also
        stays the widest of its spaces inside the box, so a neighbour's shapes at the shared edge are clear."""
        edge = max(space for _, space in rules.keepouts)
        region = db.Region(self.box).sized(-self.units(edge))
        blocked = self.keepouts.dup()
        grouped = {}
        for name, space in rules.keepouts:
            if (name, space) in leave_out:
                continue
            if space < FIRST_STEP:
                blocked += self.layer(name).sized(self.units(space))
            else:
                grouped[space] = grouped.get(space, db.Region()) + self.joined(name)
        for space, layers in grouped.items():
            blocked += layers.merged().sized(self.units(space - FIRST_STEP))
        return (region - blocked).merged()

    def covered(self, name):
        filler = f"{name}.filler"
        region = self.layer(name)
        if filler in tech.LAYERS:
            region = region + self.layer(filler)
        return region.merged().area()


def choose(tile, name, margin, everywhere):
    """The squares for one layer, in database units."""
    rules = RULES[name]
    grid, space = tile.units(tech.GRID), tile.units(rules.space)
    sides = [tile.units(side) for side in rules.widths]
    need = math.inf if everywhere else (rules.minimum + margin) / 100 * tile.area - tile.covered(name)
    if need <= 0:
        return []
    if name != "Activ":
        return enough(squares(tile.free(rules), sides, space, grid), need)

    # Activ: under this run's GatPoly squares first, each inset by GFil.j
    spacing = Spacing(space)
    inset = tile.units(tech.GFIL_J)
    under = tile.free(rules, leave_out=[ACTIV_UNDER])
    gate_fill = tile.added.get("GatPoly.filler", db.Region())
    insets = [polygon.bbox().enlarged(-inset, -inset) for polygon in gate_fill.each()]
    insets = [square for square in insets if min(square.width(), square.height()) >= sides[-1]]
    inside = {polygon.bbox() for polygon in db.Region(insets).inside(under).each()}
    stacked = []
    for square in insets:
        if square in inside and spacing.clear(square):
            spacing.add(square)
            stacked.append(square)
    chosen = enough([stacked], need)
    still = need - sum(box.area() for box in chosen)
    if still <= 0:
        return chosen
    spacing = Spacing(space)
    for square in chosen:
        spacing.add(square)
    blocked = db.Region(chosen).sized(space)
    return chosen + enough(squares(tile.free(rules) - blocked, sides, space, grid, spacing), still)


def fill(layout, cell, layers=FILLED, margin=MARGIN, keepouts=(), everywhere=False):
    """Draws fill squares into the cell on each layer's filler layer and returns {layer: [db.DBox]}. Each
    layer gets enough for its minimum density plus margin points, and nothing is drawn if a layer cannot
    reach its minimum or would pass its maximum. With everywhere, every square that fits is drawn and the
    density limits are not applied."""
    layers = names(layers, FILLED, "fill")
    try:
        margin = float(margin)
    except (TypeError, ValueError):
        raise FillError(f"margin = {margin!r} is not a number of points") from None
    if not 0 <= margin < 100:
        raise FillError(f"margin = {margin} points is outside 0 to 100")
    tile = Tile(layout, cell, keepouts)
    if tile.area == 0:
        raise FillError(f"{cell.name} is empty: there is nothing to fill around")

    chosen = {}
    for name in [name for name in FILLED if name in layers]:
        rules = RULES[name]
        boxes = choose(tile, name, margin, everywhere)
        tile.added[f"{name}.filler"] = db.Region(boxes)
        reached = 100 * tile.covered(name) / tile.area
        if not everywhere and reached < rules.minimum:
            raise FillError(f"{name} reaches only {reached:.1f} % with fill, below its minimum of "
                            f"{rules.minimum:g} %")
        if boxes and not everywhere and rules.maximum is not None and reached > rules.maximum:
            raise FillError(f"{name} comes to {reached:.1f} % with fill, over its maximum of {rules.maximum:g} %")
        chosen[name] = boxes

    # draw only once every layer has been placed
    drawn = {}
    for name, boxes in chosen.items():
        target = cell.shapes(layout.layer(*tech.LAYERS[f"{name}.filler"]))
        for box in boxes:
            target.insert(box)
        drawn[name] = [box.to_dtype(tile.dbu) for box in boxes]
    return drawn


def density(layout, cell, layers=MEASURED):
    """Percent of the cell's bounding box that each layer covers, drawn shapes and fill together."""
    layers = names(layers, MEASURED, "density")
    tile = Tile(layout, cell, ())
    if tile.area == 0:
        raise FillError(f"{cell.name} is empty: it has no area to measure against")
    return {name: 100 * tile.covered(name) / tile.area for name in layers}
