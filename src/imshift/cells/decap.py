"""imshift_decap: supply decoupling slice, hv MOS capacitors from VDDH and VDD to VSS."""
from .. import sizes as sizes_, tech
from ..draw import RuleError
from ..pcells.mos import CONTACT_PITCH, STRAP_GAP, STRAP_WIDTH
from ..pcells.ties import draw_via1
from .frame import draw_frame
from .parts import PAD, WIRE2, finger_width, mos, probe

NAME = "imshift_decap"
TITLE = "supply decoupling from hv MOS capacitors only"
PORTS = ("VDD", "VDDH", "VSS")
# no signal pins
INPUTS = {}
OUTPUTS = {}
ROLE = "decap"

# devices as drain, gate, source and bulk; their sizes are in decap.toml
CIRCUIT = (
    ("VDDH to VSS: hv PMOS in the VDDH well, gate on VSS, and hv NMOS, gate on VDDH", (
        ("MPH", "VDDH VSS VDDH VDDH", "sg13_hv_pmos"),
        ("MNH", "VSS VDDH VSS VSS", "sg13_hv_nmos"),
    )),
    ("VDD to VSS: hv NMOS above the VDD rail, gate on VDD", (
        ("MNL", "VSS VDD VSS VSS", "sg13_hv_nmos"),
    )),
)

# Every device and its thick oxide keep this far from both slice edges. An abutting slice has lv
# devices and a VDD NWell island close to its edge, which need TGO.b and NW.d1 from our oxide.
EDGE_KEEP = 1.00
# the local oxide of MNL reaches this far into the band below, so that the two merge
OXIDE_OVERLAP = 0.05


def draw(canvas, template, sizes=None):
    sizes = sizes or sizes_.load(NAME).devices
    draw_frame(canvas, template)
    rows = row_heights(template, sizes)
    width = template.width

    # one column layout for all three rows, centred in the slice
    shape = probe("p", True, sizes["MPH"], strap="top", head="none", y=rows["MPH"], wells=False)
    x = tech.snap((width - (shape.activ[2] - shape.activ[0])) / 2)
    grow = max(tech.TGO_A, tech.TGO_C)
    if x - grow < EDGE_KEEP - 1e-9:
        raise RuleError(f"the devices' thick oxide reaches x = {tech.snap(x - grow)}, inside the "
                        f"{EDGE_KEEP} um kept clear at each slice edge; use fewer or shorter fingers")

    mph = mos(canvas, "p", True, sizes["MPH"], strap="top", head="none", x=x, y=rows["MPH"], wells=False)
    mnh = mos(canvas, "n", True, sizes["MNH"], strap="top", head="none", x=x, y=rows["MNH"])
    mnl = mos(canvas, "n", True, sizes["MNL"], strap="bottom", head="none", x=x, y=rows["MNL"])

    # MNL's oxide joins the band below it
    band_top = template["wells.thick_oxide"][1]
    canvas.box("ThickGateOx", mnl.oxide[0], band_top - OXIDE_OVERLAP, mnl.oxide[2], mnl.oxide[3])

    vddh_top = template["rails.VDDH"][1]
    vdd_low, vdd_high = template["rails.VDD"]
    vss_low, height = template["rails.VSS"][0], template.height
    track_high = template["rows.track"][1]
    left, right = mph.activ[0], mph.activ[2]

    # MPH: gate strap under a VSS plate that covers the track, strips down to the VDDH rail
    plate_low = tech.snap(strap_contacts(canvas, mph) - PAD / 2)
    canvas.box("Metal1", left, plate_low, right, track_high)
    for strip in mph.strips:
        canvas.box("Metal1", strip.x1, vddh_top - 0.01, strip.x2, strip.y1 + 0.01)
    if plate_low - max(strip.y2 for strip in mph.strips) < tech.M1_B - 1e-9:
        raise RuleError("the VSS plate lies closer than M1.b to MPH's strips")

    # MNH: strips down to the plate, gate strap under a VDDH bar
    bar_y = strap_contacts(canvas, mnh)
    canvas.box("Metal1", left, bar_y - PAD / 2, right, bar_y + PAD / 2)
    for strip in mnh.strips:
        canvas.box("Metal1", strip.x1, track_high - 0.01, strip.x2, strip.y1 + 0.01)
    if vdd_low - (bar_y + PAD / 2) < tech.M1_E - 1e-9:
        raise RuleError("MNH's VDDH bar lies closer than M1.e to the VDD rail")
    if bar_y - PAD / 2 - max(strip.y2 for strip in mnh.strips) < tech.M1_B - 1e-9:
        raise RuleError("MNH's VDDH bar lies closer than M1.b to its strips")

    # MNL: gate strap contacted straight to the VDD rail above it, strips up to the VSS rail
    strap_y = strap_contacts(canvas, mnl)
    if not (vdd_low + tech.M1_C1 <= strap_y - tech.CNT_A / 2 and strap_y + tech.CNT_A / 2 <= vdd_high - tech.M1_C1):
        raise RuleError("MNL's gate contacts lie off the VDD rail")
    for strip in mnl.strips:
        canvas.box("Metal1", strip.x1, strip.y2 - 0.01, strip.x2, vss_low + 0.01)
    if min(strip.y1 for strip in mnl.strips) - vdd_high < tech.M1_B - 1e-9:
        raise RuleError("MNL's strips come closer than M1.b to the VDD rail")

    # Metal2 on alternate contact columns: VDDH from MNH's bar down to MPH's strips, and VSS from the
    # plate up to the VSS rail
    plate_y = tech.snap((plate_low + track_high) / 2)
    vss_y = tech.snap((vss_low + height) / 2)
    for index, strip in enumerate(mph.strips):
        if index % 2 == 0:
            low = tech.snap((strip.y1 + strip.y2) / 2)
            draw_via1(canvas, strip.x, low)
            draw_via1(canvas, strip.x, bar_y)
            canvas.box("Metal2", strip.x - WIRE2 / 2, low, strip.x + WIRE2 / 2, bar_y)
        else:
            draw_via1(canvas, strip.x, plate_y)
            draw_via1(canvas, strip.x, vss_y)
            canvas.box("Metal2", strip.x - WIRE2 / 2, plate_y, strip.x + WIRE2 / 2, vss_y)


def row_heights(template, sizes):
    """The Activ bottom of each device, with the rules that bound each row checked."""
    for name in ("MPH", "MNH", "MNL"):
        if name not in sizes:
            raise RuleError(f"{NAME} needs a size for {name}")
    if len({(sizes[name]["l"], sizes[name]["nf"]) for name in ("MPH", "MNH", "MNL")}) != 1:
        raise RuleError("MPH, MNH and MNL must share l and nf, so that their contact columns line up")

    # MPH in the hv PMOS row of the VDDH well
    if finger_width(sizes["MPH"]) > template["rows.hv_pmos_width"] + 1e-9:
        raise RuleError(f"an MPH finger of {finger_width(sizes['MPH'])} um is wider than the hv PMOS row "
                        f"({template['rows.hv_pmos_width']} um)")

    # MNH grows down from the hv NMOS row's top, no closer than NW.d1 to the VDDH well
    n_top = template["rows.hv_nmos_top"]
    mnh_bottom = tech.snap(n_top - finger_width(sizes["MNH"]))
    lowest = tech.snap(template["wells.vddh_nwell"][1] + tech.NW_D1)
    if mnh_bottom < lowest - 1e-9:
        raise RuleError(f"an MNH finger of {finger_width(sizes['MNH'])} um reaches y = {mnh_bottom}, "
                        f"closer than NW.d1 to the VDDH well (lowest {lowest})")

    # MNL's strap is centred on the VDD rail; its oxide keeps TGO.b from the substrate tie row
    vdd_low, vdd_high = template["rails.VDD"]
    mnl_bottom = tech.snap((vdd_low + vdd_high) / 2 + STRAP_GAP + STRAP_WIDTH / 2)
    mnl_top = tech.snap(mnl_bottom + finger_width(sizes["MNL"]))
    highest = tech.snap(template["ties.ptap"][0] - tech.TGO_B - max(tech.TGO_A, tech.TGO_C))
    if mnl_top > highest + 1e-9:
        raise RuleError(f"an MNL finger of {finger_width(sizes['MNL'])} um reaches y = {mnl_top}; its "
                        f"thick oxide would lie closer than TGO.b to the substrate tie row (highest {highest})")
    return {"MPH": template["rows.hv_pmos_bottom"], "MNH": mnh_bottom, "MNL": mnl_bottom}


def strap_contacts(canvas, device):
    """A row of contacts on the gate strap over every finger; returns the strap's centre y."""
    y = tech.snap((device.strap[1] + device.strap[3]) / 2)
    for before, after in zip(device.strips, device.strips[1:]):
        low = before.x2 + tech.CNT_F
        high = after.x1 - tech.CNT_F
        count = int((high - low - 2 * tech.CNT_D + tech.CNT_B) / CONTACT_PITCH + 1e-9)
        span = count * tech.CNT_A + (count - 1) * tech.CNT_B
        start = tech.snap(low + (high - low - span) / 2)
        for column in range(count):
            cx = tech.snap(start + column * CONTACT_PITCH)
            canvas.box("Cont", cx, y - tech.CNT_A / 2, cx + tech.CNT_A, y + tech.CNT_A / 2)
    return y
