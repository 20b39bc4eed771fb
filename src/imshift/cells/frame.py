"""The parts every slice shares: boundary, rails, tie rows, the VDDH well and the thick-oxide band."""
from .. import tech
from ..pcells.ties import draw_rail, draw_tie


def draw_frame(canvas, template):
    width, height = template.width, template.height
    canvas.box("prBoundary", 0, 0, width, height)

    # rails across the full width, so that slices abut
    for net in ("VDDH", "VDD", "VSS"):
        low, high = template[f"rails.{net}"]
        draw_rail(canvas, net, "Metal1", 0, low, width, high)

    # tie rows under the VDDH and VSS rails
    edge = template["ties.edge"]
    for kind in ("ntap", "ptap"):
        low, high = template[f"ties.{kind}"]
        draw_tie(canvas, kind, tech.snap(width - 2 * edge), tech.snap(high - low), edge, low, wells=False)

    low, high = template["wells.vddh_nwell"]
    canvas.box("NWell", 0, low, width, high)
    low, high = template["wells.thick_oxide"]
    canvas.box("ThickGateOx", 0, low, width, high)
