from pathlib import Path

import pytest

from imshift import sizes

CASES = Path(__file__).resolve().parent / "cases" / "sizes"


def table(name):
    return sizes.load("imshift_case", CASES / f"{name}.toml")


@pytest.mark.parametrize("case, message", [
    ("off_grid", "2.003 um is off the 0.005 um grid"),
    ("garbled", "M1.w = 'wide' is not a number"),
    ("no_fingers", "must give exactly w, l and nf"),
    ("broken", "cannot be read"),
    ("grid_unknown_device", "names no device"),
    ("grid_nf_axis", "is not DEVICE.w, DEVICE.l or stage.nf"),
    ("no_such_table", "no sizing table"),
    ("grid_flat", r"grid M1.w must be a table of axes, \[grid.M1.w\]"),
    ("grids_unlike", r"grid fine sweeps M1.w, not the axes of the first grid"),
    ("stage_not_divisible", "6 fingers do not divide by the first inverter's ratio 4"),
    ("stage_garbled", "nf = 'four' is not a whole number of fingers"),
    ("stage_missing", r"'stage.nf' needs a \[stage\] section"),
    ("stage_unknown_device", "'IX' names no device of the table"),
    ("stage_off_ratio", "the table's finger counts do not follow the ratio 4"),
    ("stage_no_ratio", "first needs a ratio"),
    ("fold_wrong_fingers", r"1.4 um must be the fewest fingers of at most 1.0 um, not 1"),
    ("fold_off_grid", r"1.005 um in 2 fingers is off the 0.005 um grid a finger"),
    ("based_repeats", "M3 are fold.toml's devices, read from there"),
    ("based_grid", "gives only its own \\[device\\] entries, not grid"),
    ("based_missing", "base nosuch has no sizing table"),
    ("based_chain", "base based has a base of its own"),
    ("based_self", "base names the table itself"),
    ("based_path", "base = '../sizes/fold' is not the short name of another table"),
])
def test_bad_table_refused(case, message):
    with pytest.raises(sizes.SizeError, match=message):
        table(case)


def test_table_with_a_base_reads_the_base_devices():
    found = table("based")
    assert found.devices == {"M2": {"w": 12.0, "l": 0.45, "nf": 6}, "M3": {"w": 0.8, "l": 0.45, "nf": 1},
                             "MS": {"w": 4.0, "l": 0.45, "nf": 2}}
    assert found.grids == {} and found.fold == {"M3": 1.0}


def test_enable_cell_shares_the_dvf4_core():
    dvf4, dvf4en = sizes.load("imshift_dvf4"), sizes.load("imshift_dvf4en")
    assert {name: dvf4en.devices[name] for name in dvf4.devices} == dvf4.devices
    assert set(dvf4en.devices) - set(dvf4.devices) == {"MS", "MG1", "MG0", "MEP", "MEN", "MX"}


def test_committed_tables_read():
    for cell in ("imshift_dvf4", "imshift_std"):
        found = sizes.load(cell)
        assert found.grid and found.stage and sizes.STAGE_KEY in found.grid
        assert all(key.split(".")[0] in found.devices for key in found.grid if key != sizes.STAGE_KEY)


def test_grids_in_the_order_given():
    found = table("stage")
    assert list(found.grids) == ["coarse", "fine"]
    assert found.grids["fine"] == {"M2.w": (10.0, 12.0, 14.0), "stage.nf": (8,)}
    assert found.grid == {"M2.w": (8.0, 12.0, 10.0, 14.0), "stage.nf": (4, 8, 12)}


def test_stage_keeps_its_finger_widths_and_ratio():
    devices = sizes.apply(table("stage"), {"stage.nf": 12})
    assert devices["I2N"] == {"w": 8.88, "l": 0.13, "nf": 12}
    assert devices["I2P"] == {"w": 13.44, "l": 0.13, "nf": 12}
    assert devices["I1N"] == {"w": 2.22, "l": 0.13, "nf": 3}
    assert devices["I1P"] == {"w": 3.36, "l": 0.13, "nf": 3}
    assert devices["M2"] == {"w": 12.0, "l": 0.45, "nf": 6}


def test_stage_point_off_the_ratio_refused():
    with pytest.raises(sizes.SizeError, match="10 fingers do not divide by the first inverter's ratio 4"):
        sizes.apply(table("stage"), {"stage.nf": 10})


@pytest.mark.parametrize("value", ["8.5", 8.0, True, 0])
def test_stage_point_garbled(value):
    with pytest.raises(sizes.SizeError, match="is not a whole number of fingers"):
        sizes.apply(table("stage"), {"stage.nf": value})


def test_point_of_devices_reads_the_stage_back():
    found = table("stage")
    point = {"M2.w": 14.0, "stage.nf": 8}
    assert sizes.point_of(found, sizes.apply(found, point)) == point


def test_write_keeps_comments_and_grids(tmp_path):
    path = tmp_path / "stage.toml"
    path.write_text((CASES / "stage.toml").read_text())
    found = sizes.load("imshift_case", path)
    written = sizes.write(found, sizes.apply(found, {"M2.w": 14.0, "stage.nf": 8}))
    assert written.devices["M2"] == {"w": 14.0, "l": 0.45, "nf": 7}
    assert written.devices["I1P"] == {"w": 2.24, "l": 0.13, "nf": 2}
    assert written.grids == found.grids and written.stage == found.stage
    text = path.read_text()
    assert text.startswith("# A table with a two-inverter stage")
    assert "I2N = {w = 5.92, l = 0.13, nf = 8}" in text.splitlines()
    assert not (tmp_path / "stage.toml.new").exists()


def test_write_refuses_a_device_the_table_lacks(tmp_path):
    path = tmp_path / "stage.toml"
    path.write_text((CASES / "stage.toml").read_text())
    found = sizes.load("imshift_case", path)
    devices = sizes.apply(found, {"stage.nf": 8})
    devices["M9"] = {"w": 1.0, "l": 0.45, "nf": 1}
    with pytest.raises(sizes.SizeError, match="are not the table's devices"):
        sizes.write(found, devices)
    assert path.read_text() == (CASES / "stage.toml").read_text()


def test_width_keeps_the_finger_width():
    devices = sizes.apply(table("two_devices"), {"M2.w": 8.0})
    assert devices["M2"] == {"w": 8.0, "l": 0.45, "nf": 4}


def test_one_finger_stays_one_finger():
    devices = sizes.apply(table("two_devices"), {"M1.w": 0.8})
    assert devices["M1"] == {"w": 0.8, "l": 0.45, "nf": 1}


def test_width_off_the_fingers_refused():
    with pytest.raises(sizes.SizeError, match="no whole number of 2.0 um fingers"):
        sizes.apply(table("two_devices"), {"M2.w": 9.0})


@pytest.mark.parametrize("value, message", [
    ("0.4025", "0.4025 um is off the 0.005 um grid"), ("wide", "'wide' is not a number"),
    ("-0.4", "'-0.4' is not a positive size"), ("0", "'0' is not a positive size"),
    ("nan", "'nan' is not a finite number"), (True, "True is not a number")])
def test_point_value_refused(value, message):
    with pytest.raises(sizes.SizeError, match=message):
        sizes.apply(table("two_devices"), {"M1.w": value})


def test_point_key_refused():
    with pytest.raises(sizes.SizeError, match="names no device"):
        sizes.apply(table("two_devices"), {"M7.w": 0.4})


def test_point_leaves_the_table_alone():
    found = table("two_devices")
    sizes.apply(found, {"M1.w": 0.8})
    assert found.devices["M1"]["w"] == 0.4


@pytest.mark.parametrize("width, fingers", [(0.6, 1), (1.0, 1), (1.005, None), (1.01, 2), (1.4, 2), (2.0, 2),
                                            (2.1, 3)])
def test_fold_takes_the_fewest_fingers_that_fit(width, fingers):
    found = table("fold")
    if fingers is None:
        with pytest.raises(sizes.SizeError, match="off the 0.005 um grid a finger"):
            sizes.apply(found, {"M3.w": width})
        return
    assert sizes.apply(found, {"M3.w": width})["M3"] == {"w": width, "l": 0.45, "nf": fingers}


def test_fold_leaves_fixed_fingers_alone():
    assert sizes.apply(table("fold"), {"M2.w": 8.0})["M2"] == {"w": 8.0, "l": 0.45, "nf": 4}


def test_folded_device_reads_back(tmp_path):
    path = tmp_path / "fold.toml"
    path.write_text((CASES / "fold.toml").read_text())
    found = sizes.load("imshift_case", path)
    written = sizes.write(found, sizes.apply(found, {"M3.w": 1.4}))
    assert written.devices["M3"] == {"w": 1.4, "l": 0.45, "nf": 2} and written.fold == {"M3": 1.0}
    assert sizes.apply(written, {"M3.w": 0.6})["M3"] == {"w": 0.6, "l": 0.45, "nf": 1}


def test_committed_folds_are_their_rows_widths():
    from imshift import build, template
    numbers = template.load()
    for cell in build.CONVERTERS:
        table = sizes.load(cell)
        models = {name: model for _, group in build.CONVERTERS[cell].CIRCUIT for name, _, model in group}
        for name, widest in (table.fold or {}).items():
            row = "rows.hv_pmos_width" if models[name] == "sg13_hv_pmos" else "rows.hv_nmos_width"
            assert widest == numbers[row], name
