import klayout.db as db
import pytest

from imshift import draw, fill, tech

SIZE = 40.0
STRIP = (10.0, 5.0, 35.0)   # left edge, bottom and top of a slot's left wall


def case(shapes=(), size=SIZE):
    layout = draw.new_layout()
    cell = layout.create_cell("case")
    canvas = draw.Canvas(layout, cell)
    canvas.box("prBoundary", 0, 0, size, size)
    for name, corners in shapes:
        canvas.box(name, *corners)
    return layout, cell


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def units(um):
    return round(um / tech.DBU)


def slot(name, gap):
    """Two 2 um walls of a layer with a slot of the given width between them, and the slot's box."""
    left, bottom, top = STRIP
    right = tech.snap(left + 2.0 + gap)
    walls = [(name, (left, bottom, left + 2.0, top)), (name, (right, bottom, right + 2.0, top))]
    return walls, db.DBox(left + 2.0, bottom, right, top)


SPACED = [(layer, name, space) for layer, rules in fill.RULES.items()
          for name, space in rules.keepouts if space > 0]
UNSPACED = [(layer, name) for layer, rules in fill.RULES.items() for name, space in rules.keepouts if space == 0]


@pytest.mark.parametrize("layer, name, space", SPACED)
def test_fill_at_exactly_the_space_is_kept(layer, name, space):
    narrowest = fill.RULES[layer].widths[-1]
    walls, box = slot(name, tech.snap(2 * space + narrowest))
    layout, cell = case(walls)
    fill.fill(layout, cell, layers=[layer], everywhere=True)
    inner = region(layout, cell, f"{layer}.filler") & db.Region(box.to_itype(tech.DBU))
    assert not inner.is_empty(), f"no {layer} fill in a slot of {name} that is just wide enough"
    nearest = min(abs(polygon.bbox().left - units(box.left)) for polygon in inner.each())
    assert nearest == units(space)
    wall = region(layout, cell, name)
    assert region(layout, cell, f"{layer}.filler").separation_check(wall, units(space)).is_empty()


@pytest.mark.parametrize("layer, name, space", SPACED)
def test_no_fill_in_a_slot_one_grid_step_too_narrow(layer, name, space):
    narrowest = fill.RULES[layer].widths[-1]
    walls, box = slot(name, tech.snap(2 * space + narrowest - tech.GRID))
    layout, cell = case(walls)
    fill.fill(layout, cell, layers=[layer], everywhere=True)
    inner = region(layout, cell, f"{layer}.filler") & db.Region(box.to_itype(tech.DBU))
    assert inner.is_empty()


@pytest.mark.parametrize("layer, name", UNSPACED)
def test_fill_stays_off_an_exclusion_layer(layer, name):
    layout, cell = case([(name, (10.0, 10.0, 30.0, 30.0))])
    fill.fill(layout, cell, layers=[layer], everywhere=True)
    filler = region(layout, cell, f"{layer}.filler")
    assert not filler.is_empty()
    assert (filler & region(layout, cell, name)).is_empty()


def test_fill_keeps_off_the_given_keepouts():
    layout, cell = case()
    fill.fill(layout, cell, layers=["Metal2"], keepouts=[(0.0, 0.0, 20.0, SIZE)], everywhere=True)
    filler = region(layout, cell, "Metal2.filler")
    assert not filler.is_empty()
    assert filler.bbox().left >= units(20.0)


def drawn_metal():
    """Wires and a via array on Metal1 and Metal2, in varied places and widths."""
    shapes = [("Metal1", (3.0, 3.0, 37.0, 3.5)), ("Metal1", (12.0, 3.0, 12.16, 30.0)),
              ("Metal1", (20.0, 20.0, 27.3, 27.3)), ("Metal2", (5.0, 8.0, 5.2, 38.0)),
              ("Metal2", (15.0, 15.0, 33.0, 16.0)), ("Metal2", (28.0, 2.0, 29.0, 30.0))]
    for column in range(4):
        for row in range(4):
            x, y = 21.0 + 0.48 * column, 21.0 + 0.48 * row
            shapes.append(("Via1", (x, y, x + 0.19, y + 0.19)))
    shapes.append(("Metal2", (20.9, 20.9, 23.0, 23.0)))
    return shapes


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
def test_metal_fill_is_an_island_inside_the_rules(layer):
    layout, cell = case(drawn_metal())
    fill.fill(layout, cell, layers=[layer], everywhere=True)
    rules = fill.RULES[layer]
    raw = db.Region(cell.shapes(layout.layer(*tech.LAYERS[f"{layer}.filler"])))
    filler = raw.merged()
    assert filler.count() == raw.count() > 20, "two fill squares touch"
    for name in (layer, "Via1"):
        drawn = region(layout, cell, name)
        assert filler.interacting(drawn).is_empty()
        assert filler.separation_check(drawn, units(tech.MFIL_C)).is_empty()
    assert filler.space_check(units(rules.space)).is_empty()
    assert filler.width_check(units(tech.MFIL_A1)).is_empty()
    assert max(max(polygon.bbox().width(), polygon.bbox().height()) for polygon in filler.each()) \
        <= units(tech.MFIL_A2)
    edge = max(space for _, space in rules.keepouts)
    assert filler.inside(db.Region(cell.bbox()).sized(-units(edge))).count() == filler.count()
    assert all(tech.on_grid(value) for box in filler.each() for value in
               (box.bbox().left * tech.DBU, box.bbox().bottom * tech.DBU))


def test_activ_fill_under_gatpoly_fill_or_clear_of_it():
    layout, cell = case([("pSD", (2.0, 2.0, 16.0, 38.0))])
    fill.fill(layout, cell, layers=["GatPoly", "Activ"], everywhere=True)
    gate = region(layout, cell, "GatPoly.filler")
    active = region(layout, cell, "Activ.filler")
    under = active.inside(gate)
    apart = active.outside(gate)
    assert under.count() > 0 and apart.count() > 0
    assert under.count() + apart.count() == active.count()
    assert gate.enclosing_check(under, units(tech.GFIL_J)).is_empty()
    assert gate.separation_check(apart, units(tech.AFIL_C)).is_empty()
    assert gate.space_check(units(tech.GFIL_C)).is_empty()
    assert gate.width_check(units(tech.GFIL_B)).is_empty()
    assert active.space_check(units(tech.AFIL_B)).is_empty()
    assert active.width_check(units(tech.AFIL_A1)).is_empty()
    assert (gate & region(layout, cell, "pSD").sized(units(tech.GFIL_D))).is_empty()


def test_fill_reaches_each_minimum_with_the_margin_and_little_more():
    layout, cell = case(size=100.0)
    fill.fill(layout, cell)
    found = fill.density(layout, cell, fill.FILLED)
    for layer, rules in fill.RULES.items():
        assert rules.minimum + fill.MARGIN <= found[layer] < rules.minimum + fill.MARGIN + 0.6, layer


def test_a_layer_short_of_its_minimum_draws_nothing():
    layout, cell = case([("Metal1.nofill", (0.0, 0.0, SIZE, 30.0))])
    with pytest.raises(fill.FillError, match=r"Metal1 reaches only .* minimum of 35 %"):
        fill.fill(layout, cell, layers=["Metal1", "Metal2"])
    for name in ("Metal1.filler", "Metal2.filler"):
        assert region(layout, cell, name).is_empty()


def test_fill_past_a_maximum_draws_nothing():
    layout, cell = case(size=100.0)
    with pytest.raises(fill.FillError, match=r"Metal1 comes to .* over its maximum of 60 %"):
        fill.fill(layout, cell, layers=["Metal1"], margin=26.0)
    assert region(layout, cell, "Metal1.filler").is_empty()


def test_density_of_a_hand_made_case():
    shapes = [("Metal1", (0.0, 0.0, 10.0, 10.0)), ("Metal2", (0.0, 0.0, 10.0, 10.0)),
              ("Metal2.filler", (5.0, 0.0, 15.0, 10.0)), ("Metal3", (10.0, 10.0, 14.0, 15.0))]
    layout, cell = case(shapes, size=20.0)
    found = fill.density(layout, cell)
    assert found["Metal1"] == pytest.approx(25.0)
    assert found["Metal2"] == pytest.approx(37.5)
    assert found["Metal3"] == pytest.approx(5.0)
    assert found["Activ"] == found["TopMetal1"] == 0.0
    assert list(found) == list(fill.MEASURED)


@pytest.mark.parametrize("layers", [["Metal3"], ["metal1"], ["Metal1 "], ["Metall2"], ["TopMetal1"]])
def test_fill_refuses_a_layer_it_does_not_draw(layers):
    layout, cell = case()
    with pytest.raises(fill.FillError, match=r"fill has no layer .*; it takes GatPoly, Activ, Metal1, Metal2"):
        fill.fill(layout, cell, layers=layers)


@pytest.mark.parametrize("layers", [["Metal9"], ["GatPolly"], [""], [None]])
def test_density_refuses_an_unknown_layer(layers):
    layout, cell = case()
    with pytest.raises(fill.FillError, match=r"density has no layer .*; it takes Activ, GatPoly"):
        fill.density(layout, cell, layers)


@pytest.mark.parametrize("arguments, message", [({"layers": None}, "takes layer names"),
                                                ({"layers": ["Metal1", "Metal1"]}, "given a layer twice"),
                                                ({"margin": "lots"}, "not a number"),
                                                ({"margin": -1}, "outside 0 to 100"),
                                                ({"keepouts": [(0, 0, 5)]}, "a keep-out is a box")])
def test_fill_refuses_garbled_arguments(arguments, message):
    layout, cell = case()
    with pytest.raises(fill.FillError, match=message):
        fill.fill(layout, cell, **arguments)


def test_an_empty_cell_is_refused():
    layout = draw.new_layout()
    cell = layout.create_cell("empty")
    with pytest.raises(fill.FillError, match="empty"):
        fill.fill(layout, cell)
    with pytest.raises(fill.FillError, match="empty"):
        fill.density(layout, cell)
