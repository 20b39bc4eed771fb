"""imshift_lclatch: a level-converting latch. D and G each pass through imshift_dvf4's lv input stage
and DVF4 core, which drive a static latch on VDDH; Q follows D while G is high and holds while G is
low."""
from types import SimpleNamespace

from .. import sizes as sizes_, tech
from ..draw import RuleError
from ..pcells.ties import draw_via1
from . import dvf4
from .frame import draw_frame
from .parts import COLUMN_GAP, PAD, WIRE2, extent, finger_width, mos, probe, row_fits, spine_x, x_pin

NAME = "imshift_lclatch"
TITLE = "level-converting latch, DVF4 on D and on G and a latch on VDDH, 1.2 V to 3.3 V"
PORTS = ("D", "G", "Q", "VDD", "VDDH", "VSS")
# signal pins and the rail each swings to; Q is the latch's state
INPUTS = {"D": "VDD", "G": "VDD"}
OUTPUTS = {"Q": ("VDDH", "IQ")}
ROLE = "latch"
LATCH = {"enable": "G", "data_in": "D"}
# the pin that meets the pad's padres at the pad edge
PAD_PIN = "Q"


def converter(prefix, pin, output):
    """imshift_dvf4's stage and core on one input, each device and inner net under the prefix."""
    nets = {"A": pin, "X": output, "VDD": "VDD", "VDDH": "VDDH", "VSS": "VSS"}
    return tuple(
        (f"{comment}, {pin}", tuple(
            (prefix + name, " ".join(nets.get(node, prefix.lower() + node) for node in nodes.split()), model)
            for name, nodes, model in group))
        for comment, group in dvf4.CIRCUIT)


# devices as drain, gate, source and bulk; the converters' sizes are in dvf4.toml, the latch's in
# lclatch.toml
CIRCUIT = (
    *converter("D", "D", "dh"),
    *converter("G", "G", "gh"),
    ("latch on VDDH", (
        ("MDN", "db dh VSS VSS", "sg13_hv_nmos"),
        ("MDP", "db dh VDDH VDDH", "sg13_hv_pmos"),
        ("MBN", "gb gh VSS VSS", "sg13_hv_nmos"),
        ("MBP", "gb gh VDDH VDDH", "sg13_hv_pmos"),
        ("MCN", "gt gb VSS VSS", "sg13_hv_nmos"),
        ("MCP", "gt gb VDDH VDDH", "sg13_hv_pmos"),
        ("MTN", "s gt db VSS", "sg13_hv_nmos"),
        ("MTP", "s gb db VDDH", "sg13_hv_pmos"),
        ("MQN", "Q s VSS VSS", "sg13_hv_nmos"),
        ("MQP", "Q s VDDH VDDH", "sg13_hv_pmos"),
        ("MFP1", "fp Q VDDH VDDH", "sg13_hv_pmos"),
        ("MFP2", "s gt fp VDDH", "sg13_hv_pmos"),
        ("MFN2", "s gb fn VSS", "sg13_hv_nmos"),
        ("MFN1", "fn Q VSS VSS", "sg13_hv_nmos"),
    )),
)
# the converters' devices take the size of their namesake in dvf4.toml
SIZED_AS = {prefix + name: name for prefix in ("D", "G") for _, group in dvf4.CIRCUIT for name, _, _ in group}

# imshift_dvf4's converter moved along x: D near the slice's left edge, G beside it, the latch right of
# G's core and around the Q spine
D_SHIFT = -47.70
G_SHIFT = -24.25
# Metal2 lanes between the output track and the hv NMOS row; those that cross the Q spine lie above
# its via. dh and gh run in from the converters' spines, and dh lies above gh where it passes G's spine.
LANES = {"gh": 3.70, "gt": 3.70, "dh": 4.20, "s": 4.20, "gb": 4.70}
# db stays left of the spine, over the hv PMOS row
DB_LANE = 1.90
# A via on a gate bar is moved this far off the bar's centre, away from the source strip beside it,
# because its pad is wider than the bar and would come closer than M1.b to the strip.
BAR_SHIFT = 0.03

# the latch's columns from left to right: a PMOS and an NMOS at the same x, and the side of each gate head
COLUMNS = (
    ("MD", "MDP", "MDN", "left", "left"),
    ("MB", "MBP", "MBN", "left", "left"),
    ("MC", "MCP", "MCN", "left", "left"),
    ("MT", "MTP", "MTN", "left", "right"),
    ("MQ", "MQP", "MQN", "left", "left"),
    ("MF1", "MFP1", "MFN1", "left", "left"),
    ("MF2", "MFP2", "MFN2", "left", "left"),
)
# MQ sits with the spine between its two drains on the PMOS row
OUTPUT = "MQ"


def converter_sizes(sizes, prefix):
    """One converter's devices under imshift_dvf4's names."""
    return {name: sizes.get(device, sizes[name]) for device, name in SIZED_AS.items() if device.startswith(prefix)}


def draw(canvas, template, sizes=None):
    sizes = sizes or sizes_.load(NAME).devices
    draw_frame(canvas, template)
    track_low, track_high = template["rows.track"]
    vddh_top = template["rails.VDDH"][1]
    p_bottom = template["rows.hv_pmos_bottom"]
    n_top = template["rows.hv_nmos_top"]
    spine = spine_x(template)

    # the two converters, each ending on its spine's via at the track
    cores = {}
    for prefix, shift in (("D", D_SHIFT), ("G", G_SHIFT)):
        cores[prefix] = dvf4.draw_core(canvas, template, converter_sizes(sizes, prefix), shift=shift, alone=False,
                                       pin=prefix)
    core_right = max(extent(cores["G"].m2)[1], extent(cores["G"].m1)[1])

    # columns, placed outward from MQ
    def options(polarity, head, size):
        if polarity == "p":
            return dict(strap="top", head=head, y=p_bottom, wells=False)
        return dict(strap="bottom", head=head, y=tech.snap(n_top - finger_width(size)))

    def span(column):
        _, p_name, n_name, p_head, n_head = column
        shapes = (probe("p", True, sizes[p_name], **options("p", p_head, sizes[p_name])),
                  probe("n", True, sizes[n_name], **options("n", n_head, sizes[n_name])))
        return min(extent(shape)[0] for shape in shapes), max(extent(shape)[1] for shape in shapes), shapes[0]

    for _, p_name, n_name, _, _ in COLUMNS:
        row_fits(sizes[p_name], template, "p")
        row_fits(sizes[n_name], template, "n")
    order = [column[0] for column in COLUMNS]
    output = order.index(OUTPUT)
    low, high, shape = span(COLUMNS[output])
    drains = shape.drain_strips()
    places = {OUTPUT: tech.snap(spine - (drains[0].x + drains[1].x) / 2)}
    left_edge = places[OUTPUT] + low
    for column in reversed(COLUMNS[:output]):
        low_, high_, _ = span(column)
        places[column[0]] = tech.snap(left_edge - COLUMN_GAP - high_)
        left_edge = places[column[0]] + low_
    right_edge = places[OUTPUT] + high
    for column in COLUMNS[output + 1:]:
        low_, high_, _ = span(column)
        places[column[0]] = tech.snap(right_edge + COLUMN_GAP - low_)
        right_edge = places[column[0]] + high_
    if left_edge < core_right + COLUMN_GAP:
        raise RuleError("the latch runs into G's converter; move the converters left")
    if right_edge > template.width - template["ties.edge"] - COLUMN_GAP:
        raise RuleError("the latch runs past the slice's right edge")

    latch = {}
    for name, p_name, n_name, p_head, n_head in COLUMNS:
        x = places[name]
        p = mos(canvas, "p", True, sizes[p_name], x=x, **options("p", p_head, sizes[p_name]))
        n = mos(canvas, "n", True, sizes[n_name], x=x, **options("n", n_head, sizes[n_name]))
        latch[name] = SimpleNamespace(p=p, n=n)

    def bar(x1, y1, x2, y2):
        canvas.box("Metal1", x1, min(y1, y2), x2, max(y1, y2))

    def gate_bar(device, y):
        """The device's gate head out to y, with a via there."""
        head = device.head
        bar(head[0], head[1] if y > head[1] else head[3], head[2], y)
        away = -BAR_SHIFT if head[2] < device.strips[0].x1 else BAR_SHIFT
        x = tech.snap((head[0] + head[2]) / 2 + away)
        draw_via1(canvas, x, y)
        return x

    def joined_gates(column):
        """The P and N heads of an inverter column joined across the track."""
        p, n = column.p.head, column.n.head
        bar(min(p[0], n[0]), p[1], max(p[2], n[2]), n[3])
        return SimpleNamespace(head=(min(p[0], n[0]), p[1], max(p[2], n[2]), n[3]), strips=column.p.strips)

    def strips_bar(top, bottom):
        """A PMOS strip joined to the NMOS strip below it."""
        bar(min(top.x1, bottom.x1), top.y2 - 0.01, max(top.x2, bottom.x2), bottom.y1 + 0.01)
        return tech.snap((max(top.x1, bottom.x1) + min(top.x2, bottom.x2)) / 2)

    def lane(net, x1, x2, y=None):
        y = LANES[net] if y is None else y
        canvas.box("Metal2", min(x1, x2) - WIRE2 / 2, y - WIRE2 / 2, max(x1, x2) + WIRE2 / 2, y + WIRE2 / 2)

    # supplies: PMOS sources down to VDDH, NMOS sources up to VSS
    for name, column in latch.items():
        if name in ("MT", "MF2"):
            continue
        for strip in column.p.source_strips():
            bar(strip.x1, vddh_top - 0.01, strip.x2, strip.y1 + 0.01)
        strip = column.n.strips[0]
        via_y = max(dvf4.riser_via_y(template), tech.snap((strip.y1 + strip.y2) / 2))
        dvf4.vss_riser(canvas, template, strip, via_y)
        if strip.y2 - strip.y1 < PAD:
            # the via's pad alone on a one-contact strip is under M1.d
            bar(strip.x - PAD / 2, via_y - PAD / 2, strip.x + PAD / 2 + 0.10, via_y + PAD / 2)

    # the inverters' gates and drains
    gates, outputs = {}, {}
    for name in ("MD", "MB", "MC", "MQ", "MF1"):
        column = latch[name]
        gates[name] = joined_gates(column)
        if name in ("MD", "MB", "MC"):
            outputs[name] = [strips_bar(top, bottom) for top, bottom in zip(column.p.drain_strips(),
                                                                            column.n.drain_strips())]

    # dh and gh from the converters' spines
    for net, prefix, column in (("dh", "D", "MD"), ("gh", "G", "MB")):
        x = cores[prefix].spine
        canvas.box("Metal2", x - WIRE2 / 2, cores[prefix].track_y, x + WIRE2 / 2, LANES[net])
        lane(net, x, gate_bar(gates[column], LANES[net]))

    # gb: MB's drains to MC's gates on the track, then along its lane to MTP and MFN2
    bar(latch["MB"].p.drain_strips()[0].x1, track_low, gates["MC"].head[2], track_high)
    gb = [gate_bar(gates["MC"], LANES["gb"]), gate_bar(latch["MT"].p, LANES["gb"]),
          gate_bar(latch["MF2"].n, LANES["gb"])]
    lane("gb", min(gb), max(gb))

    # gt: MC's drains to MTN and MFP2
    gt = [outputs["MC"][0], gate_bar(latch["MT"].n, LANES["gt"]), gate_bar(latch["MF2"].p, LANES["gt"])]
    draw_via1(canvas, gt[0], LANES["gt"])
    lane("gt", min(gt), max(gt))

    # db: MD's drains to the transmission gate over the PMOS row
    mt = latch["MT"]
    db = [latch["MD"].p.drain_strips()[0].x, mt.p.strips[0].x]
    strips_bar(mt.p.strips[0], mt.n.strips[0])
    for x in db:
        draw_via1(canvas, x, DB_LANE)
    lane("db", min(db), max(db), DB_LANE)

    # s: the transmission gate to MQ's gates on the track, and the feedback's drains on a lane
    strips_bar(mt.p.strips[1], mt.n.strips[1])
    bar(min(mt.p.strips[1].x1, mt.n.strips[1].x1), track_low, gates["MQ"].head[2], track_high)
    mf2 = latch["MF2"]
    s = [gate_bar(gates["MQ"], LANES["s"]), strips_bar(mf2.p.strips[1], mf2.n.strips[1])]
    draw_via1(canvas, s[1], LANES["s"])
    lane("s", min(s), max(s))

    # the feedback's stacks: MFP1 into MFP2 and MFN1 into MFN2
    mf1 = latch["MF1"]
    for left, right in ((mf1.p.strips[1], mf2.p.strips[0]), (mf1.n.strips[1], mf2.n.strips[0])):
        bar(left.x1, left.y1, right.x2, left.y2)

    # Q: MQ's drains on the track to the feedback's gates, and the spine down to the pin
    mq = latch["MQ"]
    drains = mq.p.drain_strips() + mq.n.drain_strips()
    for strip in mq.p.drain_strips():
        bar(strip.x1, strip.y2 - 0.01, strip.x2, track_low + 0.01)
    for strip in mq.n.drain_strips():
        bar(strip.x1, track_high - 0.01, strip.x2, strip.y1 + 0.01)
    q_left = min(strip.x1 for strip in drains)
    bar(q_left, track_low, gates["MF1"].head[2], track_high)
    x_pin(canvas, template, q_left, gates["MF1"].head[0], net="Q")
