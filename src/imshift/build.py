"""Draws the library's slices into GDS files."""
from pathlib import Path

from . import checks, draw, template as template_
from .cells import decap, down, dvf4, dvf4en, halflatch, iso, lclatch, pass_, std, tap

CELLS = {module.NAME: module for module in (tap, dvf4, std, iso, dvf4en, pass_, halflatch, down, lclatch, decap)}
# the converters that the sizing loop sweeps
CONVERTERS = {module.NAME: module for module in (dvf4, std, pass_, halflatch)}
# the cells drawn from a sizing table, whose schematics are written from it
SCHEMATICS = {module.NAME: module for module in (dvf4, std, dvf4en, pass_, halflatch, down, decap, lclatch)}
# circuits that the study draws and measures, never library cells
STUDY = {dvf4.CORE.NAME: dvf4.CORE}


def module(name):
    """The module of a library cell or a study circuit."""
    found = CELLS.get(name) or CONVERTERS.get(name) or STUDY.get(name)
    if found is None:
        raise draw.RuleError(f"no cell {name!r}; the library has {', '.join(CELLS)} and the study "
                             f"{', '.join(STUDY)}")
    return found


def layout_of(name, template=None, sizes=None):
    """The slice drawn into a new layout; sizes, for a converter, replace its sizing table's."""
    drawing = module(name)
    template = template or template_.load()
    layout = draw.new_layout()
    cell = layout.create_cell(name)
    if sizes is None:
        drawing.draw(draw.Canvas(layout, cell), template)
    else:
        drawing.draw(draw.Canvas(layout, cell), template, sizes)
    return layout, cell


def check(name, layout, cell, template, pad_metal):
    """Refuses a slice whose metal comes too close to the pad at the pad edge."""
    drawing = module(name)
    pad_pin = getattr(drawing, "PAD_PIN", "X")
    pin = pad_pin if pad_pin in drawing.PORTS else None
    problems = checks.pad_edge_clearance(layout, cell, pad_metal, template["pins.X"], pin=pin)
    if problems:
        raise draw.RuleError("\n".join(problems))


def write_gds(names, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    template = template_.load()
    pad_metal = checks.pad_edge_metal(template.pad)
    paths = []
    for name in names:
        layout, cell = layout_of(name, template)
        check(name, layout, cell, template, pad_metal)
        path = folder / f"{name}.gds"
        layout.write(str(path))
        paths.append(path)
    return paths
