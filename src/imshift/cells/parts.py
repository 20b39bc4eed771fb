"""Pieces that several slices draw the same way: gate vias, lv inverters and the VDD island."""
from .. import draw, tech
from ..pcells.mos import draw_mos
from ..pcells.ties import draw_rail, draw_tie, draw_via1

WIRE2 = 0.24     # Metal2 wire width
PAD = tech.V1_A + 2 * tech.V1_C1
HEAD_PAD = 0.40  # Metal1 length on a head via, for M1.d
# space between the drawn extents of two devices in a row, past every Activ, GatPoly,
# Cont and Metal1 spacing rule; their implants, wells and oxide merge
COLUMN_GAP = 0.60


def finger_width(size):
    """Width of one finger; a total width that does not split onto the grid is refused."""
    width = draw.number("w", size["w"])
    fingers = draw.count("nf", size["nf"])
    if fingers < 1:
        raise draw.RuleError(f"nf = {fingers} must be at least 1")
    if not tech.on_grid(width / fingers):
        raise draw.RuleError(f"w = {width} um on {fingers} fingers is off the {tech.GRID} um grid a finger")
    return tech.snap(width / fingers)


def mos(canvas, polarity, hv, size, **options):
    """A device of the cell's sizing table, {w, l, nf} with w the total width."""
    return draw_mos(canvas, polarity, hv, finger_width(size), size["l"], size["nf"], **options)


def probe(polarity, hv, size, **options):
    """The device as mos() would draw it at x = 0, on a scratch layout, to place others by it."""
    layout = draw.new_layout()
    return mos(draw.Canvas(layout, layout.create_cell("probe")), polarity, hv, size, x=0.0, **options)


def extent(device):
    """x range of a device's Activ, GatPoly, Cont and Metal1, with room for a via pad on its head."""
    xs = [device.activ[0], device.activ[2], device.strap[0], device.strap[2]]
    xs += [edge for strip in device.strips for edge in (strip.x1, strip.x2)]
    if device.head:
        xs += [device.head[2] - PAD, device.head[0] + PAD]
    return min(xs), max(xs)


def row_fits(size, template, polarity):
    """Refuses a finger wider than its hv row."""
    row = template["rows.hv_pmos_width" if polarity == "p" else "rows.hv_nmos_width"]
    if finger_width(size) > row + 1e-9:
        raise draw.RuleError(f"a finger of {finger_width(size)} um is wider than the hv {polarity}-row ({row} um)")


def head_via(canvas, head, x):
    """Via1 on a gate contact head; the Metal1 is stretched along y to meet M1.d."""
    y = tech.snap((head[1] + head[3]) / 2)
    draw_via1(canvas, x, y)
    canvas.box("Metal1", x - PAD / 2, y - HEAD_PAD / 2, x + PAD / 2, y + HEAD_PAD / 2)
    return y


def lv_inverter(canvas, template, p_size, n_size, x, head="left"):
    """An inverter on the lv rows: sources to the VDD and VSS rails, drains joined on Metal1.

    P and N share the gate strap between the rows, and only the P device draws the head."""
    p = mos(canvas, "p", False, p_size, strap="top", head=head, x=x,
            y=template["rows.lv_pmos_bottom"], wells=False)
    n = mos(canvas, "n", False, n_size, strap="bottom", head="none", x=x, y=template["rows.lv_nmos_bottom"])
    vdd_high = template["rails.VDD"][1]
    vss_low = template["rails.VSS"][0]
    for strip in p.source_strips():
        canvas.box("Metal1", strip.x1, vdd_high - 0.01, strip.x2, strip.y1 + 0.01)
    for strip in n.source_strips():
        canvas.box("Metal1", strip.x1, strip.y2 - 0.01, strip.x2, vss_low + 0.01)
    for top, bottom in zip(p.drain_strips(), n.drain_strips()):
        canvas.box("Metal1", top.x1, top.y2 - 0.01, top.x2, bottom.y1 + 0.01)
    return p, n


def vdd_island(canvas, template, first, last):
    """The VDD NWell around lv PMOS first to last, with its own tie under the VDD rail."""
    low, high = template["wells.vdd_nwell"]
    x1 = tech.snap(first.activ[0] - tech.NW_C)
    x2 = tech.snap(last.activ[2] + tech.NW_C)
    canvas.box("NWell", x1, low, x2, high)
    tie_low, tie_high = template["ties.vdd"]
    draw_tie(canvas, "ntap", tech.snap(x2 - x1 - 2 * tech.NW_E), tech.snap(tie_high - tie_low),
             tech.snap(x1 + tech.NW_E), tie_low, wells=False)


def spine_x(template):
    """x of the X spine: the centre of the X pin, from which each cell places its devices."""
    low, high = template["pins.X"]
    return tech.snap((low + high) / 2)


def x_pin(canvas, template, track_left, track_right, x=None, bottom=0.0, pin=True, net="X"):
    """X at the pad edge: a Via1 on the output's track segment, Metal2 down to the pin over padres.

    With pin False the spine at x reaches down to bottom only, for a converter that drives another
    stage of its slice."""
    track_low, track_high = template["rows.track"]
    track_y = tech.snap((track_low + track_high) / 2)
    x = spine_x(template) if x is None else x
    if not track_left + PAD / 2 <= x <= track_right - PAD / 2:
        raise draw.RuleError(f"X spine at x = {x} lies off the output track ({track_left} to {track_right}); "
                             f"move the device columns")
    half = (template["pins.X"][1] - template["pins.X"][0]) / 2
    low, high = tech.snap(x - half), tech.snap(x + half)
    draw_via1(canvas, x, track_y)
    canvas.box("Metal2", low, bottom, high, track_y + PAD / 2)
    if pin:
        draw_rail(canvas, net, "Metal2", low, 0, high, template["pins.X_height"])
    return track_y


def input_pin(canvas, template, net, x, bottom):
    """An input on Metal2 from y = bottom up to its pin at the core edge."""
    width, height = template["pins.A_width"], template.height
    canvas.box("Metal2", x - width / 2, bottom, x + width / 2, height)
    draw_rail(canvas, net, "Metal2", x - width / 2, height - template["pins.A_height"], x + width / 2, height)
