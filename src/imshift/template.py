"""Slice template: the numbers every imshift slice is drawn on."""
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import tech
from .draw import RuleError

SOURCE = Path(__file__).with_name("template.toml")
PAD_LEF = Path("libs.ref/sg13g2_io/lef/sg13g2_io.lef")

SPANS = {
    "rails": ("VDDH", "VDD", "VSS"),
    "ties": ("ntap", "ptap", "vdd"),
    "wells": ("vddh_nwell", "thick_oxide", "vdd_nwell"),
    "rows": ("track", "lv_strap"),
    "pins": ("X",),
}
VALUES = {
    "slice": ("width", "height"),
    "ties": ("edge",),
    "rows": ("hv_pmos_bottom", "hv_pmos_width", "hv_nmos_top", "hv_nmos_width",
             "lv_pmos_bottom", "lv_pmos_width", "lv_nmos_bottom", "lv_nmos_width"),
    "pins": ("X_height", "A_width", "A_height"),
}


@dataclass(frozen=True)
class Template:
    values: dict
    pad: str
    pad_pin: str

    def __getitem__(self, key):
        return self.values[key]

    @property
    def width(self):
        return self.values["slice.width"]

    @property
    def height(self):
        return self.values["slice.height"]


def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"template {key} = {value!r} is not a number")
    if not tech.on_grid(value):
        raise RuleError(f"template {key} = {value} um is off the {tech.GRID} um grid")
    return float(value)


def _section(data, name):
    section = data.get(name)
    if not isinstance(section, dict):
        raise RuleError(f"template has no [{name}] table")
    return section


def parse(text):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"template cannot be read: {error}") from None
    values = {}
    for name, keys in VALUES.items():
        section = _section(data, name)
        for key in keys:
            if key not in section:
                raise RuleError(f"template has no {name}.{key}")
            values[f"{name}.{key}"] = _number(f"{name}.{key}", section[key])
    for name, keys in SPANS.items():
        section = _section(data, name)
        for key in keys:
            if key not in section:
                raise RuleError(f"template has no {name}.{key}")
            span = section[key]
            if not isinstance(span, list) or len(span) != 2:
                raise RuleError(f"template {name}.{key} = {span!r} is not a pair [low, high]")
            low, high = (_number(f"{name}.{key}", value) for value in span)
            if not low < high:
                raise RuleError(f"template {name}.{key} = {span!r} does not rise")
            values[f"{name}.{key}"] = (low, high)
    slice_ = _section(data, "slice")
    for key in ("pad", "pad_pin"):
        if not isinstance(slice_.get(key), str):
            raise RuleError(f"template has no slice.{key}")

    height = values["slice.height"]
    for key, value in values.items():
        if isinstance(value, tuple) and not key.startswith("pins.") and not 0 <= value[0] < value[1] <= height:
            raise RuleError(f"template {key} = {list(value)} lies outside the slice height {height}")
    return Template(values, slice_["pad"], slice_["pad_pin"])


def pad_geometry(lef_text, pad, pin):
    """SIZE of the pad macro and the x span of its pin at the core edge.

    The span is the widest of the pin's rectangles, on any layer, whose top lies
    on the core edge (y = the SIZE height). For padres of sg13g2_IOPadAnalog the
    Metal2 rectangle is 57.460 to 57.750 and the Metal3 one 57.355 to 57.855;
    sg13g2_io.gds draws Metal2 over 57.355 to 57.855 at that edge."""
    macro = re.search(rf"^MACRO {re.escape(pad)}\s*$(.*?)^END {re.escape(pad)}\s*$",
                      lef_text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise RuleError(f"pad LEF has no macro {pad}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise RuleError(f"pad LEF macro {pad} has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    body = re.search(rf"^\s*PIN {re.escape(pin)}\s*$(.*?)^\s*END {re.escape(pin)}\s*$",
                     macro.group(1), re.MULTILINE | re.DOTALL)
    if not body:
        raise RuleError(f"pad LEF macro {pad} has no pin {pin}")
    lines = [line.strip() for line in body.group(1).splitlines() if line.strip().startswith("RECT")]
    rects = []
    for line in lines:
        numbers = re.fullmatch(r"RECT\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s*;", line)
        if not numbers:
            raise RuleError(f"pad LEF pin {pad}/{pin} has a line that cannot be read: {line!r}")
        rects.append(tuple(float(value) for value in numbers.groups()))
    edge = [rect for rect in rects if abs(rect[3] - height) < 1e-6]
    if not edge:
        raise RuleError(f"pad LEF pin {pad}/{pin} has no rectangle on the core edge y = {height}")
    return width, height, (min(rect[0] for rect in edge), max(rect[2] for rect in edge))


def check_pad(template, lef_text):
    """The slice is as wide as the pad, and X covers exactly the pad pin's span at the core edge."""
    width, _, span = pad_geometry(lef_text, template.pad, template.pad_pin)
    if abs(width - template.width) > 1e-6:
        raise RuleError(f"slice width {template.width} differs from {template.pad} width {width}")
    if any(abs(a - b) > 1e-6 for a, b in zip(span, template["pins.X"])):
        raise RuleError(f"pin X {list(template['pins.X'])} differs from the span {list(span)} "
                        f"of {template.pad}/{template.pad_pin} at the core edge")


def load(path=SOURCE, kit=tech.KIT):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"template {path} does not exist")
    template = parse(path.read_text())
    check_pad(template, (tech.kit_root(kit) / PAD_LEF).read_text())
    return template
