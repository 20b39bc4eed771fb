"""imshift_row: every ordered pair of slices side by side, plain and mirrored, for DRC and LVS of the junctions."""
import re
from pathlib import Path

import klayout.db as db

from . import build, draw, tech, template as template_
from .pcells.ties import draw_via1

NAME = "imshift_row"
SUPPLIES = ("VDD", "VDDH", "VSS")
SCHEMATICS = Path("schematics")
# Magic's extraction of one flat line of slices grows with the square of its length (13 s for 40
# slices, 50 s for 80, and unfinished after 24 min for all 325 in one line), so the circuit is cut into lines
# of this many junctions, stacked with a gap; each line's last slice starts the next line again.
LINE_JUNCTIONS = 36
LINE_GAP = 5.0
# The lines' VSS rails meet only through the substrate, which LVS refuses as a connection, so each
# rail runs on to a Metal2 strap left of the lines that joins them all.
STRAP = (-2.0, -1.0)


def checked(name):
    if not isinstance(name, str) or name not in build.CELLS:
        raise draw.RuleError(f"no slice {name!r}; the row takes {', '.join(build.CELLS)}")
    return name


def nodes(names):
    names = [checked(name) for name in names]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise draw.RuleError(f"slice {', '.join(twice)} is given twice; the row takes each slice once")
    return [(name, mirrored) for name in names for mirrored in (False, True)]


def sequence(names=tuple(build.CELLS)):
    """(slice, mirrored) from left to right: an Eulerian circuit over every ordered pair of nodes, loops included.

    Hierholzer's walk always takes the lowest unused successor, so the order is the same on every run."""
    found = nodes(names)
    unused = {node: list(reversed(found)) for node in found}
    stack, circuit = [found[0]], []
    while stack:
        if unused[stack[-1]]:
            stack.append(unused[stack[-1]].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def checked_order(order):
    for position, entry in enumerate(order):
        if not (isinstance(entry, tuple) and len(entry) == 2 and isinstance(entry[1], bool)):
            raise draw.RuleError(f"position {position} of the row is {entry!r}, not (slice, mirrored)")
        checked(entry[0])
    return list(order)


def lines(order):
    """The order cut into lines of LINE_JUNCTIONS junctions, each line starting with the last slice
    of the one before, so every junction of the order lies in exactly one line."""
    return [order[start:start + LINE_JUNCTIONS + 1] for start in range(0, max(len(order) - 1, 1), LINE_JUNCTIONS)]


def placement(position, mirrored, pitch, y=0.0):
    """Mirrored about the vertical axis, the slice's x runs from right to left over the same footprint."""
    if mirrored:
        return db.DTrans(db.DTrans.M90, db.DVector((position + 1) * pitch, y))
    return db.DTrans(db.DVector(position * pitch, y))


def supply(net, line):
    """VSS is one net, joined by the strap; VDD and VDDH are a line's own."""
    return net if net == "VSS" else f"{net}_{line}"


def pin_texts(cell):
    layout = cell.layout()
    layer = layout.layer(*tech.LAYERS["Metal2.text"])
    return [shape.dtext for shape in cell.shapes(layer).each() if shape.is_text()]


def layout_of(order=None, template=None):
    order = checked_order(sequence() if order is None else order)
    template = template or template_.load()
    pitch = template.width
    layout = draw.new_layout()
    top = layout.create_cell(NAME)
    canvas = draw.Canvas(layout, top)

    # one drawing of each slice
    slices = {}
    for name in dict.fromkeys(name for name, _ in order):
        _, source = build.layout_of(name, template)
        slices[name] = layout.create_cell(name)
        slices[name].copy_tree(source)

    # instances and their pins, named by line and position
    step = template.height + LINE_GAP
    parts = lines(order)
    for line, part in enumerate(parts):
        y = line * step
        for position, (name, mirrored) in enumerate(part):
            trans = placement(position, mirrored, pitch, y)
            top.insert(db.DCellInstArray(slices[name].cell_index(), trans))
            for text in pin_texts(slices[name]):
                point = trans * text.position()
                canvas.label("Metal2.text", f"{text.string}_{line}_{position}", point.x, point.y)

        # rails, labelled once over the line's first slice
        for net in SUPPLIES:
            if net == "VSS" and line > 0:
                continue
            low, high = template[f"rails.{net}"]
            canvas.label("Metal1.text", supply(net, line), pitch / 2, y + (low + high) / 2)

    # the VSS strap
    low, high = template["rails.VSS"]
    middle = (STRAP[0] + STRAP[1]) / 2
    for line in range(len(parts)):
        y = line * step
        canvas.box("Metal1", STRAP[0], y + low, 0.0, y + high)
        draw_via1(canvas, middle, tech.snap(y + (low + high) / 2))
    canvas.box("Metal2", STRAP[0], low, STRAP[1], (len(parts) - 1) * step + high)

    canvas.box("prBoundary", STRAP[0], 0, max(len(part) for part in parts) * pitch,
               (len(parts) - 1) * step + template.height)
    return layout, top


def slice_ports(name, folder=SCHEMATICS):
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise draw.RuleError(f"{path} does not exist; the row's schematic includes the slices' from its own folder")
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise draw.RuleError(f"{path} has no .subckt {name}")
    return found.group(1).split()


def schematic(order=None, folder=SCHEMATICS):
    order = checked_order(sequence() if order is None else order)
    ports = {name: slice_ports(name, folder) for name in dict.fromkeys(name for name, _ in order)}
    parts = lines(order)

    def net(port, line, position):
        return supply(port, line) if port in SUPPLIES else f"{port}_{line}_{position}"

    signals = [net(port, line, position) for line, part in enumerate(parts)
               for position, (name, _) in enumerate(part) for port in ports[name] if port not in SUPPLIES]
    supplies = [supply(net_, line) for line in range(len(parts)) for net_ in SUPPLIES if net_ != "VSS"] + ["VSS"]
    lines_ = ["* imshift_row: generated by imshift row (src/imshift/row.py), do not edit", ""]
    lines_ += [f".include {name}.spice" for name in ports]
    lines_ += ["", f".subckt {NAME}"]
    for start in range(0, len(signals), 12):
        lines_.append("+ " + " ".join(signals[start:start + 12]))
    for start in range(0, len(supplies), 12):
        lines_.append("+ " + " ".join(supplies[start:start + 12]))
    for line, part in enumerate(parts):
        lines_.append("")
        for position, (name, _) in enumerate(part):
            nets = " ".join(net(port, line, position) for port in ports[name])
            lines_.append(f"X{line}_{position} {nets} {name}")
    lines_ += ["", ".ends", ""]
    return "\n".join(lines_)


def write(gds, spice):
    order = sequence()
    gds, spice = Path(gds), Path(spice)
    text = schematic(order, spice.parent)
    layout, _ = layout_of(order)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    spice.write_text(text)
    return gds, spice
