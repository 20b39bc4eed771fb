"""Metal clearance of a drawn slice at the pad edge, which a lone slice's DRC cannot see."""
from pathlib import Path

import klayout.db as db

from . import tech

PAD_GDS = Path("libs.ref/sg13g2_io/gds/sg13g2_io.gds")


class CheckError(RuntimeError):
    """The check cannot judge this layout."""


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def _um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def pad_edge_metal(pad, metal="Metal2", depth=tech.M2_B, kit=tech.KIT):
    """Drawn metal of a kit pad within depth um of its core edge, moved so that edge lies on y = 0.

    The pad is read from the kit's sg13g2_io.gds; nothing of it is copied into a slice."""
    path = tech.kit_root(kit) / PAD_GDS
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    layout = db.Layout()
    layout.read(str(path))
    if abs(layout.dbu - tech.DBU) > 1e-9:
        raise CheckError(f"{path} has a database unit of {layout.dbu} um, not {tech.DBU}")
    cell = layout.cell(pad)
    if cell is None:
        raise CheckError(f"{path} has no cell {pad}")
    edge = cell.bbox().top
    band = db.Region(db.Box(cell.bbox().left, edge - round(depth / tech.DBU), cell.bbox().right, edge))
    metal_region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[metal]))).merged() & band
    if metal_region.is_empty():
        raise CheckError(f"{pad} has no {metal} within {depth} um of its core edge")
    return metal_region.moved(0, -edge)


def pad_edge_clearance(layout, cell, pad_metal, x_span, metal="Metal2", space=tech.M2_B, pin="X"):
    """Slice metal that comes within space um of the pad's metal at the shared edge.

    The slice sits with y = 0 on the pad's core edge, plain and mirrored about its
    vertical axis. Only the plain slice's pin polygon may meet the pad, and only
    the pad shape over x_span, which it must meet; with pin None, as for a slice
    without X, nothing may meet the pad. Returns a list of messages; an empty
    list passes."""
    dbu = layout.dbu
    boundary = cell.bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
    if boundary.empty():
        raise CheckError(f"{cell.name} has no prBoundary")
    if pad_metal.is_empty():
        raise CheckError("the pad has no metal at its edge to judge against")
    slice_metal = _region(layout, cell, metal)
    pin_polygon = pin_pad = None
    if pin is not None:
        left, right = round(x_span[0] / dbu), round(x_span[1] / dbu)
        pin_pad = [shape for shape in pad_metal.each()
                   if shape.bbox().left == left and shape.bbox().right == right]
        if len(pin_pad) != 1:
            raise CheckError(f"the pad has {len(pin_pad)} {metal} shapes over x = {x_span[0]} to "
                             f"{x_span[1]} at its edge, not one")
        pin_pad = pin_pad[0]
        pin_shapes = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[metal + ".pin"])))
        pin_polygons = slice_metal.interacting(pin_shapes & db.Region(db.Box(left, 0, right, 1)))
        if pin_polygons.count() != 1:
            return [f"{cell.name}: {pin_polygons.count()} {metal} polygons carry pin {pin} "
                    f"at x = {x_span[0]} to {x_span[1]} on the pad edge, not one"]
        pin_polygon = next(iter(pin_polygons.each()))

    problems = []
    mirror = db.Trans(db.Trans.M90, boundary.right + boundary.left, 0)
    for mirrored in (False, True):
        shapes = slice_metal.transformed(mirror) if mirrored else slice_metal
        where = "mirrored" if mirrored else "plain"
        met = False
        for polygon in shapes.each():
            own = db.Region(polygon)
            for pad_shape in pad_metal.each():
                other = db.Region(pad_shape)
                joined = not own.interacting(other).is_empty()
                if pin is not None and not mirrored and polygon == pin_polygon and pad_shape == pin_pad:
                    met = joined
                    continue
                if joined or not own.separation_check(other, round(space / dbu)).is_empty():
                    problems.append(f"{cell.name} ({where}): {metal} at {_um(polygon.bbox(), dbu)} comes "
                                    f"within {space} um of the pad's {metal} at {_um(pad_shape.bbox(), dbu)}")
        if pin is not None and not mirrored and not met:
            problems.append(f"{cell.name}: pin {pin} does not meet the pad's {metal} at x = "
                            f"{x_span[0]} to {x_span[1]}")
    return problems
