"""Sizing tables of the converters: device sizes and the grid that `imshift size` sweeps."""
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import draw, tech

FOLDER = Path(__file__).parent / "cells"
PARAMETERS = ("w", "l")


class SizeError(ValueError):
    """A sizing table or a sizing value that cannot be read or lies off the grid."""


@dataclass(frozen=True)
class Table:
    cell: str
    path: Path
    devices: dict   # name: {"w", "l", "nf"}
    grid: dict      # "DEVICE.w" or "DEVICE.l": tuple of values


def microns(text, where):
    """A size in um from a table or the command line; garbled or off the 5 nm grid is refused."""
    if isinstance(text, bool):
        raise SizeError(f"{where} = {text!r} is not a number")
    try:
        value = draw.number(where, text)
    except draw.RuleError as error:
        raise SizeError(str(error)) from None
    if value <= 0:
        raise SizeError(f"{where} = {text!r} is not a positive size in um")
    return tech.snap(value)


def fingers(text, where):
    if isinstance(text, bool) or not isinstance(text, int) or text < 1:
        raise SizeError(f"{where}: nf = {text!r} is not a whole number of fingers")
    return text


def axis(key, devices, where):
    """DEVICE.w or DEVICE.l of a device in the table."""
    match = re.fullmatch(r"(\w+)\.(\w+)", key)
    if not match or match.group(2) not in PARAMETERS:
        raise SizeError(f"{where}: {key!r} is not DEVICE.w or DEVICE.l")
    if match.group(1) not in devices:
        raise SizeError(f"{where}: {key!r} names no device of the table ({', '.join(devices)})")
    return match.group(1), match.group(2)


def load(cell, path=None):
    """The sizing table of a converter, from src/imshift/cells/SHORT.toml."""
    path = Path(path) if path else FOLDER / f"{cell.removeprefix('imshift_')}.toml"
    if not path.is_file():
        raise SizeError(f"no sizing table {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path} cannot be read: {error}") from None
    unknown = set(data) - {"device", "grid"}
    if unknown:
        raise SizeError(f"{path}: unknown section {', '.join(sorted(unknown))}")
    if not isinstance(data.get("device"), dict) or not data["device"]:
        raise SizeError(f"{path} has no [device] table")

    devices = {}
    for name, entry in data["device"].items():
        where = f"{path}: {name}"
        if not isinstance(entry, dict) or set(entry) != {"w", "l", "nf"}:
            raise SizeError(f"{where} must give exactly w, l and nf")
        devices[name] = {"w": microns(entry["w"], f"{where}.w"), "l": microns(entry["l"], f"{where}.l"),
                         "nf": fingers(entry["nf"], where)}

    grid = {}
    for key, values in data.get("grid", {}).items():
        where = f"{path}: grid {key}"
        axis(key, devices, where)
        if not isinstance(values, list) or not values:
            raise SizeError(f"{where} must be a list of sizes")
        grid[key] = tuple(microns(value, where) for value in values)
        if len(set(grid[key])) != len(grid[key]):
            raise SizeError(f"{where} repeats a value")
    return Table(cell, path, devices, grid)


def apply(table, point):
    """The table's devices with the sizes of one point, {"M3.w": 0.6, ...}, set.

    A new width of a device with several fingers keeps the table's finger width, so the number of
    fingers follows it; a device of one finger stays one finger."""
    devices = {name: dict(size) for name, size in table.devices.items()}
    for key, value in point.items():
        name, parameter = axis(key, devices, f"{table.cell} point")
        value = microns(value, f"{table.cell} {key}")
        size = devices[name]
        if parameter == "w" and table.devices[name]["nf"] > 1:
            finger = table.devices[name]["w"] / table.devices[name]["nf"]
            count = value / finger
            if abs(count - round(count)) > 1e-6 or round(count) < 1:
                raise SizeError(f"{table.cell} {key} = {value} um is no whole number of "
                                f"{tech.snap(finger)} um fingers")
            size["nf"] = round(count)
        size[parameter] = value
    return devices


def label(point):
    """A folder name for a point: M3.w=0.6 and M4.l=0.45 give M3w0.6_M4l0.45."""
    return "_".join(f"{key.replace('.', '')}{value:g}" for key, value in point.items())
