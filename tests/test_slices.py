import re
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from imshift import build, cells, draw, lef, schematic, sizes, tech, template
from imshift.cells import down, dvf4, halflatch, iso, lclatch, pass_, std  # noqa: F401, loaded for monkeypatch
from imshift.pcells.mos import draw_mos
from imshift.pcells.ties import draw_tie


ROOT = Path(__file__).resolve().parents[1]


def canvas():
    layout = draw.new_layout()
    return draw.Canvas(layout, layout.create_cell("top"))


LENGTHS = [("n", False, 0.13, "Gat.a1", "sg13_lv_nmos"), ("p", False, 0.13, "Gat.a2", "sg13_lv_pmos"),
           ("n", True, 0.45, "Gat.a3", "sg13_hv_nmos"), ("p", True, 0.40, "Gat.a4", "sg13_hv_pmos")]


@pytest.mark.parametrize("polarity, hv, length, rule, model", LENGTHS)
def test_mos_at_minimum_length(polarity, hv, length, rule, model):
    assert draw_mos(canvas(), polarity, hv, 1.0, length, 1).model == model


@pytest.mark.parametrize("polarity, hv, length, rule, model", LENGTHS)
def test_mos_one_step_below_minimum_length(polarity, hv, length, rule, model):
    with pytest.raises(draw.RuleError, match=rule):
        draw_mos(canvas(), polarity, hv, 1.0, tech.snap(length - tech.GRID), 1)


def test_mos_width_at_and_below_minimum():
    minimum = tech.CNT_A + 2 * tech.CNT_C
    draw_mos(canvas(), "n", False, minimum, 0.13, 1)
    with pytest.raises(draw.RuleError, match="w = "):
        draw_mos(canvas(), "n", False, tech.snap(minimum - tech.GRID), 0.13, 1)


def test_garbled_width():
    with pytest.raises(draw.RuleError, match="not a number"):
        draw_mos(canvas(), "n", False, "wide", 0.13, 1)


def test_hv_devices_carry_thick_oxide():
    for polarity in ("n", "p"):
        target = canvas()
        device = draw_mos(target, polarity, True, 1.0, 0.45, 2)
        oxide = target.region("ThickGateOx")
        activ = target.region("Activ")
        assert device.oxide is not None
        assert (activ - oxide).is_empty()


def test_kit_nokit_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        tech.kit_root("nokit")


def test_template_missing_value():
    text = template.SOURCE.read_text().replace("height = 11.34\n", "")
    with pytest.raises(draw.RuleError, match="slice.height"):
        template.parse(text)


def test_template_garbled_value():
    text = template.SOURCE.read_text().replace("height = 11.34", 'height = "tall"')
    with pytest.raises(draw.RuleError, match="not a number"):
        template.parse(text)


def test_tie_at_and_below_minimum_width():
    target = canvas()
    draw_tie(target, "ptap", 2.0, tech.CNT_A + 2 * tech.CNT_C)
    with pytest.raises(draw.RuleError, match="ptap width"):
        draw_tie(target, "ptap", 2.0, tech.snap(tech.CNT_A + 2 * tech.CNT_C - tech.GRID))


def spans(layout, cell, name):
    """y spans of the merged shapes of one layer, lowest first."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
    boxes = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.bottom)
    return [pytest.approx((box.bottom * layout.dbu, box.top * layout.dbu)) for box in boxes]


def pin_box(layout, cell, metal, net):
    """Bounding box in um of the pin shape that a label names on one metal."""
    shapes = [region for layer, region in lef.pins_of(layout, cell).get(net, []) if layer == metal]
    assert shapes, f"no {net} pin on {metal}"
    box = shapes[0].bbox()
    return tuple(value * layout.dbu for value in (box.left, box.bottom, box.right, box.top))


def rails_of(layout, cell):
    return {net: pin_box(layout, cell, "Metal1", net)[1::2]
            for net, entries in lef.pins_of(layout, cell).items() if any(layer == "Metal1" for layer, _ in entries)}


def test_template_read_back_from_tap():
    numbers = template.load()
    layout, cell = build.layout_of("imshift_tap", numbers)
    boundary = cell.bbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
    assert boundary.width() * layout.dbu == pytest.approx(numbers.width)
    assert boundary.height() * layout.dbu == pytest.approx(numbers.height)
    rails = rails_of(layout, cell)
    for net in ("VDDH", "VDD", "VSS"):
        assert rails[net] == pytest.approx(numbers[f"rails.{net}"])
    assert spans(layout, cell, "NWell") == [numbers["wells.vddh_nwell"]]
    assert spans(layout, cell, "ThickGateOx") == [numbers["wells.thick_oxide"]]
    assert spans(layout, cell, "Activ") == [numbers["ties.ntap"], numbers["ties.ptap"]]
    edge = numbers["ties.edge"]
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["Activ"]))).bbox()
    assert (activ.left * layout.dbu, activ.right * layout.dbu) == pytest.approx((edge, numbers.width - edge))


def test_template_read_back_from_dvf4():
    numbers = template.load()
    layout, cell = build.layout_of("imshift_dvf4", numbers)
    assert spans(layout, cell, "NWell") == [numbers["wells.vddh_nwell"], numbers["wells.vdd_nwell"]]
    assert numbers["wells.vdd_nwell"][0] - numbers["wells.vddh_nwell"][1] >= tech.NW_B1
    assert pytest.approx(numbers["ties.vdd"]) in [span.expected for span in spans(layout, cell, "Activ")]
    x_pin = pin_box(layout, cell, "Metal2", "X")
    assert (x_pin[0], x_pin[2]) == pytest.approx(numbers["pins.X"])
    assert (x_pin[1], x_pin[3]) == pytest.approx((0.0, numbers["pins.X_height"]))
    a_pin = pin_box(layout, cell, "Metal2", "A")
    assert a_pin[2] - a_pin[0] == pytest.approx(numbers["pins.A_width"])
    assert (a_pin[1], a_pin[3]) == pytest.approx((numbers.height - numbers["pins.A_height"], numbers.height))


@pytest.mark.parametrize("name", list(build.CELLS))
def test_rails_on_their_edges(name):
    # R7: VSS on the core edge, VDDH on the pad edge; R9: VDD on Metal1
    numbers = template.load()
    layout, cell = build.layout_of(name, numbers)
    rails = rails_of(layout, cell)
    assert rails["VSS"][1] == pytest.approx(numbers.height)
    assert rails["VDDH"][0] == pytest.approx(0.0)
    assert "VDD" in rails


# R17: X sits over padres of the analog pad, so it reaches the bond pad through the
# pad's secondary protection
PAD_LEF = tech.kit_root() / template.PAD_LEF


CONVERTERS = [name for name, module in build.CELLS.items() if "X" in module.PORTS]
# the signal pin at the pad edge: X of the up-converters, A of the level-down shifter
PAD_PINS = {name: getattr(build.CELLS[name], "PAD_PIN", "X") for name in CONVERTERS}


@pytest.mark.parametrize("name", CONVERTERS)
def test_pad_pin_read_back_over_padres(name):
    numbers = template.load()
    _, _, padres = template.pad_geometry(PAD_LEF.read_text(), "sg13g2_IOPadAnalog", "padres")
    layout, cell = build.layout_of(name)
    box = pin_box(layout, cell, "Metal2", PAD_PINS[name])
    assert (box[0], box[2]) == pytest.approx(padres)
    assert (box[1], box[3]) == pytest.approx((0.0, numbers["pins.X_height"]))
    assert padres == pytest.approx((57.355, 57.855))


def test_down_pins_read_back():
    # A meets padres at the pad edge and X leaves at the core edge, the other way round from the
    # up-converters
    numbers = template.load()
    layout, cell = build.layout_of("imshift_down", numbers)
    a_pin, x_pin = pin_box(layout, cell, "Metal2", "A"), pin_box(layout, cell, "Metal2", "X")
    assert (a_pin[0], a_pin[1], a_pin[2], a_pin[3]) == pytest.approx(
        (*numbers["pins.X"][:1], 0.0, numbers["pins.X"][1], numbers["pins.X_height"]))
    assert x_pin[2] - x_pin[0] == pytest.approx(numbers["pins.A_width"])
    assert (x_pin[1], x_pin[3]) == pytest.approx((numbers.height - numbers["pins.A_height"], numbers.height))


@pytest.mark.parametrize("span", ["[57.345, 57.845]", "[57.365, 57.865]", "[57.345, 57.855]",
                                  "[57.355, 57.865]"])
def test_x_moved_outside_padres_fails(span):
    text = template.SOURCE.read_text().replace("X = [57.355, 57.855]", f"X = {span}")
    with pytest.raises(draw.RuleError, match="padres"):
        template.check_pad(template.parse(text), PAD_LEF.read_text())


def test_x_narrower_than_padres_fails():
    # the pad's Metal2 would leave a 0.01 um step at the joint
    text = template.SOURCE.read_text().replace("X = [57.355, 57.855]", "X = [57.365, 57.845]")
    with pytest.raises(draw.RuleError, match="padres"):
        template.check_pad(template.parse(text), PAD_LEF.read_text())


def test_pad_lef_garbled_pin_line():
    text = PAD_LEF.read_text().replace("RECT 57.355 179.710 57.855 180.000 ;", "RECT 57.355 179.710 57.8x5 180.000 ;")
    with pytest.raises(draw.RuleError, match="cannot be read"):
        template.pad_geometry(text, "sg13g2_IOPadAnalog", "padres")


def test_pad_lef_pin_off_the_core_edge():
    text = PAD_LEF.read_text()
    start = text.index("MACRO sg13g2_IOPadAnalog")
    end = text.index("END sg13g2_IOPadAnalog")
    macro = text[start:end].replace("57.750 180.000 ;", "57.750 179.000 ;").replace("57.855 180.000 ;",
                                                                                     "57.855 179.000 ;")
    with pytest.raises(draw.RuleError, match="no rectangle on the core edge"):
        template.pad_geometry(text[:start] + macro + text[end:], "sg13g2_IOPadAnalog", "padres")


def test_pad_lef_unknown_pin():
    with pytest.raises(draw.RuleError, match="no pin c2x"):
        template.pad_geometry(PAD_LEF.read_text(), "sg13g2_IOPadAnalog", "c2x")


@pytest.mark.parametrize("name", [name for name in CONVERTERS if name != "imshift_dvf4"])
def test_signal_pins_on_the_core_edge(name):
    numbers = template.load()
    layout, cell = build.layout_of(name, numbers)
    inputs = [port for port in build.CELLS[name].PORTS if port not in (PAD_PINS[name], "VDD", "VDDH", "VSS")]
    for port in inputs:
        box = pin_box(layout, cell, "Metal2", port)
        assert box[2] - box[0] == pytest.approx(numbers["pins.A_width"])
        assert (box[1], box[3]) == pytest.approx((numbers.height - numbers["pins.A_height"], numbers.height))


# every device on the 3.3 V side is thick-oxide: channels are GatPoly over Activ,
# and hv channels are counted against the schematic's fingers
def channels(layout, cell):
    region = lambda name: db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
    gates = region("GatPoly") & region("Activ")
    oxide = region("ThickGateOx")
    inside = [gate for gate in gates.each() if (db.Region(gate) - oxide).is_empty()]
    outside = [gate for gate in gates.each() if (db.Region(gate) & oxide).is_empty()]
    assert len(inside) + len(outside) == gates.count(), "a channel lies across the oxide edge"
    return inside, outside


def fingers(name, hv):
    text = (ROOT / "schematics" / f"{name}.spice").read_text()
    models = ("sg13_hv_nmos", "sg13_hv_pmos") if hv else ("sg13_lv_nmos", "sg13_lv_pmos")
    return sum(int(match) for model in models for match in re.findall(rf" {model} .*ng=(\d+)", text))


def test_iso_all_thick_oxide():
    layout, cell = build.layout_of("imshift_iso")
    inside, outside = channels(layout, cell)
    assert outside == []
    assert len(inside) == fingers("imshift_iso", True) == 9


def test_std_hv_side_thick_oxide():
    layout, cell = build.layout_of("imshift_std")
    inside, outside = channels(layout, cell)
    assert len(inside) == fingers("imshift_std", True) == 14
    # only the lv input inverter lies outside the oxide, at the lv rows
    assert len(outside) == fingers("imshift_std", False) == 8
    lv_low = template.load()["wells.vdd_nwell"][0]
    assert all(gate.bbox().bottom * layout.dbu > lv_low for gate in outside)


@pytest.mark.parametrize("name", ["imshift_pass", "imshift_halflatch"])
def test_rivals_hv_side_thick_oxide(name):
    layout, cell = build.layout_of(name)
    inside, outside = channels(layout, cell)
    assert len(inside) == fingers(name, True)
    # only the lv input stage lies outside the oxide, at the lv rows
    assert len(outside) == fingers(name, False)
    lv_low = template.load()["wells.vdd_nwell"][0]
    assert all(gate.bbox().bottom * layout.dbu > lv_low for gate in outside)


def test_down_hv_side_thick_oxide_and_its_own_well():
    layout, cell = build.layout_of("imshift_down")
    inside, outside = channels(layout, cell)
    assert len(inside) == fingers("imshift_down", True) == 5
    assert len(outside) == fingers("imshift_down", False) == 4
    # MP's body is VDD: the well over its channels must not be the VDDH band's
    wells = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["NWell"]))).merged()
    band = wells.interacting(db.Region(db.Box(0, 0, 1, 1)))
    p_channels = db.Region(inside).interacting(wells)
    assert p_channels.count() == 4
    assert (p_channels & band).is_empty()


@pytest.mark.parametrize("device", ["MN", "MP"])
def test_down_finger_wider_than_its_well(device):
    devices = sizes.load("imshift_down").devices
    fingers = devices[device]["nf"]
    devices[device] = {**devices[device], "w": tech.snap(down.HV_WIDTH * fingers)}
    build.layout_of("imshift_down", sizes=devices)
    devices[device] = {**devices[device], "w": tech.snap((down.HV_WIDTH + tech.GRID) * fingers)}
    with pytest.raises(draw.RuleError, match="its well allows"):
        build.layout_of("imshift_down", sizes=devices)


# the cells' sizing tables: at the rule minimum, one step past it, and garbled
SIZES = [("std", "MP1", "l", 0.40, "Gat.a4"), ("std", "MN1", "l", 0.45, "Gat.a3"),
         ("dvf4", "M3", "l", 0.40, "Gat.a4"), ("dvf4", "M2", "l", 0.45, "Gat.a3"),
         ("iso", "MNA", "l", 0.45, "Gat.a3"), ("iso", "MPI", "l", 0.40, "Gat.a4"),
         ("pass_", "M2", "l", 0.40, "Gat.a4"), ("pass_", "M1", "l", 0.45, "Gat.a3"),
         ("halflatch", "MP1", "l", 0.40, "Gat.a4"), ("halflatch", "MN1", "l", 0.45, "Gat.a3"),
         ("down", "MP", "l", 0.40, "Gat.a4"), ("down", "MN", "l", 0.45, "Gat.a3"),
         ("lclatch", "MQP", "l", 0.40, "Gat.a4"), ("lclatch", "MDN", "l", 0.45, "Gat.a3")]


def draw_with(monkeypatch, module, device, key, value):
    """The cell drawn with one size changed, in its sizing table or, for iso, in the module."""
    cell = getattr(cells, module)
    if cell.NAME in build.SCHEMATICS:
        devices = sizes.load(cell.NAME).devices
        devices[device] = {**devices[device], key: value}
        return build.layout_of(cell.NAME, sizes=devices)
    monkeypatch.setattr(cell, device, {**getattr(cell, device), key: value})
    return build.layout_of(cell.NAME)


@pytest.mark.parametrize("module, device, key, minimum, rule", SIZES)
def test_sizing_table_at_minimum(monkeypatch, module, device, key, minimum, rule):
    draw_with(monkeypatch, module, device, key, minimum)


@pytest.mark.parametrize("module, device, key, minimum, rule", SIZES)
def test_sizing_table_past_minimum(monkeypatch, module, device, key, minimum, rule):
    with pytest.raises(draw.RuleError, match=rule):
        draw_with(monkeypatch, module, device, key, tech.snap(minimum - tech.GRID))


@pytest.mark.parametrize("module, device", [("std", "MN2"), ("dvf4", "M4"), ("iso", "MPE")])
def test_sizing_table_garbled(monkeypatch, module, device):
    with pytest.raises(draw.RuleError, match="not a number"):
        draw_with(monkeypatch, module, device, "w", "wide")


@pytest.mark.parametrize("module, device, polarity", [("dvf4", "M3", "p"), ("std", "MN2", "n")])
def test_finger_wider_than_its_row(module, device, polarity):
    name = getattr(cells, module).NAME
    devices = sizes.load(name).devices
    row = template.load()["rows.hv_pmos_width" if polarity == "p" else "rows.hv_nmos_width"]
    fingers = devices[device]["nf"]
    devices[device] = {**devices[device], "w": tech.snap(row * fingers)}
    build.layout_of(name, sizes=devices)
    devices[device] = {**devices[device], "w": tech.snap((row + tech.GRID) * fingers)}
    with pytest.raises(draw.RuleError, match="wider than the hv"):
        build.layout_of(name, sizes=devices)


# the schematics are written from the same tables
@pytest.mark.parametrize("name", sorted(build.CONVERTERS))
def test_committed_schematic_is_what_the_generator_writes(name):
    text = (ROOT / "schematics" / f"{name}.spice").read_text()
    assert text.splitlines()[0].startswith("* Generated by imshift schematic")
    assert text == schematic.write(build.CONVERTERS[name])


def test_committed_latch_schematic_is_what_the_generator_writes():
    text = (ROOT / "schematics" / "imshift_lclatch.spice").read_text()
    assert text == schematic.write(build.CELLS["imshift_lclatch"])


def test_latch_schematic_sizes_both_converters_from_dvf4():
    devices = sizes.load("imshift_lclatch").devices
    devices["M2"] = {**devices["M2"], "w": 18.0, "nf": 9}
    lines = schematic.write(build.CELLS["imshift_lclatch"], devices).splitlines()
    for name in ("XDM2", "XGM2"):
        line = next(line for line in lines if line.startswith(f"{name} "))
        assert "w=18.0u" in line.split() and "ng=9" in line.split()


@pytest.mark.parametrize("circuit, sized_as, message", [
    ((("M1", "n in VSS VSS", "sg13_hv_nmos"), ("M1", "n in VSS VSS", "sg13_hv_nmos")), {}, "more than once"),
    ((("DM1", "n in VSS VSS", "sg13_hv_nmos"),), {"DM1": "MX"}, "the circuit has"),
])
def test_schematic_refuses_a_circuit_unlike_its_table(circuit, sized_as, message):
    table = sizes.load("imshift_dvf4")
    named = {name for name, _, _ in circuit}
    module = SimpleNamespace(NAME="imshift_case", TABLE="imshift_dvf4", TITLE="case", PORTS=("A", "X"),
                             CIRCUIT=(("devices", circuit),), SIZED_AS=sized_as,
                             UNUSED=tuple(name for name in table.devices if name not in named | {"M1"}))
    with pytest.raises(sizes.SizeError, match=message):
        schematic.write(module)


@pytest.mark.parametrize("name", sorted(build.CONVERTERS))
def test_schematic_follows_the_table(name):
    table = sizes.load(name)
    key, values = next(iter(table.grid.items()))
    device, parameter = key.split(".")
    other = next(value for value in values if value != table.devices[device][parameter])
    text = schematic.write(build.CONVERTERS[name], sizes.apply(table, {key: other}))
    line = next(line for line in text.splitlines() if line.startswith(f"X{device} "))
    assert f"{parameter}={schematic.number(other)}u" in line.split()
    assert " m=" not in text
