"""imshift_halflatch: the pass-transistor half-latch converter of the sub-threshold level-shifter
paper's Figure 3, with an lv inverter at the input (finding R15); a rival, measured and not offered
unless it meets the binding rows."""
from .. import sizes as sizes_, tech
from ..draw import RuleError
from ..pcells.ties import draw_via1
from .parts import PAD, WIRE2, finger_width, input_pin
from . import std
from .std import ab_to_gate, draw_core, vss_bus

NAME = "imshift_halflatch"
TITLE = "pass-transistor half-latch level-up shifter, 1.2 V to 3.3 V, with an lv input inverter"
PORTS = ("A", "X", "VDD", "VDDH", "VSS")
# signal pins and the rail each swings to; the function in Liberty syntax
INPUTS = {"A": "VDD"}
OUTPUTS = {"X": ("VDDH", "A")}
ROLE = "level_shifter"

# devices as drain, gate, source and bulk; their sizes are in halflatch.toml. The slice is drawn on
# imshift_std's columns, so the devices keep their places there: MN1 is the pass device, MN2 the hv
# inverter's NMOS, MP2 its PMOS and MP1 the half-latch; node P takes the place of std's xb.
CIRCUIT = (
    # imshift_std's input inverter, device for device
    std.CIRCUIT[0],
    ("pass device, hv inverter and half-latch on VDDH", (
        ("MN1", "P VDD ab VSS", "sg13_hv_nmos"),
        ("MN2", "X ab VSS VSS", "sg13_hv_nmos"),
        ("MP1", "P X VDDH VDDH", "sg13_hv_pmos"),
        ("MP2", "X P VDDH VDDH", "sg13_hv_pmos"),
    )),
)


def draw(canvas, template, sizes=None):
    sizes = sizes or sizes_.load(NAME).devices
    core = draw_core(canvas, template, sizes)
    mn1, mn2 = core.mn1, core.mn2

    # VSS: a Metal2 bus over MN2's sources, up to the VSS rail
    vss_bus(canvas, template, sizes, mn2.source_strips())

    # MN1 gate on VDD
    head = mn1.head
    canvas.box("Metal1", head[0], head[3] - 0.01, head[2], template["rails.VDD"][0] + 0.01)

    # A: pin at the core edge down to the inverter's head only
    input_pin(canvas, template, "A", core.a_x, core.inverter_y - PAD / 2)

    # ab: the inverter's drain to MN2's gate and down onto MN1's sources
    bus_y = tech.snap(template["rows.hv_nmos_top"] - finger_width(sizes["MN1"]) / 2)
    drain_x = ab_to_gate(canvas, core.ip, mn2, low=bus_y - WIRE2 / 2)
    sources = mn1.source_strips()
    if not sources[0].x - PAD <= drain_x <= sources[-1].x + PAD:
        raise RuleError("the inverter's drain lies off MN1; the ab bus would reach past its sources")
    for strip in sources:
        draw_via1(canvas, strip.x, bus_y)
    canvas.box("Metal2", min(drain_x, sources[0].x) - WIRE2 / 2, bus_y - WIRE2 / 2,
               max(drain_x, sources[-1].x) + WIRE2 / 2, bus_y + WIRE2 / 2)
