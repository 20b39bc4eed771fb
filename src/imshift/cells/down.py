"""imshift_down: the level-down shifter, 3.3 V to 1.2 V, X = A.

A comes from the pad edge over padres and drives the thick-oxide gates of an hv inverter on VDD,
whose PMOS sits in its own VDD well; an lv inverter on VDD drives X at the core edge."""
from .. import sizes as sizes_, tech
from ..draw import RuleError
from ..pcells.ties import draw_rail, draw_via1
from .frame import draw_frame
from .parts import PAD, WIRE2, finger_width, head_via, input_pin, lv_inverter, mos, probe, spine_x, vdd_island

NAME = "imshift_down"
TITLE = "level-down shifter, 3.3 V to 1.2 V, X = A"
PORTS = ("A", "X", "VDD", "VDDH", "VSS")
# signal pins and the rail each swings to; the function in Liberty syntax
INPUTS = {"A": "VDDH"}
OUTPUTS = {"X": ("VDD", "A")}
ROLE = "level_shifter"
DIRECTION = "HL"
# input transitions of the Liberty tables (ns). X rises when A passes MN's threshold, well under half of
# VDDH, so the rise delay falls steeply and bends with A's slew; at ff the library's six slews left the
# tables 2.9 ps off ngspice halfway between 0.2 and 0.5 ns, hence 0.35 and 0.75 ns as well
SLEWS_NS = (0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0)
# the pin that meets the pad's padres at the pad edge
PAD_PIN = "A"

# devices as drain, gate, source and bulk; their sizes are in down.toml
CIRCUIT = (
    ("hv inverter on VDD, thick-oxide gates on A", (
        ("MN", "n A VSS VSS", "sg13_hv_nmos"),
        ("MP", "n A VDD VDD", "sg13_hv_pmos"),
    )),
    ("lv output inverter on VDD", (
        ("IN", "X n VSS VSS", "sg13_lv_nmos"),
        ("IP", "X n VDD VDD", "sg13_lv_pmos"),
    )),
)

# room between MN's Activ and MP's, past NW.d1 on the NMOS side and NW.c1 on the PMOS side
WELL_GAP = 1.30
# the hv devices' Activ, below the hv NMOS row's top; MP's well keeps NW.b1 from the VDDH band
HV_WIDTH = 1.00


def draw(canvas, template, sizes=None):
    sizes = sizes or sizes_.load(NAME).devices
    draw_frame(canvas, template)
    vss_low, height = template["rails.VSS"][0], template.height
    vdd_low = template["rails.VDD"][0]
    vss_y = tech.snap((vss_low + height) / 2)
    spine = spine_x(template)
    n_top = template["rows.hv_nmos_top"]

    # hv inverter: MN with the gate head on the A spine, MP to its right in a VDD well
    for name in ("MN", "MP"):
        if finger_width(sizes[name]) > HV_WIDTH + 1e-9:
            raise RuleError(f"a finger of {name} is wider than the {HV_WIDTH} um that its well allows")
    bottom = tech.snap(n_top - HV_WIDTH)
    well_low = tech.snap(template["wells.vddh_nwell"][1] + tech.NW_B1)
    if bottom - tech.NW_C1 < well_low - 1e-9:
        raise RuleError("MP's well comes closer than NW.b1 to the VDDH band")
    shape = probe("n", True, sizes["MN"], strap="bottom", head="left", y=bottom)
    x_mn = tech.snap(spine - (shape.head[0] + PAD / 2))
    mn = mos(canvas, "n", True, sizes["MN"], strap="bottom", head="left", x=x_mn, y=bottom)
    x_mp = tech.snap(mn.activ[2] + WELL_GAP)
    mp = mos(canvas, "p", True, sizes["MP"], strap="bottom", head="none", x=x_mp, y=bottom, wells=False)
    canvas.box("GatPoly", mn.strap[2] - 0.01, mn.strap[1], mp.strap[0] + 0.01, mn.strap[3])
    for strip in mp.source_strips():
        canvas.box("Metal1", strip.x1, strip.y2 - 0.01, strip.x2, vdd_low + 0.01)

    # A: from the pin over padres up to the gate head
    low, high = template["pins.X"]
    gate_y = head_via(canvas, mn.head, spine)
    canvas.box("Metal2", low, 0, high, gate_y + PAD / 2)
    draw_rail(canvas, "A", "Metal2", low, 0, high, template["pins.X_height"])

    # lv inverter above MP, its gate head over MP's first drain
    drain_x = mp.drain_strips()[0].x
    lv_shape = probe("p", False, sizes["IP"], strap="top", head="left", y=template["rows.lv_pmos_bottom"],
                     wells=False)
    x_lv = tech.snap(drain_x - (lv_shape.head[0] + PAD / 2))
    ip, _ = lv_inverter(canvas, template, sizes["IP"], sizes["IN"], x_lv)
    vdd_island(canvas, template, ip, ip)
    lv_drains = ip.drain_strips()
    if len(lv_drains) > 1:
        strap_low, strap_high = template["rows.lv_strap"]
        canvas.box("Metal1", lv_drains[0].x1, strap_low + 0.02, lv_drains[-1].x2, strap_high - 0.02)

    # one VDD well over MP and the lv PMOS
    island_low, island_high = template["wells.vdd_nwell"]
    canvas.box("NWell", min(mp.activ[0] - tech.NW_C1, ip.activ[0] - tech.NW_C), tech.snap(bottom - tech.NW_C1),
               max(mp.activ[2] + tech.NW_C1, ip.activ[2] + tech.NW_C), island_high)
    if mp.activ[0] - tech.NW_C1 - mn.activ[2] < tech.NW_D1 - 1e-9:
        raise RuleError("MN comes closer than NW.d1 to MP's well")

    # n: the hv drains on a Metal2 bar, up to the lv gate head
    bar_y = tech.snap((mn.activ[1] + mn.activ[3]) / 2)
    drains = [mn.drain_strips()[0], *mp.drain_strips()]
    for strip in drains:
        draw_via1(canvas, strip.x, bar_y)
    canvas.box("Metal2", drains[0].x - WIRE2 / 2, bar_y - WIRE2 / 2, drains[-1].x + WIRE2 / 2, bar_y + WIRE2 / 2)
    head_y = head_via(canvas, ip.head, drain_x)
    canvas.box("Metal2", drain_x - WIRE2 / 2, bar_y, drain_x + WIRE2 / 2, head_y)

    # MN's source up to the VSS rail
    source = mn.source_strips()[0]
    draw_via1(canvas, source.x, bar_y)
    draw_via1(canvas, source.x, vss_y)
    canvas.box("Metal2", source.x - WIRE2 / 2, bar_y, source.x + WIRE2 / 2, vss_y)

    # X: the lv drain up to its pin at the core edge
    drain = lv_drains[-1]
    drain_y = tech.snap((drain.y1 + drain.y2) / 2)
    draw_via1(canvas, drain.x, drain_y)
    input_pin(canvas, template, "X", drain.x, drain_y - PAD / 2)
