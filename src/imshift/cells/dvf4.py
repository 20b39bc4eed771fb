"""imshift_dvf4: lv input stage on VDD and the DVF4 core on VDDH."""
from .. import tech
from ..pcells.mos import draw_mos
from ..pcells.ties import draw_via1
from .frame import draw_frame
from .parts import PAD, WIRE2, finger_width, head_via, input_pin, lv_inverter, spine_x, vdd_island, x_pin

NAME = "imshift_dvf4"
PORTS = ("A", "X", "VDD", "VDDH", "VSS")
# signal pins and the rail each swings to; the function in Liberty syntax
INPUTS = {"A": "VDD"}
OUTPUTS = {"X": ("VDDH", "A")}
ROLE = "level_shifter"

# device sizes in um, matching schematics/imshift_dvf4.spice
M1 = dict(w=2.00, l=0.45, nf=1)
M2 = dict(w=12.00, l=0.45, nf=6)
M3 = dict(w=0.40, l=0.60, nf=1)
M4 = dict(w=0.30, l=1.50, nf=1)
I1P = dict(w=1.12, l=0.13, nf=1)
I1N = dict(w=0.74, l=0.13, nf=1)
I2P = dict(w=4.48, l=0.13, nf=4)
I2N = dict(w=2.96, l=0.13, nf=4)

# lower-left Activ x of each column of devices, from the centre of the X pin
X_M4 = -14.00
X_M3 = -10.00
X_M1 = -12.00
X_M2 = -3.80
X_I1 = 4.00
X_I2 = 6.00

def draw(canvas, template):
    draw_frame(canvas, template)
    track_low, track_high = template["rows.track"]
    vddh_top = template["rails.VDDH"][1]
    vdd_low = template["rails.VDD"][0]
    vss_low = template["rails.VSS"][0]
    height = template.height
    x_low = template["pins.X"][0]
    spine = spine_x(template)

    def column(offset):
        return tech.snap(spine + offset)

    # hv PMOS row, in the VDDH well
    p_bottom = template["rows.hv_pmos_bottom"]
    m4 = draw_mos(canvas, "p", True, finger_width(M4), M4["l"], M4["nf"], strap="top", head="right",
                  x=column(X_M4), y=p_bottom, wells=False)
    m3 = draw_mos(canvas, "p", True, finger_width(M3), M3["l"], M3["nf"], strap="top", head="left",
                  x=column(X_M3), y=p_bottom, wells=False)
    for source in (m4.strips[1], m3.strips[0]):
        canvas.box("Metal1", source.x1, vddh_top - 0.01, source.x2, source.y1)

    # hv NMOS row
    n_width = finger_width(M2)
    n_bottom = tech.snap(template["rows.hv_nmos_top"] - n_width)
    m1 = draw_mos(canvas, "n", True, finger_width(M1), M1["l"], M1["nf"], strap="top", head="right",
                  x=column(X_M1), y=tech.snap(template["rows.hv_nmos_top"] - finger_width(M1)))
    m2 = draw_mos(canvas, "n", True, n_width, M2["l"], M2["nf"], strap="top",
                  head="right", x=column(X_M2), y=n_bottom)

    # node n: M1 drain, M4 drain, M3 gate
    n_drain = m1.strips[1]
    m4_drain = m4.strips[0]
    m3_gate = m3.head
    canvas.box("Metal1", m4_drain.x1, track_low, m3_gate[2], track_high)
    canvas.box("Metal1", m4_drain.x1, m4_drain.y2 - 0.01, m4_drain.x2, track_low)
    canvas.box("Metal1", m3_gate[0], m3_gate[3] - 0.01, m3_gate[2], track_low)
    canvas.box("Metal1", n_drain.x1, track_high, n_drain.x2, n_drain.y1 + 0.01)

    # output X: M2 drains, M3 drain, M4 gate, the pin spine on Metal2
    m3_drain = m3.strips[1]
    m2_drains = m2.strips[1::2]
    canvas.box("Metal1", m3_drain.x1, track_low, m2_drains[-1].x2, track_high)
    canvas.box("Metal1", m3_drain.x1, m3_drain.y2 - 0.01, m3_drain.x2, track_low)
    for drain in m2_drains:
        canvas.box("Metal1", drain.x1, track_high - 0.01, drain.x2, drain.y1 + 0.01)
    x_pin(canvas, template, m3_drain.x1, m2_drains[-1].x2)
    head = m4.head
    head_y = head_via(canvas, head, head[0] + PAD / 2)
    canvas.box("Metal2", head[0], head_y - WIRE2 / 2, x_low + 0.01, head_y + WIRE2 / 2)

    # M2 gate on VDD
    head = m2.head
    canvas.box("Metal1", head[0], head[3] - 0.01, head[2], vdd_low + 0.01)

    # M1 source to VSS on Metal2, over the VDD rail
    source = m1.strips[0]
    via_y = tech.snap(template["rows.hv_nmos_top"] - 0.50)
    vss_y = tech.snap((vss_low + height) / 2)
    draw_via1(canvas, source.x, via_y)
    draw_via1(canvas, source.x, vss_y)
    canvas.box("Metal2", source.x - WIRE2 / 2, via_y, source.x + WIRE2 / 2, vss_y)

    # lv input stage
    i1p, _ = lv_inverter(canvas, template, I1P, I1N, column(X_I1))
    i2p, _ = lv_inverter(canvas, template, I2P, I2N, column(X_I2))
    vdd_island(canvas, template, i1p, i2p)
    strap_low, strap_high = template["rows.lv_strap"]

    # ab: I1 drain to I2 gate
    ab = i1p.drain_strips()[0]
    canvas.box("Metal1", ab.x1, strap_low + 0.02, i2p.head[2], strap_high - 0.02)

    # in: I2 drains, M2 sources and M1 gate on a Metal2 bus
    drains = i2p.drain_strips()
    canvas.box("Metal1", drains[0].x1, strap_low + 0.02, drains[-1].x2, strap_high - 0.02)
    strap_y = tech.snap((strap_low + strap_high) / 2)
    bus_y = tech.snap((n_bottom + template["rows.hv_nmos_top"]) / 2)
    draw_via1(canvas, drains[0].x, strap_y)
    canvas.box("Metal2", drains[0].x - WIRE2 / 2, bus_y, drains[0].x + WIRE2 / 2, strap_y)
    for strip in m2.source_strips():
        draw_via1(canvas, strip.x, bus_y)
    head = m1.head
    head_x = tech.snap(head[0] + PAD / 2)
    head_y = head_via(canvas, head, head_x)
    canvas.box("Metal2", head_x - WIRE2 / 2, bus_y, head_x + WIRE2 / 2, head_y)
    canvas.box("Metal2", head_x - WIRE2 / 2, bus_y - WIRE2 / 2, drains[0].x + WIRE2 / 2, bus_y + WIRE2 / 2)

    # A from the core edge down to the I1 gate
    head = i1p.head
    head_x = tech.snap(head[2] - PAD / 2)
    head_y = head_via(canvas, head, head_x)
    input_pin(canvas, template, "A", head_x, head_y)
