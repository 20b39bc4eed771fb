import klayout.db as db
import pytest

from imshift import build, checks, draw, tech
from imshift.pcells.ties import draw_rail


def canvas():
    layout = draw.new_layout()
    return draw.Canvas(layout, layout.create_cell("top"))


# metal clearance at the pad edge (M2.b = 0.21 um); the pad's metal is read from the kit's GDS
PADRES = (57.355, 57.855)


@pytest.fixture(scope="module")
def pad_metal():
    return checks.pad_edge_metal("sg13g2_IOPadAnalog")


def slice_with_x(x_pin=PADRES):
    target = canvas()
    target.box("prBoundary", 0, 0, 80.0, 11.34)
    draw_rail(target, "X", "Metal2", x_pin[0], 0, x_pin[1], 1.0)
    return target


def clearance(target, pad_metal, pin="X"):
    return checks.pad_edge_clearance(target.layout, target.cell, pad_metal, PADRES, pin=pin)


def test_pad_metal_read_from_kit(pad_metal):
    boxes = sorted((box.left * tech.DBU, box.right * tech.DBU) for box in (p.bbox() for p in pad_metal.each()))
    assert boxes == [pytest.approx((26.105, 50.875)), pytest.approx(PADRES)]


def test_x_alone_passes(pad_metal):
    assert clearance(slice_with_x(), pad_metal) == []


# each case: a Metal2 box (x1, y1, x2, y2), and whether it breaks the clearance.
# Every box is judged plain and mirrored about x = 40, so the plain keep-outs are
# 25.895 to 51.085 and 57.145 to 58.065, and the mirrored ones 21.935 to 22.855
# and 28.915 to 54.105.
NEIGHBOURS = [
    ((54.105, 0.0, 54.5, 1.0), False),   # mirrored: 0.21 right of the pad pin
    ((54.100, 0.0, 54.5, 1.0), True),    # mirrored: 0.205 right of the pad pin
    ((25.40, 0.0, 25.895, 1.0), False),  # 0.21 left of the pad pin
    ((25.40, 0.0, 25.900, 1.0), True),   # 0.205 left of the pad pin
    ((56.50, 0.0, 57.145, 1.0), False),  # 0.21 left of padres
    ((56.50, 0.0, 57.150, 1.0), True),   # 0.205 left of padres
    ((58.065, 0.0, 58.5, 1.0), False),   # 0.21 right of padres
    ((58.060, 0.0, 58.5, 1.0), True),    # 0.205 right of padres
    ((30.0, 0.21, 31.0, 1.0), False),    # 0.21 above the pad pin
    ((30.0, 0.205, 31.0, 1.0), True),    # 0.205 above the pad pin
    ((22.855, 0.0, 23.0, 1.0), False),   # mirrored: 0.21 left of padres
    ((22.850, 0.0, 23.0, 1.0), True),    # mirrored: 0.205 left of padres
    ((21.80, 0.0, 21.935, 1.0), False),  # mirrored: 0.21 right of padres
    ((21.80, 0.0, 21.940, 1.0), True),   # mirrored: 0.205 right of padres
    ((40.0, 0.0, 41.0, 1.0), True),      # on the pad pin
]


@pytest.mark.parametrize("box, breaks", NEIGHBOURS)
def test_clearance_just_past_the_limit(pad_metal, box, breaks):
    target = slice_with_x()
    target.box("Metal2", *box)
    problems = clearance(target, pad_metal)
    assert bool(problems) == breaks, problems


def test_x_off_padres_fails(pad_metal):
    target = canvas()
    target.box("prBoundary", 0, 0, 80.0, 11.34)
    draw_rail(target, "X", "Metal2", 57.355, 0.21, 57.855, 1.0)
    problems = checks.pad_edge_clearance(target.layout, target.cell, pad_metal, PADRES)
    assert problems


def test_other_net_on_padres_fails(pad_metal):
    # a slice without X may not touch padres at all
    target = canvas()
    target.box("prBoundary", 0, 0, 80.0, 11.34)
    target.box("Metal2", *PADRES[:1], 0, PADRES[1], 1.0)
    assert clearance(target, pad_metal, pin=None)


def test_no_boundary_cannot_be_judged(pad_metal):
    target = canvas()
    target.box("Metal2", 0, 0, 1, 1)
    with pytest.raises(checks.CheckError, match="prBoundary"):
        clearance(target, pad_metal)


def test_no_pad_metal_cannot_be_judged():
    with pytest.raises(checks.CheckError, match="no metal"):
        clearance(slice_with_x(), db.Region())


def test_unknown_pad_cannot_be_judged():
    with pytest.raises(checks.CheckError, match="no cell sg13g2_NoSuchPad"):
        checks.pad_edge_metal("sg13g2_NoSuchPad")


def test_pad_of_nokit_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        checks.pad_edge_metal("sg13g2_IOPadAnalog", kit="nokit")


@pytest.mark.parametrize("name", list(build.CELLS))
def test_slices_clear_the_pad_edge(pad_metal, name):
    # every drawn slice, plain and mirrored, against the analog pad
    layout, cell = build.layout_of(name)
    module = build.CELLS[name]
    pin = getattr(module, "PAD_PIN", "X")
    pin = pin if pin in module.PORTS else None
    assert checks.pad_edge_clearance(layout, cell, pad_metal, PADRES, pin=pin) == []


def test_build_refuses_a_slice_on_the_pad_pin(pad_metal):
    from imshift import template
    layout, cell = build.layout_of("imshift_tap")
    layout.cell(cell.cell_index()).shapes(layout.layer(*tech.LAYERS["Metal2"])).insert(
        db.DBox(40.0, 0.0, 41.0, 1.0))
    with pytest.raises(draw.RuleError, match="within 0.21 um"):
        build.check("imshift_tap", layout, cell, template.load(), pad_metal)
