"""imshift_dvf4: lv input stage on VDD and the DVF4 core on VDDH."""
from functools import partial
from types import SimpleNamespace

from .. import sizes as sizes_, tech
from ..draw import RuleError
from ..pcells.ties import draw_via1
from .frame import draw_frame
from .parts import (COLUMN_GAP, PAD, WIRE2, extent, finger_width, head_via, input_pin, lv_inverter, mos, probe,
                    row_fits, spine_x, vdd_island, x_pin)

NAME = "imshift_dvf4"
TITLE = "DVF4 level-up shifter, 1.2 V to 3.3 V, with its own lv input stage"
PORTS = ("A", "X", "VDD", "VDDH", "VSS")
# signal pins and the rail each swings to; the function in Liberty syntax
INPUTS = {"A": "VDD"}
OUTPUTS = {"X": ("VDDH", "A")}
ROLE = "level_shifter"

# devices as drain, gate, source and bulk; their sizes are in dvf4.toml
CIRCUIT = (
    ("input stage on VDD", (
        ("I1N", "ab A VSS VSS", "sg13_lv_nmos"),
        ("I1P", "ab A VDD VDD", "sg13_lv_pmos"),
        ("I2N", "in ab VSS VSS", "sg13_lv_nmos"),
        ("I2P", "in ab VDD VDD", "sg13_lv_pmos"),
    )),
    ("DVF4 core on VDDH", (
        ("M1", "n in VSS VSS", "sg13_hv_nmos"),
        ("M2", "X VDD in VSS", "sg13_hv_nmos"),
        ("M3", "X n VDDH VDDH", "sg13_hv_pmos"),
        ("M4", "n X VDDH VDDH", "sg13_hv_pmos"),
    )),
)

# the last drain of M2 ends this far right of the X spine, so the spine lands on the output track
M2_REACH = 0.60
# lower-left Activ x of the first lv inverter, from the X spine
X_I1 = 4.00


def draw(canvas, template, sizes=None, stage=True):
    """The slice; with stage False, the paper's bare core, whose A drives M1 and M2 directly."""
    draw_core(canvas, template, sizes or sizes_.load(NAME).devices, stage)


def draw_core(canvas, template, sizes, stage=True, enable=False, stage_at=X_I1, shift=0.0, alone=True, pin="A"):
    """The slice's frame, core and stage; the devices and the bus's y, for a cell that adds to them.

    With enable set, M1's source and M2's gate are left for the enable's switches: neither is tied
    to its rail. stage_at places the first lv inverter, from the X spine. shift moves the converter
    along x; with alone False it draws no frame and no X pin, and its output ends on the spine's via
    at the track, for a cell that holds more than one converter."""
    if alone:
        draw_frame(canvas, template)
    track_low, track_high = template["rows.track"]
    vddh_top = template["rails.VDDH"][1]
    vdd_low = template["rails.VDD"][0]
    spine = tech.snap(spine_x(template) + shift)
    x_low = tech.snap(template["pins.X"][0] + shift)

    # columns from the devices' drawn extents: M2 by the spine, M1 to its left, M3 with its head
    # over M1's drain, which node n joins, and M4 to the left of M3
    p_bottom = template["rows.hv_pmos_bottom"]
    n_top = template["rows.hv_nmos_top"]
    n_width = finger_width(sizes["M2"])
    n_bottom = tech.snap(n_top - n_width)
    m1_bottom = tech.snap(n_top - finger_width(sizes["M1"]))
    for name, polarity in (("M1", "n"), ("M2", "n"), ("M3", "p"), ("M4", "p")):
        row_fits(sizes[name], template, polarity)
    shapes = {
        "M1": probe("n", True, sizes["M1"], strap="top", head="right", y=m1_bottom),
        "M2": probe("n", True, sizes["M2"], strap="top", head="right", y=n_bottom),
        "M3": probe("p", True, sizes["M3"], strap="top", head="left", y=p_bottom, wells=False),
        "M4": probe("p", True, sizes["M4"], strap="top", head="right", y=p_bottom, wells=False),
    }
    x_m2 = tech.snap(spine + M2_REACH - shapes["M2"].drain_strips()[-1].x2)
    x_m1 = tech.snap(x_m2 + extent(shapes["M2"])[0] - COLUMN_GAP - extent(shapes["M1"])[1])
    x_m3 = tech.snap(x_m1 + shapes["M1"].strips[1].x2 - shapes["M3"].head[2])
    x_m4 = tech.snap(x_m3 + extent(shapes["M3"])[0] - COLUMN_GAP - extent(shapes["M4"])[1])

    # hv PMOS row, in the VDDH well
    m4 = mos(canvas, "p", True, sizes["M4"], strap="top", head="right", x=x_m4, y=p_bottom, wells=False)
    m3 = mos(canvas, "p", True, sizes["M3"], strap="top", head="left", x=x_m3, y=p_bottom, wells=False)
    for source in (m4.strips[1], *m3.source_strips()):
        canvas.box("Metal1", source.x1, vddh_top - 0.01, source.x2, source.y1)

    # hv NMOS row
    m1 = mos(canvas, "n", True, sizes["M1"], strap="top", head="right", x=x_m1, y=m1_bottom)
    m2 = mos(canvas, "n", True, sizes["M2"], strap="top", head="right", x=x_m2, y=n_bottom)
    if (m3.drain_strips()[0].x1 > m2.drain_strips()[0].x1 or m3.drain_strips()[-1].x2 > m2.drain_strips()[-1].x2
            or m4.strips[0].x1 > m1.strips[1].x1):
        raise RuleError("a drain lies off its track segment; the device columns do not fit")

    # node n: M1 drain, M4 drain, M3 gate
    n_drain = m1.strips[1]
    m4_drain = m4.strips[0]
    m3_gate = m3.head
    canvas.box("Metal1", m4_drain.x1, track_low, m3_gate[2], track_high)
    canvas.box("Metal1", m4_drain.x1, m4_drain.y2 - 0.01, m4_drain.x2, track_low)
    canvas.box("Metal1", m3_gate[0], m3_gate[3] - 0.01, m3_gate[2], track_low)
    canvas.box("Metal1", n_drain.x1, track_high, n_drain.x2, n_drain.y1 + 0.01)

    # output X: M2 drains, M3 drain, M4 gate, the pin spine on Metal2
    m3_drain = m3.drain_strips()[0]
    m2_drains = m2.strips[1::2]
    canvas.box("Metal1", m3_drain.x1, track_low, m2_drains[-1].x2, track_high)
    for drain in m3.drain_strips():
        canvas.box("Metal1", drain.x1, drain.y2 - 0.01, drain.x2, track_low)
    for drain in m2_drains:
        canvas.box("Metal1", drain.x1, track_high - 0.01, drain.x2, drain.y1 + 0.01)
    head = m4.head
    head_y = head_via(canvas, head, head[0] + PAD / 2)
    canvas.box("Metal2", head[0], head_y - WIRE2 / 2, x_low + 0.01, head_y + WIRE2 / 2)
    track_y = x_pin(canvas, template, m3_drain.x1, m2_drains[-1].x2, x=spine, pin=alone,
                    bottom=0.0 if alone else head_y - WIRE2 / 2)

    if not enable:
        # M2 gate on VDD
        head = m2.head
        canvas.box("Metal1", head[0], head[3] - 0.01, head[2], vdd_low + 0.01)
        # M1 source to VSS on Metal2, over the VDD rail
        vss_riser(canvas, template, m1.strips[0])

    bus_y = tech.snap((n_bottom + template["rows.hv_nmos_top"]) / 2)
    head = m1.head
    head_x = tech.snap(head[0] + PAD / 2)
    head_y = head_via(canvas, head, head_x)
    canvas.box("Metal2", head_x - WIRE2 / 2, bus_y, head_x + WIRE2 / 2, head_y)
    for strip in m2.source_strips():
        draw_via1(canvas, strip.x, bus_y)

    core = SimpleNamespace(m1=m1, m2=m2, m3=m3, m4=m4, bus_y=bus_y, x_track_right=m2_drains[-1].x2, spine=spine,
                           track_y=track_y)
    # the bare core: A straight from the core edge onto the bus of M1's gate and M2's sources
    x_i1 = tech.snap(spine + stage_at)
    if not stage:
        canvas.box("Metal2", head_x - WIRE2 / 2, bus_y - WIRE2 / 2, x_i1 + WIRE2 / 2, bus_y + WIRE2 / 2)
        input_pin(canvas, template, pin, x_i1, bus_y - WIRE2 / 2)
        return core

    # in: I2 drains, M2 sources and M1 gate on a Metal2 bus
    _, drains = input_stage(canvas, template, sizes, x_i1, bus_y, pin)
    canvas.box("Metal2", head_x - WIRE2 / 2, bus_y - WIRE2 / 2, drains[0].x + WIRE2 / 2, bus_y + WIRE2 / 2)
    core.bus_x = drains[0].x
    return core


def input_stage(canvas, template, sizes, x_i1, bus_y, pin="A"):
    """The two-inverter lv input stage, I1 from x_i1 and I2 to its right, with its input pin from the
    core edge to I1's gate and a Metal2 riser from I2's first drain down to bus_y. Returns I1's P device and I2's
    drains."""
    options = dict(strap="top", head="left", y=template["rows.lv_pmos_bottom"], wells=False)
    first, second = probe("p", False, sizes["I1P"], **options), probe("p", False, sizes["I2P"], **options)
    x_i2 = tech.snap(x_i1 + extent(first)[1] + COLUMN_GAP - extent(second)[0])
    i1p, _ = lv_inverter(canvas, template, sizes["I1P"], sizes["I1N"], x_i1)
    i2p, _ = lv_inverter(canvas, template, sizes["I2P"], sizes["I2N"], x_i2)
    vdd_island(canvas, template, i1p, i2p)
    strap_low, strap_high = template["rows.lv_strap"]

    # ab: I1 drain to I2 gate
    ab = i1p.drain_strips()[0]
    canvas.box("Metal1", ab.x1, strap_low + 0.02, i2p.head[2], strap_high - 0.02)

    # in: I2 drains joined, then down on Metal2
    drains = i2p.drain_strips()
    canvas.box("Metal1", drains[0].x1, strap_low + 0.02, drains[-1].x2, strap_high - 0.02)
    strap_y = tech.snap((strap_low + strap_high) / 2)
    draw_via1(canvas, drains[0].x, strap_y)
    canvas.box("Metal2", drains[0].x - WIRE2 / 2, bus_y, drains[0].x + WIRE2 / 2, strap_y)

    # the input from the core edge down to the I1 gate
    head = i1p.head
    head_x = tech.snap(head[2] - PAD / 2)
    head_y = head_via(canvas, head, head_x)
    input_pin(canvas, template, pin, head_x, head_y)
    return i1p, drains


def riser_via_y(template):
    """y of a VSS riser's lower via, on an hv NMOS source strip."""
    return tech.snap(template["rows.hv_nmos_top"] - 0.50)


def vss_riser(canvas, template, strip, via_y=None):
    """An hv NMOS source up to the VSS rail on Metal2, over the VDD rail; via_y, its lower via."""
    via_y = riser_via_y(template) if via_y is None else via_y
    vss_y = tech.snap((template["rails.VSS"][0] + template.height) / 2)
    draw_via1(canvas, strip.x, via_y)
    draw_via1(canvas, strip.x, vss_y)
    canvas.box("Metal2", strip.x - WIRE2 / 2, via_y, strip.x + WIRE2 / 2, vss_y)


# The paper's bare core (section 3, Figure 4), drawn for the study and never a library cell
# (finding R6): its driver feeds M1's gate and M2's source through A.
STAGE = tuple(name for name, _, _ in CIRCUIT[0][1])
CORE = SimpleNamespace(
    NAME="imshift_dvf4_core",
    TABLE=NAME,
    TITLE="the DVF4 core of imshift_dvf4 without its input stage, a study circuit",
    PORTS=PORTS,
    UNUSED=STAGE,
    CIRCUIT=(("DVF4 core on VDDH, driven on A", tuple(
        (name, " ".join("A" if node == "in" else node for node in nodes.split()), model)
        for name, nodes, model in CIRCUIT[1][1])),),
    draw=partial(draw, stage=False),
)
