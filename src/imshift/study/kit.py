"""The kit's cells as the study runs them, and the bare DVF4 core."""
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import build, checks, config, sizes, sizing, tech, template as template_
from .common import CORE, KITREF, StudyError

# the kit's port names and ours
PORT_NAMES = {"vdd": "VDD", "iovdd": "VDDH", "vss": "VSS", "i": "A", "o": "X", "pad": "A", "core": "X"}
# the kit's secondary protection in front of sg13g2_LevelDown
PROTECTION = ("rppd", "dantenna", "dpantenna")


@dataclass(frozen=True)
class KitReference:
    path: Path
    kit: str
    gds: Path
    spice: Path


def expand(text, where):
    if "$PDK_ROOT" in text and not os.environ.get("PDK_ROOT"):
        raise StudyError(f"{where}: PDK_ROOT is not set")
    return Path(os.path.expandvars(text))


def kit_reference(path=KITREF):
    """The kit, GDS and SPICE netlist that signoff/kitref.toml names; the kit must be the one we draw for."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
        kit = data["kit"]
        library = data["library"]
        gds, spice = library["layout"], library["schematic"]
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path} cannot be read: {error}") from None
    except (KeyError, TypeError) as error:
        raise StudyError(f"{path} lacks {error}") from None
    try:
        tech.kit_root(kit)
    except tech.KitError as error:
        raise StudyError(f"{path}: {error}") from None
    found = KitReference(path, kit, expand(gds, path), expand(spice, path))
    for name in (found.gds, found.spice):
        if not name.is_file():
            raise StudyError(f"{path}: {name} does not exist")
    return found


def subckt_ports(text, cell, where):
    """Port names of one .subckt in a SPICE text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise StudyError(f"{where} holds no subcircuit {cell}")
    ports = [token for token in match.group(1).split() if "=" not in token]
    if not ports:
        raise StudyError(f"{where}: subcircuit {cell} has no ports")
    return ports


def port_order(kit_ports, our_ports, cell):
    """Our port names in the kit cell's order, matched by name."""
    order = []
    for port in kit_ports:
        if port.lower() not in PORT_NAMES:
            raise StudyError(f"port {port!r} of {cell} has no counterpart among ours; known kit names are "
                             f"{', '.join(PORT_NAMES)}")
        order.append(PORT_NAMES[port.lower()])
    if sorted(order) != sorted(our_ports):
        raise StudyError(f"ports {' '.join(kit_ports)} of {cell} do not map one to one onto {' '.join(our_ports)}")
    return order


def extract(kitref, cells, folder, config=None):
    """Flat netlists of kit cells by `signoff extract` on signoff/kitref.toml, or on another
    configuration; {cell: text}."""
    if shutil.which("signoff") is None:
        raise StudyError("signoff is not on the PATH")
    to = Path(folder) / "extracted"
    process = subprocess.run(["signoff", "extract", str(config or kitref.path), *cells, "--to", str(to),
                              "--out", str(Path(folder) / "extract")], capture_output=True, text=True)
    if process.returncode != 0:
        raise StudyError(f"signoff extract {' '.join(cells)} failed: {(process.stdout + process.stderr).strip()}")
    found = {}
    for cell in cells:
        path = to / f"{cell}.spice"
        if not path.is_file():
            raise StudyError(f"signoff extract wrote no {path}")
        found[cell] = path.read_text()
    return found


def wrapper(kitref, cell, name, joined, folder):
    """The kit cell placed alone in a cell of the study, with the kit cell's port labels repeated on
    top and each port of `joined` renamed to the port it is tied to, and a schematic and signoff
    configuration beside it; the configuration's path."""
    import klayout.db as db
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.read(str(kitref.gds))
    if not layout.has_cell(cell):
        raise StudyError(f"{kitref.gds} holds no cell {cell}")
    kit = layout.cell(cell)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(kit.cell_index(), db.Trans()))
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in kit.shapes(index).each():
            if shape.is_text():
                text = shape.text
                labels.add(text.string)
                top.shapes(index).insert(db.Text(joined.get(text.string, text.string), text.trans))
    ports = subckt_ports(kitref.spice.read_text(), cell, kitref.spice)
    if set(ports) - labels:
        raise StudyError(f"{cell} in {kitref.gds} labels no {', '.join(sorted(set(ports) - labels))}")
    unknown = [port for port in joined if port not in ports or joined[port] not in ports]
    if unknown:
        raise StudyError(f"{cell} has no ports {', '.join(unknown)} to tie")
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(folder / f"{name}.gds"), options)
    outer = [port for port in ports if port not in joined]
    inner = [joined.get(port, port) for port in ports]
    (folder / f"{name}.spice").write_text(
        f"* Generated by imshift study: {cell} with {', '.join(f'{a} on {b}' for a, b in joined.items())}\n"
        f".include {kitref.spice}\n.subckt {name} {' '.join(outer)}\nX1 {' '.join(inner)} {cell}\n.ends\n")
    config = folder / "config.toml"
    config.write_text(f'# Generated by imshift study for {cell}\nkind = "cells"\nkit = "{kitref.kit}"\n\n'
                      f'[library]\ncells = ["{name}"]\nlayout = "{folder}/{{cell}}.gds"\n'
                      f'schematic = "{folder}/{{cell}}.spice"\n')
    return config


def without_protection(text, port="pad"):
    """A flat netlist with the kit's secondary protection dropped: the devices of PROTECTION go, and
    the net that the rppd joins to `port` (padres) becomes `port`."""
    kept, resistors = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(model in words for model in PROTECTION):
            if "rppd" in words:
                resistors.append(words[1:3])
            continue
        kept.append(line)
    padres = [net for ends in resistors if port in ends for net in ends if net != port]
    if len(padres) != 1:
        raise StudyError(f"the netlist has {len(padres)} rppd from {port}, not one")
    return "\n".join(re.sub(rf"(?<![\w.]){re.escape(padres[0])}(?![\w.])", port, line) for line in kept) + "\n"


def bare_core(folder):
    """The bare DVF4 core at its sizing table's sizes, drawn in its own folder, checked by the kit's DRC
    deck and extracted by `signoff extract`; the extracted netlist's path."""
    core = build.STUDY[CORE]
    template = template_.load()
    entry = dict(sizing.cell_entry(core.TABLE), name=CORE)
    job = sizing.Job(CORE, sizes.load(core.TABLE), {}, Path(folder) / "core")
    try:
        return sizing.prepare(job, sizing.Setting({}, [], entry, [], config.includes()), template,
                              checks.pad_edge_metal(template.pad))
    except (sizing.PointError, sizing.SizingError, config.ConfigError) as error:
        raise StudyError(f"{CORE}: {error}") from None
