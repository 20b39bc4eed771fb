"""imshift_std: the standard cross-coupled converter, an lv input inverter on VDD and the
hv pull-downs and cross-coupled PMOS pair on VDDH."""
from types import SimpleNamespace

from .. import sizes as sizes_, tech
from ..draw import RuleError
from ..pcells.ties import draw_via1
from .frame import draw_frame
from .parts import (COLUMN_GAP, PAD, WIRE2, extent, finger_width, head_via, input_pin, lv_inverter, mos, probe,
                    row_fits, spine_x, vdd_island, x_pin)

NAME = "imshift_std"
TITLE = "standard cross-coupled level-up shifter, 1.2 V to 3.3 V, X = A"
PORTS = ("A", "X", "VDD", "VDDH", "VSS")
# signal pins and the rail each swings to; the function in Liberty syntax
INPUTS = {"A": "VDD"}
OUTPUTS = {"X": ("VDDH", "A")}
ROLE = "level_shifter"

# devices as drain, gate, source and bulk; their sizes are in std.toml
CIRCUIT = (
    ("input inverter on VDD", (
        ("IN", "ab A VSS VSS", "sg13_lv_nmos"),
        ("IP", "ab A VDD VDD", "sg13_lv_pmos"),
    )),
    ("hv pull-downs and cross-coupled hv PMOS pair on VDDH", (
        ("MN1", "xb A VSS VSS", "sg13_hv_nmos"),
        ("MN2", "X ab VSS VSS", "sg13_hv_nmos"),
        ("MP1", "xb X VDDH VDDH", "sg13_hv_pmos"),
        ("MP2", "X xb VDDH VDDH", "sg13_hv_pmos"),
    )),
)

# the last drain of MN2 ends this far right of the X spine, so the spine lands on the output track
MN2_REACH = 0.60


def draw(canvas, template, sizes=None):
    sizes = sizes or sizes_.load(NAME).devices
    core = draw_core(canvas, template, sizes)
    mn1, mn2 = core.mn1, core.mn2

    # VSS: a Metal2 bus over every NMOS source, up to the VSS rail at the right end of MN2
    vss_bus(canvas, template, sizes, mn1.source_strips() + mn2.source_strips())

    # A: pin at the core edge, down through the inverter's head to the head of MN1
    mn1_y = head_via(canvas, mn1.head, core.a_x)
    input_pin(canvas, template, "A", core.a_x, mn1_y - PAD / 2)
    if core.inverter_y <= mn1_y:
        raise RuleError("the inverter's head lies below the head of MN1")

    # ab: inverter drain down to the head of MN2, which sits between MN1 and MN2
    ab_to_gate(canvas, core.ip, mn2)


def draw_core(canvas, template, sizes):
    """The frame, the four hv devices with the xb and X track, MP1's gate on X, and the lv inverter
    with its head above MN1's head; what the two cells add is left to them. Returns the devices, the
    x of the inverter's head column and the y of its head via."""
    draw_frame(canvas, template)
    track_low, track_high = template["rows.track"]
    vddh_top = template["rails.VDDH"][1]
    x_low = template["pins.X"][0]
    spine = spine_x(template)

    # columns from the devices' drawn extents: MN2 by the spine, MN1 to its left, MP2 with its
    # head over MN1's last drain, which node xb joins, and MP1 to the left of MP2 and of MN1's drains
    p_bottom = template["rows.hv_pmos_bottom"]
    n_top = template["rows.hv_nmos_top"]
    mn1_bottom = tech.snap(n_top - finger_width(sizes["MN1"]))
    mn2_bottom = tech.snap(n_top - finger_width(sizes["MN2"]))
    for name, polarity in (("MN1", "n"), ("MN2", "n"), ("MP1", "p"), ("MP2", "p")):
        row_fits(sizes[name], template, polarity)
    shapes = {
        "MN1": probe("n", True, sizes["MN1"], strap="top", head="left", y=mn1_bottom),
        "MN2": probe("n", True, sizes["MN2"], strap="top", head="left", y=mn2_bottom),
        "MP1": probe("p", True, sizes["MP1"], strap="top", head="left", y=p_bottom, wells=False),
        "MP2": probe("p", True, sizes["MP2"], strap="top", head="left", y=p_bottom, wells=False),
    }
    x_mn2 = tech.snap(spine + MN2_REACH - shapes["MN2"].drain_strips()[-1].x2)
    x_mn1 = tech.snap(x_mn2 + extent(shapes["MN2"])[0] - COLUMN_GAP - extent(shapes["MN1"])[1])
    x_mp2 = tech.snap(x_mn1 + shapes["MN1"].drain_strips()[-1].x2 - shapes["MP2"].head[2])
    x_mp1 = tech.snap(min(x_mp2 + extent(shapes["MP2"])[0] - COLUMN_GAP - extent(shapes["MP1"])[1],
                          x_mn1 + shapes["MN1"].drain_strips()[0].x1 - shapes["MP1"].strips[1].x1))

    # hv PMOS row in the VDDH well: MP1 (gate X, drain xb) and MP2 (gate xb, drain X)
    mp1 = mos(canvas, "p", True, sizes["MP1"], strap="top", head="left", x=x_mp1, y=p_bottom, wells=False)
    mp2 = mos(canvas, "p", True, sizes["MP2"], strap="top", head="left", x=x_mp2, y=p_bottom, wells=False)
    for source in mp1.source_strips() + mp2.source_strips():
        canvas.box("Metal1", source.x1, vddh_top - 0.01, source.x2, source.y1 + 0.01)

    # hv NMOS row: MN1 (gate A, drain xb) and MN2 (gate ab, drain X), sources on VSS
    mn1 = mos(canvas, "n", True, sizes["MN1"], strap="top", head="left", x=x_mn1, y=mn1_bottom)
    mn2 = mos(canvas, "n", True, sizes["MN2"], strap="top", head="left", x=x_mn2, y=mn2_bottom)
    if mp2.drain_strips()[0].x1 > mn2.drain_strips()[0].x1 or mp2.drain_strips()[-1].x2 > mn2.drain_strips()[-1].x2:
        raise RuleError("a drain of X lies off its track segment; the device columns do not fit")

    # node xb on the left of the track: MP1 drain, MN1 drain, MP2 gate
    xb_drains = [mp1.strips[1], *mn1.drain_strips()]
    xb_right = mp2.head[2]
    canvas.box("Metal1", mp1.strips[1].x1, track_low, xb_right, track_high)
    canvas.box("Metal1", mp2.head[0], mp2.head[3] - 0.01, mp2.head[2], track_low + 0.01)
    canvas.box("Metal1", mp1.strips[1].x1, mp1.strips[1].y2 - 0.01, mp1.strips[1].x2, track_low + 0.01)
    for drain in mn1.drain_strips():
        canvas.box("Metal1", drain.x1, track_high - 0.01, drain.x2, drain.y1 + 0.01)
    if not all(mp1.strips[1].x1 <= drain.x1 and drain.x2 <= xb_right for drain in xb_drains):
        raise RuleError("a drain of node xb lies off its track segment; move the device columns")

    # output X on the right of the track: MP2 drain, MN2 drains, the pin spine on Metal2
    mp2_drain = mp2.drain_strips()[0]
    mn2_drains = mn2.drain_strips()
    canvas.box("Metal1", mp2_drain.x1, track_low, mn2_drains[-1].x2, track_high)
    for drain in mp2.drain_strips():
        canvas.box("Metal1", drain.x1, drain.y2 - 0.01, drain.x2, track_low + 0.01)
    for drain in mn2_drains:
        canvas.box("Metal1", drain.x1, track_high - 0.01, drain.x2, drain.y1 + 0.01)
    if mp2_drain.x1 - xb_right < tech.M1_B:
        raise RuleError("the xb and X segments of the track are closer than M1.b")
    x_pin(canvas, template, mp2_drain.x1, mn2_drains[-1].x2)

    # MP1 gate to X on Metal2, below the track
    head = mp1.head
    head_x = tech.snap(head[0] + PAD / 2)
    head_y = head_via(canvas, head, head_x)
    canvas.box("Metal2", head_x - WIRE2 / 2, head_y - WIRE2 / 2, x_low + 0.01, head_y + WIRE2 / 2)

    # lv input inverter, placed so that its gate head sits above the head of MN1
    a_x = tech.snap(mn1.head[0] + PAD / 2)
    shape = probe("p", False, sizes["IP"], strap="top", head="left", y=template["rows.lv_pmos_bottom"], wells=False)
    inverter_x = tech.snap(a_x - (shape.head[0] + PAD / 2))
    ip, _ = lv_inverter(canvas, template, sizes["IP"], sizes["IN"], inverter_x)
    vdd_island(canvas, template, ip, ip)
    drains = ip.drain_strips()
    if len(drains) > 1:
        strap_low, strap_high = template["rows.lv_strap"]
        canvas.box("Metal1", drains[0].x1, strap_low + 0.02, drains[-1].x2, strap_high - 0.02)
    inverter_y = head_via(canvas, ip.head, a_x)
    return SimpleNamespace(mn1=mn1, mn2=mn2, mp1=mp1, mp2=mp2, ip=ip, a_x=a_x, inverter_y=inverter_y)


def vss_bus(canvas, template, sizes, sources):
    """A Metal2 bus at MN2's middle over the given NMOS sources, up to the VSS rail at the last one."""
    vss_low, height = template["rails.VSS"][0], template.height
    bus_y = tech.snap(template["rows.hv_nmos_top"] - finger_width(sizes["MN2"]) / 2)
    vss_y = tech.snap((vss_low + height) / 2)
    for strip in sources:
        draw_via1(canvas, strip.x, bus_y)
    canvas.box("Metal2", sources[0].x - WIRE2 / 2, bus_y - WIRE2 / 2, sources[-1].x + WIRE2 / 2, bus_y + WIRE2 / 2)
    riser = sources[-1].x
    draw_via1(canvas, riser, vss_y)
    canvas.box("Metal2", riser - WIRE2 / 2, bus_y, riser + WIRE2 / 2, vss_y)
    return bus_y


def ab_to_gate(canvas, ip, mn2, low=None):
    """ab on Metal2 from the inverter's drain down to MN2's head, or further down to y = low; returns the
    x of its vertical run."""
    drain = ip.drain_strips()[0]
    drain_y = tech.snap((drain.y1 + drain.y2) / 2)
    draw_via1(canvas, drain.x, drain_y)
    head = mn2.head
    gate_x = tech.snap(head[0] + PAD / 2)
    gate_y = head_via(canvas, head, gate_x)
    bottom = gate_y - WIRE2 / 2 if low is None else min(low, gate_y - WIRE2 / 2)
    canvas.box("Metal2", drain.x - WIRE2 / 2, bottom, drain.x + WIRE2 / 2, drain_y + PAD / 2)
    canvas.box("Metal2", min(drain.x, gate_x) - WIRE2 / 2, gate_y - WIRE2 / 2,
               max(drain.x, gate_x) + WIRE2 / 2, gate_y + WIRE2 / 2)
    return drain.x
