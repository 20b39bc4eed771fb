"""imshift_std: the standard cross-coupled converter, an lv input inverter on VDD and the
hv pull-downs and cross-coupled PMOS pair on VDDH."""
from .. import tech
from ..draw import RuleError
from ..pcells.ties import draw_via1
from .frame import draw_frame
from .parts import PAD, WIRE2, finger_width, head_via, input_pin, lv_inverter, mos, probe, spine_x, vdd_island, x_pin

NAME = "imshift_std"
PORTS = ("A", "X", "VDD", "VDDH", "VSS")
# signal pins and the rail each swings to; the function in Liberty syntax
INPUTS = {"A": "VDD"}
OUTPUTS = {"X": ("VDDH", "A")}
ROLE = "level_shifter"

# device sizes in um, w the total width, matching schematics/imshift_std.spice
MN1 = dict(w=4.00, l=0.45, nf=2)
MN2 = dict(w=16.00, l=0.45, nf=8)
MP1 = dict(w=0.30, l=2.00, nf=1)
MP2 = dict(w=0.50, l=0.45, nf=1)
IP = dict(w=2.24, l=0.13, nf=2)
IN = dict(w=1.48, l=0.13, nf=2)

# lower-left Activ x of each device, from the centre of the X pin
X_MN2 = -4.00
X_MN1 = -6.85
X_MP2 = -5.50
X_MP1 = -9.00


def draw(canvas, template):
    draw_frame(canvas, template)
    track_low, track_high = template["rows.track"]
    vddh_top = template["rails.VDDH"][1]
    vss_low = template["rails.VSS"][0]
    height = template.height
    x_low = template["pins.X"][0]
    spine = spine_x(template)

    def column(offset):
        return tech.snap(spine + offset)

    # hv PMOS row in the VDDH well: MP1 (gate X, drain xb) and MP2 (gate xb, drain X)
    p_bottom = template["rows.hv_pmos_bottom"]
    mp1 = mos(canvas, "p", True, MP1, strap="top", head="left", x=column(X_MP1), y=p_bottom, wells=False)
    mp2 = mos(canvas, "p", True, MP2, strap="top", head="left", x=column(X_MP2), y=p_bottom, wells=False)
    for device in (mp1, mp2):
        source = device.strips[0]
        canvas.box("Metal1", source.x1, vddh_top - 0.01, source.x2, source.y1 + 0.01)

    # hv NMOS row: MN1 (gate A, drain xb) and MN2 (gate ab, drain X), sources on VSS
    n_top = template["rows.hv_nmos_top"]
    mn1 = mos(canvas, "n", True, MN1, strap="top", head="left", x=column(X_MN1),
              y=tech.snap(n_top - finger_width(MN1)))
    mn2 = mos(canvas, "n", True, MN2, strap="top", head="left", x=column(X_MN2),
              y=tech.snap(n_top - finger_width(MN2)))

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
    mp2_drain = mp2.strips[1]
    mn2_drains = mn2.drain_strips()
    canvas.box("Metal1", mp2_drain.x1, track_low, mn2_drains[-1].x2, track_high)
    canvas.box("Metal1", mp2_drain.x1, mp2_drain.y2 - 0.01, mp2_drain.x2, track_low + 0.01)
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

    # VSS: a Metal2 bus over every NMOS source, up to the VSS rail at the right end of MN2
    sources = mn1.source_strips() + mn2.source_strips()
    bus_y = tech.snap(n_top - finger_width(MN2) / 2)
    vss_y = tech.snap((vss_low + height) / 2)
    for strip in sources:
        draw_via1(canvas, strip.x, bus_y)
    canvas.box("Metal2", sources[0].x - WIRE2 / 2, bus_y - WIRE2 / 2, sources[-1].x + WIRE2 / 2, bus_y + WIRE2 / 2)
    riser = sources[-1].x
    draw_via1(canvas, riser, vss_y)
    canvas.box("Metal2", riser - WIRE2 / 2, bus_y, riser + WIRE2 / 2, vss_y)

    # lv input inverter, placed so that its gate head sits above the head of MN1
    a_x = tech.snap(mn1.head[0] + PAD / 2)
    shape = probe("p", False, IP, strap="top", head="left", y=template["rows.lv_pmos_bottom"], wells=False)
    inverter_x = tech.snap(a_x - (shape.head[0] + PAD / 2))
    ip, _ = lv_inverter(canvas, template, IP, IN, inverter_x)
    vdd_island(canvas, template, ip, ip)

    # A: pin at the core edge, down through the inverter's head to the head of MN1
    inverter_y = head_via(canvas, ip.head, a_x)
    mn1_y = head_via(canvas, mn1.head, a_x)
    input_pin(canvas, template, "A", a_x, mn1_y - PAD / 2)
    if inverter_y <= mn1_y:
        raise RuleError("the inverter's head lies below the head of MN1")

    # ab: inverter drain down to the head of MN2, which sits between MN1 and MN2
    drain = ip.drain_strips()[0]
    drain_y = tech.snap((drain.y1 + drain.y2) / 2)
    draw_via1(canvas, drain.x, drain_y)
    head = mn2.head
    gate_x = tech.snap(head[0] + PAD / 2)
    gate_y = head_via(canvas, head, gate_x)
    canvas.box("Metal2", drain.x - WIRE2 / 2, gate_y - WIRE2 / 2, drain.x + WIRE2 / 2, drain_y + PAD / 2)
    canvas.box("Metal2", min(drain.x, gate_x) - WIRE2 / 2, gate_y - WIRE2 / 2,
               max(drain.x, gate_x) + WIRE2 / 2, gate_y + WIRE2 / 2)
