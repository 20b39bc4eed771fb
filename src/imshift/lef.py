"""LEF views of the slices: CLASS BLOCK, supply and signal pins, all other metal as OBS."""
import klayout.db as db

from . import tech

METALS = ("Metal1", "Metal2")
USE = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}


def _rects(region, scale):
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        yield tuple(round(value * scale, 3) for value in (box.left, box.bottom, box.right, box.top))


def pins_of(layout, cell):
    """Pin shapes by net: each label on a .text layer names the .pin shape under it."""
    pins = {}
    for metal in METALS:
        pin_layer = layout.layer(*tech.LAYERS[metal + ".pin"])
        text_layer = layout.layer(*tech.LAYERS[metal + ".text"])
        shapes = db.Region(cell.begin_shapes_rec(pin_layer))
        for text in cell.shapes(text_layer).each():
            if not text.is_text():
                continue
            point = text.text_pos if hasattr(text, "text_pos") else text.text.trans.disp
            hit = shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if hit.is_empty():
                raise ValueError(f"label {text.text_string} on {metal} lies on no pin shape")
            pins.setdefault(text.text_string, []).append((metal, hit))
    return pins


def write_lef(layout, cell, ports, outputs=("X",)):
    scale = layout.dbu
    box = cell.bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
    width, height = box.width() * scale, box.height() * scale
    pins = pins_of(layout, cell)
    missing = [port for port in ports if port not in pins]
    if missing:
        raise ValueError(f"{cell.name}: no pin shape for {', '.join(missing)}")

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;",
             "  SYMMETRY X Y ;"]
    for port in ports:
        use = USE.get(port, "SIGNAL")
        direction = "OUTPUT" if port in outputs else "INPUT" if use == "SIGNAL" else "INOUT"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, region in pins[port]:
            lines.append(f"      LAYER {metal} ;")
            for rect in _rects(region, scale):
                lines.append("        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*rect))
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal in METALS:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[metal])))
        for _, pin_region in (entry for entries in pins.values() for entry in entries if entry[0] == metal):
            region -= pin_region
        rects = list(_rects(region, scale))
        if rects:
            lines.append(f"    LAYER {metal} ;")
            lines += ["      RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*rect) for rect in rects]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
