"""Substrate and NWell tie rows, and Via1 and contact stacks."""
from .. import tech
from ..draw import RuleError, at_least, count, number
from .mos import CONTACT_PITCH

MIN_TIE_WIDTH = (tech.CNT_A + 2 * tech.CNT_C, "Cnt.a + 2 Cnt.c")
VIA_PITCH = tech.V1_A + tech.V1_B
VIA_METAL = tech.V1_A + 2 * tech.V1_C1


def draw_tie(canvas, kind="ptap", length=2.0, width=0.40, x=0.0, y=0.0, wells=True):
    """A tie row along x: Activ, a contact every CONTACT_PITCH, Metal1 over it.

    A ptap gets pSD; an ntap gets NWell (NW.e) when wells is set."""
    if kind not in ("ptap", "ntap"):
        raise RuleError(f"kind = {kind!r} must be 'ptap' or 'ntap'")
    length = number("length", length)
    width = number("width", width)
    at_least(f"{kind} width", width, *MIN_TIE_WIDTH)
    at_least(f"{kind} length", length, *MIN_TIE_WIDTH)
    canvas.box("Activ", x, y, x + length, y + width)

    contacts = int((length - 2 * tech.CNT_C + tech.CNT_B) / CONTACT_PITCH + 1e-9)
    span = contacts * tech.CNT_A + (contacts - 1) * tech.CNT_B
    cx = tech.snap(x + (length - span) / 2)
    cy = tech.snap(y + (width - tech.CNT_A) / 2)
    for column in range(contacts):
        xx = cx + column * CONTACT_PITCH
        canvas.box("Cont", xx, cy, xx + tech.CNT_A, cy + tech.CNT_A)
    metal = (cx - tech.M1_C1, cy, cx + span + tech.M1_C1, cy + tech.CNT_A)
    canvas.box("Metal1", *metal)

    if kind == "ptap":
        grow = tech.PSD_C1
        canvas.box("pSD", x - grow, y - grow, x + length + grow, y + width + grow)
    elif wells:
        grow = tech.NW_E
        canvas.box("NWell", x - grow, y - grow, x + length + grow, y + width + grow)
    return metal


def draw_via1(canvas, x, y, columns=1, rows=1):
    """Via1 array centred on (x, y) with Metal1 and Metal2 enclosing it by the endcap rules."""
    columns = count("columns", columns)
    rows = count("rows", rows)
    if columns < 1 or rows < 1:
        raise RuleError(f"a via array needs at least one column and row, got {columns} x {rows}")
    if columns > 3 and rows > 3:
        raise RuleError("arrays of more than 3 x 3 vias need V1.b1 spacing, which draw_via1 does not draw")
    width = columns * tech.V1_A + (columns - 1) * tech.V1_B
    height = rows * tech.V1_A + (rows - 1) * tech.V1_B
    x1 = tech.snap(x - width / 2)
    y1 = tech.snap(y - height / 2)
    for column in range(columns):
        for row in range(rows):
            xx = x1 + column * VIA_PITCH
            yy = y1 + row * VIA_PITCH
            canvas.box("Via1", xx, yy, xx + tech.V1_A, yy + tech.V1_A)
    lower = (x1 - tech.V1_C1, y1 - tech.V1_C1, x1 + width + tech.V1_C1, y1 + height + tech.V1_C1)
    upper = (x1 - tech.M2_C1, y1 - tech.M2_C1, x1 + width + tech.M2_C1, y1 + height + tech.M2_C1)
    canvas.box("Metal1", *lower)
    canvas.box("Metal2", *upper)
    return lower, upper


def draw_rail(canvas, net, layer, x1, y1, x2, y2, pin=True):
    """A supply rail or pin shape, labelled in the kit's way (pin and text datatypes)."""
    if layer not in ("Metal1", "Metal2"):
        raise RuleError(f"rails are drawn on Metal1 or Metal2, not {layer}")
    minimum = tech.M1_A if layer == "Metal1" else tech.M2_A
    at_least(f"{net} rail width", min(abs(x2 - x1), abs(y2 - y1)), minimum,
             "M1.a" if layer == "Metal1" else "Mn.a")
    canvas.box(layer, x1, y1, x2, y2)
    if pin:
        canvas.box(layer + ".pin", x1, y1, x2, y2)
        canvas.label(layer + ".text", net, (x1 + x2) / 2, (y1 + y2) / 2)
