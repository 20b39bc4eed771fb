"""MOS transistor with fingers: gates vertical, a poly strap joins the fingers
and ends in one gate contact beside the device."""
from dataclasses import dataclass, field

from .. import tech
from ..draw import RuleError, at_least, count, number

# length of a contacted source/drain region between two gates, and at the ends
SD_INNER = 2 * tech.CNT_F + tech.CNT_A
SD_OUTER = tech.CNT_F + tech.CNT_A + tech.CNT_C
CONTACT_PITCH = tech.CNT_A + tech.CNT_B
STRAP_GAP = tech.GAT_C
STRAP_WIDTH = tech.CNT_A + 2 * tech.CNT_D
HEAD_METAL = tech.CNT_A + 2 * tech.M1_C1

MIN_LENGTH = {
    ("n", False): (tech.GAT_A1, "Gat.a1"),
    ("p", False): (tech.GAT_A2, "Gat.a2"),
    ("n", True): (tech.GAT_A3, "Gat.a3"),
    ("p", True): (tech.GAT_A4, "Gat.a4"),
}
MIN_WIDTH = (tech.CNT_A + 2 * tech.CNT_C, "Cnt.a + 2 Cnt.c")

MODELS = {
    ("n", False): "sg13_lv_nmos",
    ("p", False): "sg13_lv_pmos",
    ("n", True): "sg13_hv_nmos",
    ("p", True): "sg13_hv_pmos",
}


@dataclass
class Strip:
    """Metal1 over one source/drain contact column."""
    index: int
    x1: float
    x2: float
    y1: float
    y2: float

    @property
    def x(self):
        return (self.x1 + self.x2) / 2


@dataclass
class Mos:
    polarity: str
    hv: bool
    w: float
    l: float
    nf: int
    strips: list = field(default_factory=list)
    head: tuple = None          # gate contact metal box
    strap: tuple = None         # poly strap box
    activ: tuple = None
    implant: tuple = None       # pSD box of a p device
    well: tuple = None          # NWell box of a p device
    oxide: tuple = None         # ThickGateOx box of an hv device

    @property
    def model(self):
        return MODELS[(self.polarity, self.hv)]

    def source_strips(self):
        return self.strips[0::2]

    def drain_strips(self):
        return self.strips[1::2]


def check(polarity, hv, w, l, nf):
    if polarity not in ("n", "p"):
        raise RuleError(f"polarity = {polarity!r} must be 'n' or 'p'")
    if not isinstance(hv, bool):
        raise RuleError(f"hv = {hv!r} must be True or False")
    w = number("w", w)
    l = number("l", l)
    nf = count("nf", nf)
    minimum, rule = MIN_LENGTH[(polarity, hv)]
    kind = ("hv " if hv else "lv ") + ("nmos" if polarity == "n" else "pmos")
    at_least(f"{kind} l", l, minimum, rule)
    at_least(f"{kind} w", w, *MIN_WIDTH)
    if nf < 1:
        raise RuleError(f"nf = {nf} must be at least 1")
    return w, l, nf


def draw_mos(canvas, polarity="n", hv=False, w=1.0, l=0.13, nf=1, strap="top",
             head="left", x=0.0, y=0.0, wells=True):
    """Draws the device with its Activ lower-left corner at (x, y)."""
    w, l, nf = check(polarity, hv, w, l, nf)
    if strap not in ("top", "bottom"):
        raise RuleError(f"strap = {strap!r} must be 'top' or 'bottom'")
    if head not in ("left", "right", "none"):
        raise RuleError(f"head = {head!r} must be 'left', 'right' or 'none'")
    device = Mos(polarity, hv, w, l, nf)
    length = 2 * SD_OUTER + nf * l + (nf - 1) * SD_INNER
    device.activ = (x, y, x + length, y + w)
    canvas.box("Activ", *device.activ)

    # contact columns
    contacts = int((w - 2 * tech.CNT_C + tech.CNT_B) / CONTACT_PITCH + 1e-9)
    span = contacts * tech.CNT_A + (contacts - 1) * tech.CNT_B
    cy = tech.snap(y + (w - span) / 2)
    column_x = [x + tech.CNT_C]
    for finger in range(nf):
        gate_right = x + SD_OUTER + finger * (l + SD_INNER) + l
        column_x.append(gate_right + tech.CNT_F)
    for index, cx in enumerate(column_x):
        cx = tech.snap(cx)
        for row in range(contacts):
            yy = cy + row * CONTACT_PITCH
            canvas.box("Cont", cx, yy, cx + tech.CNT_A, yy + tech.CNT_A)
        strip = Strip(index, cx, cx + tech.CNT_A, cy - tech.M1_C1, cy + span + tech.M1_C1)
        canvas.box("Metal1", strip.x1, strip.y1, strip.x2, strip.y2)
        device.strips.append(strip)

    # gates and strap
    if strap == "top":
        sy1, sy2 = y + w + STRAP_GAP, y + w + STRAP_GAP + STRAP_WIDTH
        gy1, gy2 = y - tech.GAT_C, sy2
    else:
        sy1, sy2 = y - STRAP_GAP - STRAP_WIDTH, y - STRAP_GAP
        gy1, gy2 = sy1, y + w + tech.GAT_C
    gate_x = [x + SD_OUTER + finger * (l + SD_INNER) for finger in range(nf)]
    for gx in gate_x:
        canvas.box("GatPoly", gx, gy1, gx + l, gy2)
    sx1, sx2 = gate_x[0], gate_x[-1] + l
    if head != "none":
        # the head sits one Metal1 space beyond the outer strip
        first, last = device.strips[0], device.strips[-1]
        if head == "left":
            mx2 = first.x1 - tech.M1_B
            mx1 = mx2 - HEAD_METAL
        else:
            mx1 = last.x2 + tech.M1_B
            mx2 = mx1 + HEAD_METAL
        hx1 = mx1 + tech.M1_C1
        hy1 = (sy1 + sy2 - tech.CNT_A) / 2
        canvas.box("Cont", hx1, hy1, hx1 + tech.CNT_A, hy1 + tech.CNT_A)
        px1, px2 = hx1 - tech.CNT_D, hx1 + tech.CNT_A + tech.CNT_D
        canvas.box("GatPoly", px1, sy1, px2, sy2)
        sx1, sx2 = min(sx1, px1), max(sx2, px2)
        device.head = (mx1, hy1 - tech.M1_C1, mx2, hy1 + tech.CNT_A + tech.M1_C1)
        canvas.box("Metal1", *device.head)
    device.strap = (sx1, sy1, sx2, sy2)
    canvas.box("GatPoly", *device.strap)

    # implant, well and thick oxide
    ax1, ay1, ax2, ay2 = device.activ
    if polarity == "p":
        grow_y = tech.PSD_I1 if hv else tech.PSD_I
        device.implant = (ax1 - tech.PSD_C, ay1 - grow_y, ax2 + tech.PSD_C, ay2 + grow_y)
        canvas.box("pSD", *device.implant)
        if wells:
            grow = tech.NW_C1 if hv else tech.NW_C
            device.well = (ax1 - grow, ay1 - grow, ax2 + grow, ay2 + grow)
            canvas.box("NWell", *device.well)
    if hv:
        grow = max(tech.TGO_A, tech.TGO_C)
        device.oxide = (ax1 - grow, ay1 - grow, ax2 + grow, ay2 + grow)
        canvas.box("ThickGateOx", *device.oxide)
    return device
