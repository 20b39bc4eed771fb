"""imshift_dvf4en: imshift_dvf4 with an enable on VDDH, X = A & EN.

EN low cuts every path from A and from VDDH to X and holds X low, also while VDD is at 0 V: a switch
in series with M1, M2's gate switched between VDD and VSS (finding R22), and a pull-down on X driven
by the EN inverter (finding R4)."""
from .. import sizes as sizes_, tech
from ..draw import RuleError
from ..pcells.ties import draw_via1
from . import dvf4
from .parts import COLUMN_GAP, PAD, WIRE2, extent, finger_width, input_pin, mos, probe, row_fits

NAME = "imshift_dvf4en"
TITLE = "DVF4 level-up shifter with an enable on VDDH that holds X low, 1.2 V to 3.3 V"
PORTS = ("A", "EN", "X", "VDD", "VDDH", "VSS")
# signal pins and the rail each swings to; the function in Liberty syntax
INPUTS = {"A": "VDD", "EN": "VDDH"}
OUTPUTS = {"X": ("VDDH", "A & EN")}
ROLE = "level_shifter"
ENABLE = "EN"

# imshift_dvf4's devices with M1's source on the switch and M2's gate on node g2
CHANGED = {"M1": "n in s VSS", "M2": "X g2 in VSS"}
CIRCUIT = (
    dvf4.CIRCUIT[0],
    ("DVF4 core on VDDH, M1 through the switch and M2's gate switched", tuple(
        (name, CHANGED.get(name, nodes), model) for name, nodes, model in dvf4.CIRCUIT[1][1])),
    ("enable on VDDH", (
        ("MS", "s EN VSS VSS", "sg13_hv_nmos"),
        ("MG1", "g2 EN VDD VSS", "sg13_hv_nmos"),
        ("MG0", "g2 enb VSS VSS", "sg13_hv_nmos"),
        ("MEP", "enb EN VDDH VDDH", "sg13_hv_pmos"),
        ("MEN", "enb EN VSS VSS", "sg13_hv_nmos"),
        ("MX", "X enb VSS VSS", "sg13_hv_nmos"),
    )),
)

# the enable's wiring, in um
EN_LEFT = 1.00      # the EN input's Metal2 lies this far left of MS's outer source strip
EN_Y = 3.70         # the EN line on Metal2, between the track and the hv NMOS row
ENB_Y = 4.25        # the EN inverter's output on Metal2, right of M2


def draw(canvas, template, sizes=None):
    sizes = sizes or sizes_.load(NAME).devices
    core = dvf4.draw_core(canvas, template, sizes, enable=True)
    m1, m2 = core.m1, core.m2
    track_low, track_high = template["rows.track"]
    vddh_top = template["rails.VDDH"][1]
    vdd_low, vdd_high = template["rails.VDD"]
    n_top = template["rows.hv_nmos_top"]
    p_bottom = template["rows.hv_pmos_bottom"]
    for name in ("MS", "MG1", "MG0", "MEN", "MX"):
        row_fits(sizes[name], template, "n")
    row_fits(sizes["MEP"], template, "p")

    def nmos(name, x, head):
        """An enable NMOS, top at the row's top, its gate strap towards the track."""
        return mos(canvas, "n", True, sizes[name], strap="bottom", head=head, x=x,
                   y=tech.snap(n_top - finger_width(sizes[name])))

    def placed(name, head, left_of=None, right_of=None):
        """x of a device's Activ so that its drawn extent sits COLUMN_GAP beside an edge."""
        shape = probe("n", True, sizes[name], strap="bottom", head=head,
                      y=tech.snap(n_top - finger_width(sizes[name])))
        low, high = extent(shape)
        if left_of is not None:
            return tech.snap(left_of - COLUMN_GAP - high)
        return tech.snap(right_of + COLUMN_GAP - low)

    def down_to(head, y):
        """A gate head's Metal1 down to a Via1 on the line at y."""
        x = tech.snap((head[0] + head[2]) / 2)
        canvas.box("Metal1", head[0], y, head[2], head[3])
        draw_via1(canvas, x, y)
        return x

    def riser_clear(name, x):
        """x, moved right until the device's VSS riser clears the stage's bus on Metal2."""
        shape = probe("n", True, sizes[name], strap="bottom", head="left",
                      y=tech.snap(n_top - finger_width(sizes[name])))
        riser = x + shape.strips[0].x
        if abs(riser - core.bus_x) < PAD + tech.M2_B:
            return tech.snap(core.bus_x + PAD + tech.M2_B - shape.strips[0].x)
        return x

    def riser(strip):
        """A VSS riser whose lower via sits at the top of its strip, clear of the gate head below."""
        canvas.box("Metal1", strip.x - PAD / 2, strip.y1, strip.x + PAD / 2 + 0.10, strip.y2)  # M1.d
        dvf4.vss_riser(canvas, template, strip, tech.snap(strip.y2 - PAD / 2))

    # MS left of M1: its drains join M1's source on Metal2, its sources rise to VSS
    ms = nmos("MS", placed("MS", "left", left_of=extent(m1)[0]), "left")
    joint_y = tech.snap(n_top - finger_width(sizes["MS"]) / 2 - 0.40)
    if joint_y - PAD / 2 < core.m1.strips[0].y1 or joint_y + PAD / 2 > dvf4.riser_via_y(template) - PAD / 2 - tech.M2_B:
        raise RuleError("the joint of MS and M1 does not fit below the VSS risers' vias")
    ends = []
    for strip in (*ms.drain_strips(), m1.strips[0]):
        draw_via1(canvas, strip.x, joint_y)
        ends.append(strip.x)
    canvas.box("Metal2", min(ends) - WIRE2 / 2, joint_y - WIRE2 / 2, max(ends) + WIRE2 / 2, joint_y + WIRE2 / 2)
    for strip in ms.source_strips():
        dvf4.vss_riser(canvas, template, strip)

    # EN from the core edge down the left of MS onto its gate, then along the EN line
    en_x = tech.snap(ms.strips[0].x - EN_LEFT)
    head = ms.head
    head_y = tech.snap((head[1] + head[3]) / 2)
    canvas.box("Metal1", en_x - PAD / 2, head[1], head[2], head[3])
    draw_via1(canvas, en_x, head_y)
    input_pin(canvas, template, "EN", en_x, EN_Y - WIRE2 / 2)

    # g2: M2's head along the top of the NMOS row to MG1's and MG0's drains, on Metal1
    g2_low, g2_high = m2.head[1], m2.head[3]

    # MG1 right of M2: drains up to g2, sources on Metal2 up to the VDD rail over g2
    mg1 = nmos("MG1", placed("MG1", "left", right_of=m2.head[2] + PAD / 2), "left")
    for strip in mg1.drain_strips():
        canvas.box("Metal1", strip.x1, strip.y2 - 0.01, strip.x2, g2_high)
    for strip in mg1.source_strips():
        if g2_low - strip.y2 < tech.M1_B:
            raise RuleError("an MG1 source strip comes closer than M1.b to the g2 line")
        low_y = tech.snap(strip.y2 - PAD / 2 - 0.05)
        draw_via1(canvas, strip.x, low_y)
        draw_via1(canvas, strip.x, tech.snap((vdd_low + vdd_high) / 2))
        canvas.box("Metal2", strip.x - WIRE2 / 2, low_y, strip.x + WIRE2 / 2, tech.snap((vdd_low + vdd_high) / 2))
    en_vias = [down_to(mg1.head, EN_Y)]

    # MG0 and MX right of MG1, each with its source on a VSS riser and its gate on ENB
    mg0 = nmos("MG0", riser_clear("MG0", placed("MG0", "left", right_of=extent(mg1)[1])), "left")
    canvas.box("Metal1", mg0.strips[1].x1, mg0.strips[1].y2 - 0.01, mg0.strips[1].x2, g2_high)
    canvas.box("Metal1", m2.head[0], g2_low, mg0.strips[1].x2, g2_high)
    riser(mg0.strips[0])
    mx = nmos("MX", riser_clear("MX", placed("MX", "left", right_of=extent(mg0)[1])), "left")
    if mx.strips[0].y2 > g2_low - tech.M1_B or mg0.strips[0].y2 > g2_low - tech.M1_B:
        raise RuleError("a source strip right of MG1 comes closer than M1.b to the g2 line")
    riser(mx.strips[0])
    drain = mx.strips[1]
    canvas.box("Metal1", drain.x1, track_low, drain.x2, drain.y1 + 0.01)
    canvas.box("Metal1", core.x_track_right - 0.01, track_low, drain.x2, track_high)
    enb_vias = [down_to(mg0.head, ENB_Y), down_to(mx.head, ENB_Y)]

    # the EN inverter: MEP on the PMOS row under MEN, gates joined across the track
    men = nmos("MEN", riser_clear("MEN", placed("MEN", "left", right_of=extent(mx)[1])), "left")
    mep = mos(canvas, "p", True, sizes["MEP"], strap="top", head="left", x=men.activ[0], y=p_bottom, wells=False)
    canvas.box("Metal1", mep.head[0], mep.head[1], mep.head[2], men.head[3])
    for strip in mep.source_strips():
        canvas.box("Metal1", strip.x1, vddh_top - 0.01, strip.x2, strip.y1 + 0.01)
    riser(men.strips[0])
    canvas.box("Metal1", mep.strips[1].x1, mep.strips[1].y1, men.strips[1].x2, men.strips[1].y2)
    en_vias.append(tech.snap((mep.head[0] + mep.head[2]) / 2))
    draw_via1(canvas, en_vias[-1], EN_Y)
    enb_vias.append(men.strips[1].x)
    draw_via1(canvas, enb_vias[-1], ENB_Y)

    canvas.box("Metal2", en_x - WIRE2 / 2, EN_Y - WIRE2 / 2, max(en_vias) + PAD / 2, EN_Y + WIRE2 / 2)
    canvas.box("Metal2", min(enb_vias) - PAD / 2, ENB_Y - WIRE2 / 2, max(enb_vias) + PAD / 2, ENB_Y + WIRE2 / 2)
    if max(extent(men)[1], extent(mep)[1]) > template.width - template["ties.edge"] - COLUMN_GAP:
        raise RuleError("the enable's devices run past the slice's right edge")
