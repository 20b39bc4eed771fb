"""Draws the library's slices into GDS files."""
from pathlib import Path

from . import draw, template as template_
from .cells import dvf4, tap

CELLS = {module.NAME: module for module in (tap, dvf4)}


def layout_of(name, template=None):
    if name not in CELLS:
        raise draw.RuleError(f"no cell {name!r}; the library has {', '.join(CELLS)}")
    template = template or template_.load()
    layout = draw.new_layout()
    cell = layout.create_cell(name)
    CELLS[name].draw(draw.Canvas(layout, cell), template)
    return layout, cell


def write_gds(names, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    template = template_.load()
    paths = []
    for name in names:
        layout, cell = layout_of(name, template)
        path = folder / f"{name}.gds"
        layout.write(str(path))
        paths.append(path)
    return paths
