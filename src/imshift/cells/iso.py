"""imshift_iso: the isolation clamp, X = A & EN, an hv NAND2 and an hv inverter on VDDH.

A and EN are both in the 3.3 V domain; EN low holds X low whatever A and VDD do."""
from .. import tech
from ..draw import RuleError
from ..pcells.ties import draw_via1
from .frame import draw_frame
from .parts import PAD, WIRE2, finger_width, head_via, input_pin, mos, spine_x, x_pin

NAME = "imshift_iso"
PORTS = ("A", "EN", "X", "VDD", "VDDH", "VSS")
# signal pins and the rail each swings to; the function in Liberty syntax
INPUTS = {"A": "VDDH", "EN": "VDDH"}
OUTPUTS = {"X": ("VDDH", "A & EN")}
ROLE = "isolation"
ENABLE = "EN"

# device sizes in um, w the total width, matching schematics/imshift_iso.spice
MPA = dict(w=1.00, l=0.45, nf=1)
MPE = dict(w=1.00, l=0.45, nf=1)
MNA = dict(w=2.00, l=0.45, nf=1)
MNE = dict(w=2.00, l=0.45, nf=1)
MPI = dict(w=4.00, l=0.45, nf=4)
MNI = dict(w=2.00, l=0.45, nf=1)

# lower-left Activ x of each column (PMOS above, NMOS below, gates joined), from the centre of the X pin
X_A = -6.60
X_EN = -4.00
X_INV = -1.80

REACH = 0.40  # how far the via of an input sits beyond its gate head, clear of the source riser


def draw(canvas, template):
    draw_frame(canvas, template)
    track_low, track_high = template["rows.track"]
    vddh_top = template["rails.VDDH"][1]
    vss_low = template["rails.VSS"][0]
    height = template.height
    spine = spine_x(template)
    p_bottom = template["rows.hv_pmos_bottom"]
    n_top = template["rows.hv_nmos_top"]
    vss_y = tech.snap((vss_low + height) / 2)

    def column(offset, p_size, n_size):
        """A PMOS above and an NMOS below at one x, heads on the left, joined on Metal1 across the track."""
        x = tech.snap(spine + offset)
        p = mos(canvas, "p", True, p_size, strap="top", head="left", x=x, y=p_bottom, wells=False)
        n = mos(canvas, "n", True, n_size, strap="bottom", head="left", x=x,
                y=tech.snap(n_top - finger_width(n_size)))
        canvas.box("Metal1", p.head[0], p.head[3] - 0.01, p.head[2], n.head[1] + 0.01)
        for strip in p.source_strips():
            canvas.box("Metal1", strip.x1, vddh_top - 0.01, strip.x2, strip.y1 + 0.01)
        return p, n

    def riser(strip):
        """An NMOS source up to the VSS rail on Metal2, over the VDD rail."""
        y = tech.snap((strip.y1 + strip.y2) / 2)
        draw_via1(canvas, strip.x, y)
        draw_via1(canvas, strip.x, vss_y)
        canvas.box("Metal2", strip.x - WIRE2 / 2, y, strip.x + WIRE2 / 2, vss_y)

    def gate_input(net, n):
        """The input's via sits REACH beyond the NMOS gate head, and its Metal2 runs up to the pin."""
        head = n.head
        x = tech.snap(head[0] - REACH)
        canvas.box("Metal1", x - PAD / 2, head[1], head[2], head[3])
        y = head_via(canvas, (x - PAD / 2, head[1], x + PAD / 2, head[3]), x)
        input_pin(canvas, template, net, x, y - PAD / 2)
        return x

    mpa, mna = column(X_A, MPA, MNA)
    mpe, mne = column(X_EN, MPE, MNE)
    mpi, mni = column(X_INV, MPI, MNI)
    a_x = gate_input("A", mna)
    en_x = gate_input("EN", mne)
    if not a_x < mna.strips[0].x1 < en_x < mne.strips[0].x1:
        raise RuleError("the A and EN inputs do not sit between the columns; move the columns")

    # the NMOS stack: VSS, MNA, mid, MNE, nx; mid joins above the EN head
    riser(mna.strips[0])
    low, high = mna.strips[1], mne.strips[0]
    canvas.box("Metal1", low.x1, tech.snap(high.y2 - 0.50), high.x2, high.y2)

    # node nx on the track: MPE and MNE drains up to the inverter's gates; MPA drain on Metal2
    nx_left, nx_right = mpe.strips[1].x1, mpi.head[2]
    canvas.box("Metal1", nx_left, track_low, nx_right, track_high)
    canvas.box("Metal1", mpe.strips[1].x1, mpe.strips[1].y2 - 0.01, mpe.strips[1].x2, track_low + 0.01)
    canvas.box("Metal1", mne.strips[1].x1, track_high - 0.01, mne.strips[1].x2, mne.strips[1].y1 + 0.01)
    if nx_left - mpe.head[2] < tech.M1_B:
        raise RuleError("the nx track comes closer than M1.b to the EN gate")
    drain_y = tech.snap((mpa.strips[1].y1 + mpa.strips[1].y2) / 2)
    for strip in (mpa.strips[1], mpe.strips[1]):
        draw_via1(canvas, strip.x, drain_y)
    canvas.box("Metal2", mpa.strips[1].x - WIRE2 / 2, drain_y - WIRE2 / 2,
               mpe.strips[1].x + WIRE2 / 2, drain_y + WIRE2 / 2)

    # output X: inverter drains on the track, the pin spine on Metal2
    riser(mni.strips[0])
    drains = mpi.drain_strips() + mni.drain_strips()
    x_left = min(strip.x1 for strip in drains)
    x_right = max(strip.x2 for strip in drains)
    canvas.box("Metal1", x_left, track_low, x_right, track_high)
    for strip in mpi.drain_strips():
        canvas.box("Metal1", strip.x1, strip.y2 - 0.01, strip.x2, track_low + 0.01)
    for strip in mni.drain_strips():
        canvas.box("Metal1", strip.x1, track_high - 0.01, strip.x2, strip.y1 + 0.01)
    if x_left - nx_right < tech.M1_B:
        raise RuleError("the nx and X segments of the track are closer than M1.b")
    x_pin(canvas, template, x_left, x_right)
