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
    ("grid_nf_axis", "is not DEVICE.w or DEVICE.l"),
    ("no_such_table", "no sizing table"),
])
def test_bad_table_refused(case, message):
    with pytest.raises(sizes.SizeError, match=message):
        table(case)


def test_committed_tables_read():
    for cell in ("imshift_dvf4", "imshift_std"):
        found = sizes.load(cell)
        assert found.grid and all(key.split(".")[0] in found.devices for key in found.grid)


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
