import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from imshift import draw, tech
from imshift.pcells import library

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module", autouse=True)
def registered():
    return library.register()


@pytest.fixture
def layout():
    return draw.new_layout()


def create(layout, name, parameters):
    cell = layout.create_cell(name, library.NAME, parameters)
    assert cell is not None
    return cell


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.LAYERS[name])))


def drawn(cell):
    return sum(region(cell, name).count() for name in tech.LAYERS)


def covers(cell, outer, inner):
    return not region(cell, outer).is_empty() and (region(cell, inner) - region(cell, outer)).is_empty()


# placed variants

def test_lv_nmos_layers(layout):
    cell = create(layout, "imshift_mos", {"polarity": "n", "w": 1.0, "l": 0.13, "nf": 2})
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        assert not region(cell, name).is_empty(), name
    for name in ("pSD", "NWell", "ThickGateOx"):
        assert region(cell, name).is_empty(), name


def test_lv_pmos_sits_in_nwell_and_psd(layout):
    cell = create(layout, "imshift_mos", {"polarity": "p", "w": 1.0, "l": 0.13})
    assert covers(cell, "NWell", "Activ")
    assert covers(cell, "pSD", "Activ")
    assert region(cell, "ThickGateOx").is_empty()


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_hv_mos_carries_thick_oxide(polarity, layout):
    cell = create(layout, "imshift_mos", {"polarity": polarity, "hv": True, "w": 1.0, "l": 0.45, "nf": 3})
    assert covers(cell, "ThickGateOx", "Activ")


@pytest.mark.parametrize("head, strap", [("left", "top"), ("right", "bottom"), ("none", "top")])
def test_mos_head_and_strap(head, strap, layout):
    cell = create(layout, "imshift_mos", {"head": head, "strap": strap})
    contacts = region(cell, "Cont").count()
    plain = create(layout, "imshift_mos", {"head": "none", "strap": strap})
    assert contacts == region(plain, "Cont").count() + (0 if head == "none" else 1)


def test_ptap_row(layout):
    cell = create(layout, "imshift_tie", {"kind": "ptap", "length": 3.0, "width": 0.4})
    assert covers(cell, "pSD", "Activ")
    assert region(cell, "NWell").is_empty()
    assert region(cell, "Activ").bbox().width() * tech.DBU == pytest.approx(3.0)


def test_ntap_row(layout):
    cell = create(layout, "imshift_tie", {"kind": "ntap", "length": 3.0, "width": 0.4})
    assert covers(cell, "NWell", "Activ")
    assert region(cell, "pSD").is_empty()


def test_via1_array(layout):
    cell = create(layout, "imshift_via1", {"columns": 2, "rows": 3})
    assert region(cell, "Via1").count() == 6
    assert covers(cell, "Metal1", "Via1")
    assert covers(cell, "Metal2", "Via1")


def test_rail_with_pin_and_label(layout):
    cell = create(layout, "imshift_rail", {"net": "VDDH", "layer": "Metal2", "width": 0.5, "length": 4.0})
    box = region(cell, "Metal2").bbox()
    assert (box.width() * tech.DBU, box.height() * tech.DBU) == pytest.approx((4.0, 0.5))
    assert covers(cell, "Metal2", "Metal2.pin")
    layer = cell.layout().layer(*tech.LAYERS["Metal2.text"])
    assert [shape.text_string for shape in cell.shapes(layer).each()] == ["VDDH"]
    assert region(cell, "Metal1").is_empty()


# refused parameters

MINIMUM_LENGTH = [
    ("n", False, tech.GAT_A1, "Gat.a1"),
    ("p", False, tech.GAT_A2, "Gat.a2"),
    ("n", True, tech.GAT_A3, "Gat.a3"),
    ("p", True, tech.GAT_A4, "Gat.a4"),
]


@pytest.mark.parametrize("polarity, hv, minimum, rule", MINIMUM_LENGTH)
def test_mos_at_minimum_length(polarity, hv, minimum, rule, layout):
    cell = create(layout, "imshift_mos", {"polarity": polarity, "hv": hv, "l": minimum})
    assert library.errors(cell) == []
    assert region(cell, "GatPoly").count() > 0


@pytest.mark.parametrize("polarity, hv, minimum, rule", MINIMUM_LENGTH)
def test_mos_below_minimum_length(polarity, hv, minimum, rule, layout):
    parameters = {"polarity": polarity, "hv": hv, "l": tech.snap(minimum - tech.GRID)}
    cell = create(layout, "imshift_mos", parameters)
    assert drawn(cell) == 0
    assert len(library.errors(cell)) == 1 and rule in library.errors(cell)[0]
    with pytest.raises(draw.RuleError, match=rule.replace(".", r"\.")):
        library.place(draw.new_layout(), "imshift_mos", parameters)


@pytest.mark.parametrize("name, parameters, message", [
    ("imshift_mos", {"w": "wide"}, "not a number"),
    ("imshift_mos", {"nf": 0}, "at least 1"),
    ("imshift_mos", {"polarity": "x"}, "polarity"),
    ("imshift_tie", {"kind": "ptap", "width": 0.1}, "Cnt.a"),
    ("imshift_via1", {"columns": 4, "rows": 4}, "V1.b1"),
    ("imshift_rail", {"layer": "Metal3"}, "Metal3"),
    ("imshift_rail", {"net": ""}, "net name"),
])
def test_garbled_parameter_refused(name, parameters, message, layout):
    cell = create(layout, name, parameters)
    assert drawn(cell) == 0
    assert message in library.errors(cell)[0]
    with pytest.raises(draw.RuleError, match=message):
        library.place(draw.new_layout(), name, parameters)


def test_place_unknown_pcell():
    with pytest.raises(draw.RuleError, match="imshift_nand"):
        library.place(draw.new_layout(), "imshift_nand", {})


def test_place_good_variant(layout):
    cell = library.place(layout, "imshift_mos", {"hv": True, "l": 0.45})
    assert cell.is_pcell_variant()
    assert cell.pcell_parameters_by_name()["l"] == 0.45


# registration

def test_register_twice(registered):
    again = library.register()
    assert library.register() is again
    assert again.id() == registered.id()
    assert db.Library.library_names().count(library.NAME) == 1
    assert sorted(again.layout().pcell_names()) == sorted(library.CELLS)
    assert again.layout().dbu == tech.DBU


def test_autorun_macro(tmp_path):
    assert shutil.which("klayout"), "klayout is not on PATH"
    script = tmp_path / "check.py"
    script.write_text(
        "import pya\n"
        "library = pya.Library.library_by_name('imshift')\n"
        "print('pcells', ' '.join(sorted(library.layout().pcell_names())))\n"
    )
    environment = dict(os.environ, HOME=str(tmp_path), KLAYOUT_HOME=str(tmp_path),
                       KLAYOUT_PATH=str(REPO / "klayout"))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], env=environment, cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "pcells imshift_mos imshift_rail imshift_tie imshift_via1" in result.stdout
