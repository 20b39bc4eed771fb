"""imshift_pass: the pass-transistor converter of the four-transistor level converter paper's
Figure 2, behind the same lv input stage as imshift_dvf4; a rival, measured and not offered
unless it meets the binding rows."""
from .. import sizes as sizes_, tech
from ..draw import RuleError
from ..pcells.ties import draw_via1
from . import dvf4
from .dvf4 import input_stage
from .frame import draw_frame
from .parts import PAD, WIRE2, finger_width, head_via, mos, probe, row_fits, spine_x, x_pin

NAME = "imshift_pass"
TITLE = "pass-transistor level-up shifter of the paper's Figure 2, 1.2 V to 3.3 V, with an lv input stage"
PORTS = ("A", "X", "VDD", "VDDH", "VSS")
# signal pins and the rail each swings to; the function in Liberty syntax
INPUTS = {"A": "VDD"}
OUTPUTS = {"X": ("VDDH", "A")}
ROLE = "level_shifter"

# devices as drain, gate, source and bulk; their sizes are in pass.toml. M1 and M2 are the paper's
# names: M1 the always-on pass device, M2 the pull-up that the paper's inverter drives, here the
# stage's first inverter.
CIRCUIT = (
    # imshift_dvf4's input stage, device for device
    dvf4.CIRCUIT[0],
    ("the paper's Figure 2 on VDDH", (
        ("M1", "X VDD in VSS", "sg13_hv_nmos"),
        ("M2", "X ab VDDH VDDH", "sg13_hv_pmos"),
    )),
)

# the last drain of M1 ends this far right of the X spine, so the spine lands on the output track
M1_REACH = 0.60
# lower-left Activ x of the first lv inverter, from the X spine: the stage sits left of M1, so that
# ab runs down to M2's gate without crossing the in bus
X_I1 = -26.00
# y of ab's Metal2 run to M2's gate, between the output track and the hv NMOS row
AB_RUN = 3.90


def draw(canvas, template, sizes=None):
    sizes = sizes or sizes_.load(NAME).devices
    draw_frame(canvas, template)
    track_low, track_high = template["rows.track"]
    vddh_top = template["rails.VDDH"][1]
    vdd_low = template["rails.VDD"][0]
    spine = spine_x(template)

    # M1 by the spine, M2 with its drain over M1's first drain
    p_bottom = template["rows.hv_pmos_bottom"]
    n_top = template["rows.hv_nmos_top"]
    n_bottom = tech.snap(n_top - finger_width(sizes["M1"]))
    for name, polarity in (("M1", "n"), ("M2", "p")):
        row_fits(sizes[name], template, polarity)
    shapes = {
        "M1": probe("n", True, sizes["M1"], strap="top", head="right", y=n_bottom),
        "M2": probe("p", True, sizes["M2"], strap="top", head="left", y=p_bottom, wells=False),
    }
    x_m1 = tech.snap(spine + M1_REACH - shapes["M1"].drain_strips()[-1].x2)
    x_m2 = tech.snap(x_m1 + shapes["M1"].drain_strips()[0].x1 - shapes["M2"].drain_strips()[0].x1)
    m1 = mos(canvas, "n", True, sizes["M1"], strap="top", head="right", x=x_m1, y=n_bottom)
    m2 = mos(canvas, "p", True, sizes["M2"], strap="top", head="left", x=x_m2, y=p_bottom, wells=False)
    for source in m2.source_strips():
        canvas.box("Metal1", source.x1, vddh_top - 0.01, source.x2, source.y1 + 0.01)
    if m2.drain_strips()[-1].x2 > m1.drain_strips()[-1].x2:
        raise RuleError("a drain of M2 lies off the output track; the device columns do not fit")

    # output X: M1 drains, M2 drains, the pin spine on Metal2; with one drain of M1 the track reaches
    # left past the spine, over M1's gate
    m1_drains = m1.drain_strips()
    track_left = min(m2.drain_strips()[0].x1, tech.snap(spine - PAD / 2 - tech.GRID))
    canvas.box("Metal1", track_left, track_low, m1_drains[-1].x2, track_high)
    for drain in m2.drain_strips():
        canvas.box("Metal1", drain.x1, drain.y2 - 0.01, drain.x2, track_low)
    for drain in m1_drains:
        canvas.box("Metal1", drain.x1, track_high - 0.01, drain.x2, drain.y1 + 0.01)
    x_pin(canvas, template, track_left, m1_drains[-1].x2)

    # M1 gate on VDD
    head = m1.head
    canvas.box("Metal1", head[0], head[3] - 0.01, head[2], vdd_low + 0.01)

    # in: the stage's output onto M1's sources on a Metal2 bus
    bus_y = tech.snap((n_bottom + n_top) / 2)
    x_i1 = tech.snap(spine + X_I1)
    i1p, drains = input_stage(canvas, template, sizes, x_i1, bus_y)
    sources = m1.source_strips()
    if drains[0].x + WIRE2 / 2 + tech.M2_B > sources[0].x - PAD / 2:
        raise RuleError("the stage's output lies right of M1's first source; move the stage left")
    for strip in sources:
        draw_via1(canvas, strip.x, bus_y)
    canvas.box("Metal2", drains[0].x - WIRE2 / 2, bus_y - WIRE2 / 2, sources[-1].x + WIRE2 / 2, bus_y + WIRE2 / 2)

    # ab: I1's drain down to M2's gate, left of the in riser and under the hv NMOS row
    ab = i1p.drain_strips()[0]
    ab_y = tech.snap((ab.y1 + ab.y2) / 2)
    draw_via1(canvas, ab.x, ab_y)
    head = m2.head
    gate_x = tech.snap(head[0] + PAD / 2)
    gate_y = head_via(canvas, head, gate_x)
    run_y = AB_RUN
    if not track_high + PAD / 2 + tech.M2_B < run_y - WIRE2 / 2 and run_y + WIRE2 / 2 + tech.M2_B < bus_y - PAD / 2:
        raise RuleError(f"ab's run at y = {run_y} does not fit between the track and M1's source bus")
    canvas.box("Metal2", ab.x - WIRE2 / 2, run_y - WIRE2 / 2, ab.x + WIRE2 / 2, ab_y + PAD / 2)
    canvas.box("Metal2", ab.x - WIRE2 / 2, run_y - WIRE2 / 2, gate_x + WIRE2 / 2, run_y + WIRE2 / 2)
    canvas.box("Metal2", gate_x - WIRE2 / 2, gate_y - PAD / 2, gate_x + WIRE2 / 2, run_y + WIRE2 / 2)
