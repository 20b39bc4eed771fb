import re
from pathlib import Path

import klayout.db as db
import pytest

from imshift import build, draw, row, tech, template

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "schematics"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("row")
    gds, spice = folder / "imshift_row.gds", folder / "imshift_row.spice"
    layout, _ = row.layout_of()
    layout.write(str(gds))
    spice.write_text(row.schematic(folder=SCHEMATICS))
    read = db.Layout()
    read.read(str(gds))
    return read, read.cell(row.NAME), spice.read_text()


def subckt_ports(text):
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{row.NAME}\s+(.*)$", joined, re.MULTILINE)
    assert found, f"no .subckt {row.NAME}"
    return found.group(1).split()


def test_sequence_covers_every_pair_once():
    order = row.sequence()
    nodes = [(name, mirrored) for name in build.CELLS for mirrored in (False, True)]
    junctions = list(zip(order, order[1:]))
    assert len(order) == len(nodes) ** 2 + 1
    assert sorted(junctions) == sorted((left, right) for left in nodes for right in nodes)


def test_sequence_is_the_same_every_time():
    assert row.sequence() == row.sequence()


def test_lines_cover_every_junction_once():
    order = row.sequence()
    parts = row.lines(order)
    junctions = [pair for part in parts for pair in zip(part, part[1:])]
    assert junctions == list(zip(order, order[1:]))
    assert all(len(part) == row.LINE_JUNCTIONS + 1 for part in parts[:-1])
    assert all(left[-1] == right[0] for left, right in zip(parts, parts[1:]))


@pytest.mark.parametrize("length, count", [(row.LINE_JUNCTIONS + 1, 1), (row.LINE_JUNCTIONS + 2, 2), (1, 1)])
def test_lines_at_and_past_one_line(length, count):
    order = [("imshift_tap", k % 2 == 1) for k in range(length)]
    parts = row.lines(order)
    assert len(parts) == count
    assert sum(len(part) - 1 for part in parts) == length - 1


def test_instances_at_pitch_with_their_flips(written):
    _, cell, _ = written
    numbers = template.load()
    pitch, step = numbers.width, numbers.height + row.LINE_GAP
    instances = sorted(cell.each_inst(), key=lambda instance: (instance.dbbox().bottom, instance.dbbox().left))
    parts = row.lines(row.sequence())
    placed = [(line, position, entry) for line, part in enumerate(parts) for position, entry in enumerate(part)]
    assert len(instances) == len(placed)
    for instance, (line, position, (name, mirrored)) in zip(instances, placed):
        box = instance.dbbox()
        assert instance.cell.name == name
        assert (box.left, box.right) == pytest.approx((position * pitch, (position + 1) * pitch))
        assert (box.bottom, box.top) == pytest.approx((line * step, line * step + numbers.height))
        assert instance.dcplx_trans.is_mirror() == mirrored
        assert instance.dcplx_trans.angle == pytest.approx(180.0 if mirrored else 0.0)


def test_boundary_over_every_line(written):
    layout, cell, _ = written
    numbers = template.load()
    count = len(row.lines(row.sequence()))
    shapes = cell.shapes(layout.layer(*tech.LAYERS["prBoundary"]))
    height = (count - 1) * (numbers.height + row.LINE_GAP) + numbers.height
    assert [shape.dbox for shape in shapes.each()] == [
        db.DBox(row.STRAP[0], 0, (row.LINE_JUNCTIONS + 1) * numbers.width, height)]


def test_strap_joins_every_line_on_metal(written):
    layout, cell, _ = written
    numbers = template.load()
    metal = (db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["Metal1"])))
             + db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["Metal2"])))).merged()
    vias = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["Via1"])))
    strap = db.Region(db.DBox(row.STRAP[0], 0, row.STRAP[1], 1e3).to_itype(layout.dbu))
    count = len(row.lines(row.sequence()))
    assert (vias & strap).count() == count
    low, high = numbers["rails.VSS"]
    rails = [db.Region(db.DBox(1.0, line * (numbers.height + row.LINE_GAP) + low, 2.0,
                               line * (numbers.height + row.LINE_GAP) + high).to_itype(layout.dbu))
             for line in range(count)]
    assert all(not (metal & rail).is_empty() for rail in rails)


def test_committed_schematic_is_generated():
    assert (SCHEMATICS / "imshift_row.spice").read_text() == row.schematic(folder=SCHEMATICS)


def test_schematic_has_no_multiplier():
    assert not re.search(r"\bm\s*=", row.schematic(folder=SCHEMATICS), re.IGNORECASE)


def test_labels_are_the_schematic_ports_on_metal(written):
    layout, cell, spice = written
    labels = []
    for metal in ("Metal1", "Metal2"):
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[metal])))
        for shape in cell.shapes(layout.layer(*tech.LAYERS[metal + ".text"])).each():
            text = shape.text
            assert drawn.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1))), \
                f"{text.string} is on no {metal}"
            labels.append(text.string)
    ports = subckt_ports(spice)
    assert len(labels) == len(set(labels))
    assert sorted(labels) == sorted(ports)


@pytest.mark.parametrize("names", [["imshift_dvf4", "imshift_nope"], ["imshift_dvf4 "], [42], [None]])
def test_sequence_refuses_unknown_slices(names):
    with pytest.raises(draw.RuleError, match="no slice .*; the row takes imshift_tap"):
        row.sequence(names)


def test_sequence_refuses_a_slice_twice():
    with pytest.raises(draw.RuleError, match="imshift_std is given twice"):
        row.sequence(["imshift_std", "imshift_tap", "imshift_std"])


@pytest.mark.parametrize("order", [[("imshift_dvf4", False), ("imshift_Dvf4", True)], [("", False)]])
def test_layout_and_schematic_refuse_unknown_slices(order):
    with pytest.raises(draw.RuleError, match="no slice .*; the row takes imshift_tap"):
        row.layout_of(order)
    with pytest.raises(draw.RuleError, match="no slice .*; the row takes imshift_tap"):
        row.schematic(order, SCHEMATICS)


@pytest.mark.parametrize("entry", ["imshift_dvf4", ("imshift_dvf4", "mirrored"), ("imshift_dvf4",)])
def test_layout_refuses_a_garbled_position(entry):
    with pytest.raises(draw.RuleError, match="position 1 of the row is .*, not \\(slice, mirrored\\)"):
        row.layout_of([("imshift_tap", False), entry])
