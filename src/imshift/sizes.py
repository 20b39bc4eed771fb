"""Sizing tables of the converters: device sizes, the lv input stage and the grids that `imshift size` sweeps."""
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import draw, tech

FOLDER = Path(__file__).parent / "cells"
PARAMETERS = ("w", "l")
# the grid key of the lv input stage, in fingers
STAGE = "stage"
STAGE_KEY = "stage.nf"


class SizeError(ValueError):
    """A sizing table or a sizing value that cannot be read or lies off the grid."""


@dataclass(frozen=True)
class Stage:
    """The lv input stage that a grid sweeps in fingers: `devices` take the count itself, and
    `first` (the inverter before it, if any) takes the count divided by `ratio`."""
    devices: tuple
    first: tuple = ()
    ratio: int = 1


@dataclass(frozen=True)
class Table:
    cell: str
    path: Path
    devices: dict   # name: {"w", "l", "nf"}
    grids: dict     # grid name: {"DEVICE.w", "DEVICE.l" or "stage.nf": tuple of values}
    stage: Stage = None
    fold: dict = None   # device: the widest finger it may have before it folds into more

    @property
    def grid(self):
        """Every value of each axis over all grids, in the order first given."""
        found = {}
        for grid in self.grids.values():
            for key, values in grid.items():
                found[key] = found.get(key, ()) + tuple(value for value in values if value not in found.get(key, ()))
        return found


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


def stage_fingers(text, stage, where):
    """A finger count of the input stage from a table or the command line; it must split by the ratio."""
    if isinstance(text, str) and re.fullmatch(r"\s*\d+\s*", text):
        text = int(text)
    count = fingers(text, where)
    if count % stage.ratio:
        raise SizeError(f"{where}: {count} fingers do not divide by the first inverter's ratio {stage.ratio}")
    return count


def value_of(key, text, table, where):
    """One value of an axis: fingers for the stage, a size in um otherwise."""
    if key == STAGE_KEY:
        return stage_fingers(text, table.stage, where)
    return microns(text, where)


def axis(key, devices, where, stage=None):
    """DEVICE.w or DEVICE.l of a device in the table, or stage.nf where the table has a stage."""
    if key == STAGE_KEY:
        if stage is None:
            raise SizeError(f"{where}: {key!r} needs a [stage] section")
        return STAGE, "nf"
    match = re.fullmatch(r"(\w+)\.(\w+)", key)
    if not match or match.group(2) not in PARAMETERS:
        raise SizeError(f"{where}: {key!r} is not DEVICE.w, DEVICE.l or {STAGE_KEY}")
    if match.group(1) not in devices:
        raise SizeError(f"{where}: {key!r} names no device of the table ({', '.join(devices)})")
    return match.group(1), match.group(2)


def stage_of(data, devices, path):
    if data is None:
        return None
    where = f"{path}: [stage]"
    if not isinstance(data, dict) or not set(data) <= {"devices", "first", "ratio"} or "devices" not in data:
        raise SizeError(f"{where} must give devices, and may give first and ratio")
    names = {}
    for part in ("devices", "first"):
        found = data.get(part, [])
        if not isinstance(found, list) or (part == "devices" and not found):
            raise SizeError(f"{where}: {part} must be a list of devices")
        for name in found:
            if name not in devices:
                raise SizeError(f"{where}: {name!r} names no device of the table ({', '.join(devices)})")
        names[part] = tuple(found)
    if set(names["devices"]) & set(names["first"]):
        raise SizeError(f"{where}: a device is in both devices and first")
    ratio = data.get("ratio", 1)
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise SizeError(f"{where}: ratio = {ratio!r} is not a whole number")
    if names["first"] and "ratio" not in data:
        raise SizeError(f"{where}: first needs a ratio")
    stage = Stage(names["devices"], names["first"], ratio)
    counts = {devices[name]["nf"] for name in stage.devices}
    firsts = {devices[name]["nf"] for name in stage.first}
    if len(counts) != 1 or (stage.first and firsts != {min(counts) // ratio}) or min(counts) % ratio:
        raise SizeError(f"{where}: the table's finger counts do not follow the ratio {ratio}")
    return stage


def folded(width, widest, where):
    """The fewest equal fingers of at most `widest` for a total width; a finger off the grid is refused."""
    count = math.ceil(width / widest - 1e-9)
    if not tech.on_grid(width / count):
        raise SizeError(f"{where}: {width} um in {count} fingers is off the {tech.GRID} um grid a finger")
    return count


def fold_of(data, devices, path):
    if not isinstance(data, dict):
        raise SizeError(f"{path}: [fold] must give each device its widest finger in um")
    found = {}
    for name, widest in data.items():
        where = f"{path}: [fold] {name}"
        if name not in devices:
            raise SizeError(f"{where} names no device of the table ({', '.join(devices)})")
        found[name] = microns(widest, where)
        if devices[name]["nf"] != folded(devices[name]["w"], found[name], where):
            raise SizeError(f"{where}: {devices[name]['w']} um must be the fewest fingers of at most "
                            f"{found[name]} um, not {devices[name]['nf']}")
    return found


def load(cell, path=None):
    """The sizing table of a converter, from src/imshift/cells/SHORT.toml."""
    path = Path(path) if path else FOLDER / f"{cell.removeprefix('imshift_')}.toml"
    if not path.is_file():
        raise SizeError(f"no sizing table {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path} cannot be read: {error}") from None
    unknown = set(data) - {"device", "grid", "stage", "fold", "base"}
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
    if "base" in data:
        return based(cell, path, data, devices)
    stage = stage_of(data.get("stage"), devices, path)
    fold = fold_of(data.get("fold", {}), devices, path)
    table = Table(cell, path, devices, {}, stage, fold)

    keys = None
    for name, grid in data.get("grid", {}).items():
        if not isinstance(grid, dict) or not grid:
            raise SizeError(f"{path}: grid {name} must be a table of axes, [grid.{name}]")
        if keys is not None and set(grid) != keys:
            raise SizeError(f"{path}: grid {name} sweeps {', '.join(grid)}, not the axes of the first grid "
                            f"({', '.join(keys)})")
        keys = set(grid)
        table.grids[name] = {}
        for key, values in grid.items():
            where = f"{path}: grid {name} {key}"
            axis(key, devices, where, stage)
            if not isinstance(values, list) or not values:
                raise SizeError(f"{where} must be a list of sizes")
            table.grids[name][key] = tuple(value_of(key, value, table, where) for value in values)
            if len(set(table.grids[name][key])) != len(values):
                raise SizeError(f"{where} repeats a value")
    return table


def based(cell, path, data, devices):
    """A table that adds devices to another converter's: the base's devices are read from its own table,
    never copied, and the table sweeps nothing of its own."""
    base = data["base"]
    if not isinstance(base, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", base):
        raise SizeError(f"{path}: base = {base!r} is not the short name of another table")
    if set(data) - {"device", "base"}:
        raise SizeError(f"{path}: a table with a base gives only its own [device] entries, not "
                        f"{', '.join(sorted(set(data) - {'device', 'base'}))}")
    base_path = path.with_name(f"{base}.toml")
    if base_path == path:
        raise SizeError(f"{path}: base names the table itself")
    if not base_path.is_file():
        raise SizeError(f"{path}: base {base} has no sizing table {base_path}")
    try:
        if "base" in tomllib.loads(base_path.read_text()):
            raise SizeError(f"{path}: base {base} has a base of its own; one level is read")
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{base_path} cannot be read: {error}") from None
    inherited = load(f"imshift_{base}", base_path)
    repeated = sorted(set(devices) & set(inherited.devices))
    if repeated:
        raise SizeError(f"{path}: {', '.join(repeated)} are {base_path.name}'s devices, read from there")
    return Table(cell, path, {**inherited.devices, **devices}, {}, inherited.stage, inherited.fold)


def apply(table, point):
    """The table's devices with the sizes of one point, {"M3.w": 0.6, "stage.nf": 8, ...}, set.

    A new width of a device with several fingers keeps the table's finger width, so the number of
    fingers follows it; a device of one finger stays one finger. A device in [fold] takes the fewest equal
    fingers no wider than its widest finger. The stage's devices take its finger count at their own
    finger width, and the first inverter's the count over the ratio."""
    devices = {name: dict(size) for name, size in table.devices.items()}
    for key, value in point.items():
        name, parameter = axis(key, devices, f"{table.cell} point", table.stage)
        value = value_of(key, value, table, f"{table.cell} {key}")
        if name == STAGE:
            for names, count in ((table.stage.devices, value), (table.stage.first, value // table.stage.ratio)):
                for device in names:
                    finger = table.devices[device]["w"] / table.devices[device]["nf"]
                    devices[device].update(w=tech.snap(finger * count), nf=count)
            continue
        size = devices[name]
        if parameter == "w" and name in (table.fold or {}):
            size["nf"] = folded(value, table.fold[name], f"{table.cell} {key}")
        elif parameter == "w" and table.devices[name]["nf"] > 1:
            finger = table.devices[name]["w"] / table.devices[name]["nf"]
            count = value / finger
            if abs(count - round(count)) > 1e-6 or round(count) < 1:
                raise SizeError(f"{table.cell} {key} = {value} um is no whole number of "
                                f"{tech.snap(finger)} um fingers")
            size["nf"] = round(count)
        size[parameter] = value
    return devices


def point_of(table, devices):
    """The grid point that a set of device sizes sits on: {key: value} for every axis of the table."""
    point = {}
    for key in table.grid:
        name, parameter = axis(key, devices, f"{table.cell} point", table.stage)
        point[key] = devices[table.stage.devices[0]]["nf"] if name == STAGE else devices[name][parameter]
    return point


def label(point):
    """A folder name for a point: M3.w=0.6, M4.l=0.45 and stage.nf=8 give M3w0.6_M4l0.45_stagenf8."""
    return "_".join(f"{key.replace('.', '')}{value:g}" for key, value in point.items())


def number(value):
    """A size as the table writes it: 2.0, 0.45, 0.745."""
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


DEVICE_LINE = re.compile(r"^(\w+)\s*=\s*\{[^}]*\}\s*$")


def write(table, devices):
    """Rewrites the [device] lines of the table's file with new sizes; comments and grids stay as they are."""
    lines = table.path.read_text().splitlines()
    section = None
    done = set()
    for index, line in enumerate(lines):
        header = re.match(r"^\s*\[([^\]]+)\]\s*$", line)
        if header:
            section = header.group(1).strip()
            continue
        match = DEVICE_LINE.match(line)
        if section == "device" and match and match.group(1) in devices:
            name = match.group(1)
            size = devices[name]
            lines[index] = f"{name} = {{w = {number(size['w'])}, l = {number(size['l'])}, nf = {size['nf']}}}"
            done.add(name)
    if done != set(table.devices) or set(devices) != set(table.devices):
        raise SizeError(f"{table.path}: the [device] lines ({', '.join(sorted(done))}) are not the table's "
                        f"devices ({', '.join(sorted(table.devices))})")
    trial = table.path.with_name(table.path.name + ".new")
    trial.write_text("\n".join(lines) + "\n")
    try:
        written = load(table.cell, trial)
        expected = {name: {"w": tech.snap(size["w"]), "l": tech.snap(size["l"]), "nf": size["nf"]}
                    for name, size in devices.items()}
        if (written.devices != expected or written.grids != table.grids or written.stage != table.stage
                or written.fold != table.fold):
            raise SizeError(f"{table.path} would not read back as the sizes written")
    except SizeError:
        trial.unlink()
        raise
    trial.replace(table.path)
    return load(table.cell, table.path)
