"""The study page: our converters beside the kit's sg13g2_LevelUp, from signoff's figures and
our own deck run on the kit cell as `signoff extract` gives it."""
import json
import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import build, characterise, checks, decks, sizes, sizing, tech, template as template_, values as values_

KITREF = Path("signoff/kitref.toml")
CONFIG = Path("signoff/imshift.toml")
SIGNOFF = Path("build/signoff/imshift")
GDS = Path("build/gds")
OUT = Path("build/study")
PAGE = Path("doc/study.rst")
PLOT = Path("doc/study/delay_energy.png")
KIT_CELL = "sg13g2_LevelUp"

# our converters, each with its two decks from benches/converters.toml; the kit cell runs on the
# standard converter's decks
TOPOLOGIES = ("imshift_std", "imshift_dvf4", "imshift_pass", "imshift_halflatch")
KIT_DECKS = "imshift_std"
# the paper's bare DVF4 core, a study circuit (finding R6): the DVF4 decks, with the driver on A
CORE = build.dvf4.CORE.NAME
CORE_DECKS = "imshift_dvf4"
# imshift_dvf4en, the enable cell beside the converter it is built on, from signoff's figures
ENABLE = "imshift_dvf4en"
ENABLE_BASE = "imshift_dvf4"
ENABLE_FIGURES = ("rise_ps", "fall_ps", "pdp_aj", "static_max_na", "static_a0_na", "static_a1_na",
                  "static_off_na", "x_off_mv", "vddl_min_mv")
# the supply sweep needs only delay and energy, so it runs the paper's bench alone
PLOT_VDD = (0.9, 1.0, 1.1, 1.2, 1.3)
PLOT_KIND = "pdp"

# the level-down shifter beside the kit's sg13g2_LevelDown, on the down decks
DOWN = "imshift_down"
DOWN_KIT = "sg13g2_LevelDown"
# The kit cell's vss and iovss both tap the substrate, which signoff's match refuses as two ports on
# one net, so the study extracts it inside a wrapper of its own that ties them.
DOWN_WRAPPER = "study_LevelDown"
DOWN_JOINED = {"iovss": "vss"}
# The kit cell holds its own secondary protection (an rppd and two diodes) before padres. The second
# kit row drops them and drives padres, where our slice sits behind the pad's protection.
DOWN_PADRES = "sg13g2_LevelDown_padres"
PROTECTION = ("rppd", "dantenna", "dpantenna")
# Every transient of the kit cell with its protection stops in a diode (doc/down.rst), so that row
# runs the supply deck's operating points alone.
SEARCH_START = "* lowest core supply"
DOWN_FIGURES = ("rise_ps", "fall_ps", "delay_ps", "energy_fj", "static_a0_na", "static_a1_na", "reverse_na",
                "vdd_min_mv", "pdp_aj")

# the kit's port names and ours
PORT_NAMES = {"vdd": "VDD", "iovdd": "VDDH", "vss": "VSS", "i": "A", "o": "X", "pad": "A", "core": "X"}

FIGURES = ("rise_ps", "fall_ps", "delay_ps", "energy_fj", "static_a0_na", "static_a1_na", "reverse_na",
           "vddl_min_mv", "pdp_aj")

# our run of a deck must give signoff's figure within this share
AGREEMENT = 0.01


class StudyError(RuntimeError):
    """An input of the study is missing or unreadable, or a run failed."""


# the kit's cell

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


# the deck

def adapt(deck, ours, our_ports, cell=None, order=None):
    """The deck's body for another cell: its title dropped, its own model and cell files dropped (the
    run supplies them, as signoff does), and every instance of `ours` rewired to `cell` by port name."""
    lines = deck.splitlines()[1:]
    body = []
    placed = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() in (".include", ".lib", ".inc"):
            continue
        if words and words[0][0] in "xX" and ours in words[1:]:
            at = words.index(ours)
            nets = words[1:at]
            if len(nets) != len(our_ports):
                raise StudyError(f"instance {words[0]} of {ours} has {len(nets)} nets for {len(our_ports)} ports")
            if cell is not None:
                by_port = dict(zip(our_ports, nets))
                words = [words[0], *(by_port[port] for port in order), cell, *words[at + 1:]]
            line = " ".join(words)
            placed += 1
        body.append(line)
    if placed == 0:
        raise StudyError(f"the deck has no instance of {ours}")
    return "\n".join(body) + "\n"


def converters():
    """The decks of each of our converters: {cell: decks.Converter}."""
    try:
        table = decks.load()
    except decks.DeckError as error:
        raise StudyError(str(error)) from None
    found = {converter.cell: converter for converter in table.values()}
    missing = [cell for cell in TOPOLOGIES if cell not in found]
    if missing:
        raise StudyError(f"{decks.TABLE} names no decks for {', '.join(missing)}")
    return found


def read_deck(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    return path.read_text()


def kind_of(figure, converter=None):
    """The kind of deck that prints a figure; None where no deck of the converter prints it."""
    return next((kind for kind in decks.KINDS
                 if figure in (converter.figures(kind) if converter else decks.FIGURES[kind])), None)


def kit_cells_in(body):
    """Kit standard cells that a deck body instantiates (its driver)."""
    return sorted({words[-1] for words in (line.split() for line in body.splitlines())
                   if words and words[0][0] in "xX" and re.fullmatch(r"sg13g2_\w+", words[-1])})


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


def dc_only(body):
    """A supply deck's body without its lowest-supply search, which starts at SEARCH_START and ends
    before .endc."""
    start = body.find(SEARCH_START)
    end = body.find(".endc", start)
    if start < 0 or end < 0:
        raise StudyError(f"the deck has no search that starts with {SEARCH_START!r} before its .endc")
    return body[:start] + body[end:]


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
        return sizing.prepare(job, sizing.Setting({}, [], entry, []), template, checks.pad_edge_metal(template.pad))
    except (sizing.PointError, sizing.SizingError) as error:
        raise StudyError(f"{CORE}: {error}") from None


# runs

@dataclass(frozen=True)
class Job:
    topology: str
    corner: characterise.Corner
    vdd: float
    kind: str

    @property
    def name(self):
        return f"{self.corner.name}_{self.vdd:.2f}V_{self.kind}".replace(".", "p")


def deck_of(job, body, by="imshift study"):
    """A deck body under its title, the corner's models, seed 1, the supplies and cells.spice."""
    lines = [f"* {by}: {job.topology} at {job.corner.name}, {job.kind} deck, VDD {job.vdd:.2f} V, "
             f"VDDH {job.corner.vddh:.2f} V, {job.corner.temp:g} C",
             characterise.header(job.corner), ".option seed=1", f".param vdd={job.vdd:g}",
             f".param vddh={job.corner.vddh:g}", ".include cells.spice"]
    return "\n".join(lines) + "\n" + body


def figures_of(text, where, kind, names=None):
    """The figures of the study that a deck of this kind printed as "name = value"; one that is not
    printed, or printed with no value after a failed measure, is None, never zero."""
    found = {}
    names = names or [name for name in FIGURES if kind_of(name) == kind]
    for name in names:
        values = re.findall(rf"^{name}[ \t]*=[ \t]*(.*?)[ \t]*$", text, re.MULTILINE)
        if len(values) > 1:
            raise StudyError(f"{where}: {name} printed {len(values)} times")
        # a measure that failed leaves "name = " with no value
        if not values or values[0] == "":
            found[name] = None
            continue
        try:
            number = float(values[0])
        except ValueError:
            raise StudyError(f"{where}: {name} = {values[0]!r} is not a number") from None
        if not math.isfinite(number):
            raise StudyError(f"{where}: {name} = {values[0]!r} is not a finite number")
        found[name] = number
    return found


def execute(job, body, cells, folder, kit):
    text, where = characterise.simulate(deck_of(job, body), folder, kit, {"cells.spice": cells})
    if job.topology in (DOWN, DOWN_KIT, DOWN_PADRES):
        return figures_of(text, where, job.kind, decks.DOWN_FIGURES[job.kind])
    return figures_of(text, where, job.kind)


def runs(jobs, bodies, netlists, folder, kit, workers=None, log=print):
    """Every job in its own folder under folder/runs, spread over the cores; {job: figures}."""
    workers = workers or len(os.sched_getaffinity(0)) or 1
    started = time.monotonic()
    done = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(execute, job, bodies[(job.topology, job.kind)], netlists[job.topology],
                                    Path(folder) / "runs" / job.topology / job.name, kit) for job in jobs}
        try:
            for job, future in futures.items():
                done[job] = future.result()
                log(f"imshift: study run {job.topology} {job.name} done, {time.monotonic() - started:.0f} s so far",
                    flush=True)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    return done


# signoff's figures

def spec_rows(paths):
    """[[spec]] rows of the configuration and its included limits: {name: row}."""
    try:
        return values_.spec_rows(paths)
    except values_.ValuesError as error:
        raise StudyError(str(error)) from None


def signoff_values(path):
    """spec/values.csv of a signoff run: {(row, corner): value}."""
    try:
        return values_.signoff_values(path)
    except values_.ValuesError as error:
        raise StudyError(str(error)) from None


def signoff_areas(path):
    """Slice areas that signoff's lvs reported, from report.json: {cell: um2}."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist: run make signoff first")
    try:
        figures = json.loads(path.read_text())["figures"]
        return {name[:-len(".area_um2")]: float(value) for name, value in figures.items()
                if name.endswith(".area_um2")}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise StudyError(f"{path} cannot be read: {error!r}") from None


def bench_figures(converter, corner, rows, values, names=FIGURES):
    """A converter's figures at one corner from signoff's values, each from the deck that prints it; None
    where signoff left none or no deck of the converter prints it."""
    found = {}
    for name in names:
        kind = kind_of(name, converter)
        if kind is None:
            found[name] = None
            continue
        try:
            found[name] = values_.lookup(f"{converter.bench(kind)}.{name}", corner, rows, values)
        except values_.ValuesError as error:
            raise StudyError(str(error)) from None
    return found


def limits_of(converter, rows):
    """The specification's binding bounds on a converter's figures: {figure: (least, greatest)}."""
    found = {}
    for entry in rows.values():
        bench_name, _, figure = entry["figure"].partition(".")
        kind = converter.kind_of(bench_name)
        if kind is None or entry.get("stretch") or figure not in FIGURES or kind_of(figure) != kind:
            continue
        least, greatest = found.get(figure, (-math.inf, math.inf))
        found[figure] = (max(least, entry.get("min", -math.inf)), min(greatest, entry.get("max", math.inf)))
    return found


# layout areas

def _layout(path, cell):
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell):
        raise StudyError(f"{path} holds no cell {cell}")
    return db, layout, layout.cell(cell)


def cell_area(path, cell):
    """Area of a cell's bounding box in um2."""
    _, _, top = _layout(path, cell)
    return top.dbbox().area()


def device_area(path, cell):
    """Area in um2 of the bounding box of every transistor's diffusion and gate poly: each Activ shape
    that GatPoly crosses, and each GatPoly shape that crosses Activ. Tie rows, rails and pins fall
    outside it unless a device reaches past them."""
    db, layout, top = _layout(path, cell)

    def region(name):
        index = layout.find_layer(*tech.LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    active, poly = region("Activ"), region("GatPoly")
    gates = active & poly
    if gates.is_empty():
        raise StudyError(f"{cell} in {path} has no transistor")
    box = (active.interacting(gates) + poly.interacting(gates)).bbox()
    return box.to_dtype(layout.dbu).area()


# the page

@dataclass
class Row:
    topology: str
    figures: dict
    runs: tuple


WORDS = {"static_a0_na": "static current with A low", "static_a1_na": "static current with A high",
         "reverse_na": "reverse current", "vddl_min_mv": "lowest input supply"}
UNITS = {"na": "nA", "mv": "mV", "ps": "ps", "fj": "fJ", "aj": "aJ"}


def amount(figure, value):
    return f"{number(figure, value)} {UNITS[figure.rsplit('_', 1)[1]]}"


def verdict(topology, bench_limits, tables):
    """Every figure of a topology that misses or lacks a bound of the specification, with the corners."""
    problems = []
    for figure, (least, greatest) in sorted(bench_limits.items()):
        words = WORDS.get(figure, figure)
        values = [(corner, table[topology].figures.get(figure)) for corner, table in tables.items()]
        missing = [corner for corner, value in values if value is None]
        over = [f"{amount(figure, value)} at {corner}" for corner, value in values
                if value is not None and value > greatest]
        under = [f"{amount(figure, value)} at {corner}" for corner, value in values
                 if value is not None and value < least]
        if missing:
            problems.append(f"its {words} is missing at {' and '.join(missing)}")
        if over:
            problems.append(f"its {words} is {' and '.join(over)}, over the specification's "
                            f"{amount(figure, greatest)}")
        if under:
            problems.append(f"its {words} is {' and '.join(under)}, under the specification's "
                            f"{amount(figure, least)}")
    return problems


def worse_corner(topology, tables):
    """The corner with the larger PDP and that PDP; None where a corner lacks it."""
    found = [(table[topology].figures.get("pdp_aj"), corner) for corner, table in tables.items()]
    if any(value is None for value, _ in found):
        return None
    value, corner = max(found, key=lambda pair: pair[0])
    return corner, value


def worse_static(figures):
    """The larger static current of the two input states, None if either is missing."""
    both = (figures.get("static_a0_na"), figures.get("static_a1_na"))
    return None if None in both else max(both)


def best(topologies, limits, tables):
    """The topology that meets every bound at every corner with the least PDP at its worse corner,
    with the reasons the others were passed over."""
    passed_over = {}
    ranked = []
    for topology in topologies:
        problems = verdict(topology, limits[topology], tables)
        worse = worse_corner(topology, tables)
        if worse is None:
            problems.append("its PDP is missing at a corner")
        if problems:
            passed_over[topology] = problems
        else:
            ranked.append((worse[1], topology))
    chosen = min(ranked)[1] if ranked else None
    return chosen, passed_over


COLUMNS = (
    ("rise_ps", "Rise (ps)"),
    ("fall_ps", "Fall (ps)"),
    ("energy_fj", "Energy per transition (fJ)"),
    ("static_a0_na", "Static, A low (nA)"),
    ("static_a1_na", "Static, A high (nA)"),
    ("reverse_na", "Reverse (nA)"),
    ("vddl_min_mv", "Lowest VDD (mV)"),
    ("pdp_aj", "PDP (aJ)"),
    ("area_um2", "Slice area (um2)"),
    ("device_area_um2", "Device area (um2)"),
)


# the down shifter's lowest supply is the core's, at its output
DOWN_COLUMNS = tuple(("vdd_min_mv", title) if figure == "vddl_min_mv" else (figure, title)
                     for figure, title in COLUMNS)


def number(figure, value):
    if value is None:
        return "missing"
    if figure.endswith("_na"):
        return "0" if value == 0 else f"{value:.3g}"
    if figure.endswith("_um2"):
        return f"{value:.1f}"
    return f"{value:.0f}"


def table(rows, columns=COLUMNS):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Topology"]
    lines += [f"     - {title}" for _, title in columns] + ["     - Runs"]
    for row in rows:
        lines.append(f"   * - {row.topology}")
        lines += [f"     - {number(figure, row.figures.get(figure))}" for figure, _ in columns]
        lines.append(f"     - {', '.join(row.runs)}")
    return "\n".join(lines)


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def recommendation(chosen, passed_over, tables, corners):
    names = " and ".join(corner.name for corner in corners)
    if chosen is None:
        text = ("No topology meets every bound of the specification at " + names + ", so none is offered "
                "for tape-out yet.")
    else:
        corner, pdp = worse_corner(chosen, tables)
        worst_static = max(worse_static(table[chosen].figures) for table in tables.values())
        others = []
        for topology in tables[corners[0].name]:
            if topology in (chosen, CORE):
                continue
            worse = worse_corner(topology, tables)
            if worse is not None:
                others.append(f"{number('pdp_aj', worse[1])} aJ for {topology} at {worse[0]}")
        text = (f"We would tape out {chosen}. It meets the specification's static, reverse and lowest input "
                f"supply rows at {names}, and it has the least power-delay product at its worse corner of "
                f"the topologies that do: {number('pdp_aj', pdp)} aJ at {corner}")
        text += (", against " + " and ".join(others) + "." if others else ".")
        text += (f" Its static current is at most {number('static_na', worst_static)} nA in the worse input "
                 "state at either corner.")
    for topology, problems in passed_over.items():
        text += f" {topology} is passed over because " + " and ".join(problems) + "."
    return text


def page(corners, tables, runs, plot_points, chosen, passed_over, plot_name, enable=None, down=None):
    """doc/study.rst from the tables {corner: {topology: Row}}, the runs {label: text} and the plot's
    points {topology: {vdd: figures}}."""
    lines = [
        ".. Generated by `imshift study` (src/imshift/study.py) from the last signoff run and the kit runs; "
        "do not edit.",
        "",
        heading("Converter study", "="),
        "",
        "This page sets our level-up converters beside the kit's own sg13g2_LevelUp, the converter inside "
        "every digital pad of sg13g2_io: the standard converter and DVF4, and two rivals held to the same rows, "
        "the pass-transistor converter of the paper's Figure 2 and the pass-transistor half-latch converter of "
        "Low Power High Speed Voltage Level Shifter for Sub-Threshold Operations (section 2, Figure 3). All "
        "are measured on the paper's bench (A Four-Transistor Level "
        "Converter for Dual-Voltage Low-Power Design, section 3, Figure 4): an sg13g2_inv_4 driver on VDD, "
        "four unit hv inverters as the load on VDDH, and the same bench with an ideal translator in place of "
        "the converter, which is subtracted. Static and reverse current and the lowest input supply come "
        "from a second deck of each converter, one copy of the cell with the same load. Our rows are the "
        f"figures that signoff left from its runs of {deck_names(TOPOLOGIES)} on our extracted slices. The "
        f"kit's row comes from {deck_names([KIT_DECKS])} run unchanged on sg13g2_LevelUp as `signoff extract` "
        "gives it from sg13g2_io.gds, with the kit's ports matched to ours by name. The row of "
        f"{CORE}, the bare DVF4 core without its input stage, is a study circuit that is never offered for "
        f"tape-out; {deck_names([CORE_DECKS])} run on it as `signoff extract` gives it. Delays are taken at "
        "the load's output, and rise and fall name the edge at X.",
        "",
        "Slice area is the whole 80 um slice for our cells and the cell's bounding box for the kit's. Device "
        "area is the bounding box of the transistors' diffusion and gate poly, because every slice has the "
        "same size. A figure that a run did not print is shown as missing.",
        "",
    ]
    for corner in corners:
        title = f"Corner {corner.name} (VDD {corner.vdd:.2f} V, VDDH {corner.vddh:.2f} V, {corner.temp:g} C)"
        lines += [heading(title, "-"), "", table(tables[corner.name].values()), ""]
        kit = tables[corner.name].get(KIT_CELL)
        ratios = []
        for topology, row in tables[corner.name].items():
            ours, theirs = row.figures.get("pdp_aj"), kit.figures.get("pdp_aj") if kit else None
            if topology != KIT_CELL and ours is not None and theirs:
                ratios.append(f"{topology} {ours / theirs:.2f}")
        if ratios:
            lines += [f"PDP over the kit's sg13g2_LevelUp at {corner.name}: " + ", ".join(ratios) + ".", ""]
        lines += over_standard(tables[corner.name], corner.name)
    if any(CORE in table for table in tables.values()):
        lines += [heading("The bare DVF4 core", "-"), "", core_text(tables, corners), ""]
    if enable:
        lines += [heading("The enable cell", "-"), "", *enable_text(enable, corners), ""]
    if down:
        lines += [heading("Level-down shifters", "-"), "", *down_text(down, corners), ""]
    lines += [heading("Runs", "-"), ""]
    lines += [f"{label}\n   {text}" for label, text in runs.items()]
    lines += ["", heading("Recommendation", "-"), "", recommendation(chosen, passed_over, tables, corners), "",
              "The kit's output pads take c2p in the core domain, where it drives thin-oxide gates, so our "
              "slices never drive c2p. They serve 3.3 V loads and the analog pad through padres, and the "
              "kit's row shows the up-conversion that the output pads already hold.", ""]
    lines += [heading("Delay and energy against input supply", "-"), "",
              f".. image:: {plot_name}", "",
              "Points from run P. The delay is the mean of the rise and fall delays. It is missing where the "
              "converter did not follow the vector before its next change, and the energy beside it is still "
              "the charge that the supplies delivered.", "", plot_table(plot_points), ""]
    return "\n".join(lines)


def deck_names(cells):
    """The decks of some of our converters, as the page names them."""
    table = converters()
    names = [str(table[cell].path(kind)) for cell in cells for kind in decks.KINDS]
    return ", ".join(names[:-1]) + " and " + names[-1]


def over_standard(table, corner):
    """The PDP of DVF4 and of its bare core over the standard converter's, where all three are in the table."""
    standard = table.get("imshift_std")
    pdp = standard.figures.get("pdp_aj") if standard else None
    ratios = [f"{name} {table[name].figures['pdp_aj'] / pdp:.2f}" for name in ("imshift_dvf4", CORE)
              if pdp and name in table and table[name].figures.get("pdp_aj") is not None]
    if len(ratios) < 2:
        return []
    return [f"PDP over imshift_std at {corner}: " + ", ".join(ratios) + ".", ""]


def enable_text(enable, corners):
    """imshift_dvf4en beside imshift_dvf4 at each corner, {corner: {cell: figures}}, from signoff's run."""
    text = (f"{ENABLE} is {ENABLE_BASE} with an enable on VDDH, X = A & EN: a switch in series with M1, "
            "M2's gate switched between VDD and VSS, and a pull-down on X from the EN inverter. EN low holds X "
            "low, also with VDD at 0 V. It is not a rival converter, so it is not in the tables above; its "
            "figures come from signoff's run of its decks (runs S-tt and S-ss), with EN high on the paper's bench. "
            "Its static current is the worst of the four (A, EN) states, and the powered-down figures have "
            "VDD at 0 V and A and EN low; imshift_dvf4 has no such state.")
    header = ["Corner", "Cell", "Rise (ps)", "Fall (ps)", "PDP (aJ)", "Static, worst state (nA)",
              "VDDH current, VDD off (nA)", "X, VDD off (mV)", "Lowest VDD (mV)"]
    lines = [text, "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(header))
    for corner in corners:
        for cell in (ENABLE_BASE, ENABLE):
            figures = enable.get(corner.name, {}).get(cell, {})
            static = figures.get("static_max_na")
            if static is None and None not in (figures.get("static_a0_na"), figures.get("static_a1_na")):
                static = max(figures["static_a0_na"], figures["static_a1_na"])
            cells = [corner.name, cell, number("rise_ps", figures.get("rise_ps")),
                     number("fall_ps", figures.get("fall_ps")), number("pdp_aj", figures.get("pdp_aj")),
                     number("static_na", static)]
            if cell == ENABLE_BASE:
                cells += ["no EN", "no EN"]
            else:
                cells += [number("static_na", figures.get("static_off_na")),
                          number("static_na", figures.get("x_off_mv"))]
            cells += [number("vddl_min_mv", figures.get("vddl_min_mv"))]
            lines.append("   * - " + "\n     - ".join(cells))
    lines.append("")
    notes = []
    for corner in corners:
        base, cell = (enable.get(corner.name, {}).get(name, {}) for name in (ENABLE_BASE, ENABLE))
        if None in (base.get("fall_ps"), cell.get("fall_ps"), base.get("vddl_min_mv"), cell.get("vddl_min_mv")):
            continue
        notes.append(f"at {corner.name} its fall is {100 * (cell['fall_ps'] / base['fall_ps'] - 1):.1f} % slower "
                     f"and its lowest input supply {cell['vddl_min_mv'] - base['vddl_min_mv']:.0f} mV higher")
    if notes:
        lines.append(f"Beside {ENABLE_BASE}, " + "; ".join(notes) + ".")
    return lines


def down_text(tables, corners):
    """imshift_down beside the kit's sg13g2_LevelDown, as extracted and at padres, at each corner."""
    lines = [
        f"{DOWN} takes A from the pad over padres and gives X in the core domain: an hv inverter on VDD, "
        "whose thick-oxide gates take A, then an lv inverter. It is set beside the kit's "
        f"{DOWN_KIT}, the converter behind every digital input pad of sg13g2_io, on its own decks "
        f"({deck_names([DOWN])}): four unit hv inverters on VDDH drive A, X drives four sg13g2_inv_1 on "
        "VDD, and the same bench with an ideal translator (gain vdd/vddh) is subtracted. The lowest "
        "VDD is the lowest core supply at which X still swings. Our row is signoff's, and the kit's rows "
        "come from the same decks run by the study.",
        "",
        f"`signoff extract` refuses {DOWN_KIT} as drawn, because its vss and iovss both tap the substrate "
        f"and so form one net, so the study places the kit cell alone in a wrapper, {DOWN_WRAPPER}, whose "
        "schematic ties iovss to vss. The kit cell carries its own secondary protection (an rppd and two "
        f"diodes) in front of its hv inverter, while our slice sits behind the analog pad's. The row "
        f"{DOWN_PADRES} drops those three devices from the extracted netlist and drives padres, which is "
        "where our slice meets the pad.",
        "",
    ]
    for corner in corners:
        title = f"Corner {corner.name} (VDD {corner.vdd:.2f} V, VDDH {corner.vddh:.2f} V, {corner.temp:g} C)"
        lines += [f"**{title}**", "", table(tables[corner.name].values(), DOWN_COLUMNS), ""]
        ours, theirs = (tables[corner.name][name].figures.get("pdp_aj") for name in (DOWN, DOWN_PADRES))
        if ours is not None and theirs:
            lines += [f"PDP of {DOWN} over {DOWN_PADRES} at {corner.name}: {ours / theirs:.2f}.", ""]
    lines += [f"The delays, energy and lowest VDD of {DOWN_KIT} as extracted are not run: every transient of "
              "that netlist stops with 'timestep too small' in the kit's dantenna diode of its secondary "
              "protection (doc/down.rst), so its row has the supply deck's operating points alone.", ""]
    return lines


def core_text(tables, corners):
    text = (f"{CORE} is the paper's own four-device circuit (section 3, Figure 4): the DVF4 generator draws it "
            "from imshift_dvf4's sizing table without the lv input stage, and the deck's sg13g2_inv_4 drives M1's "
            "gate and M2's source directly. It is a study circuit and not a library cell, because its fall is "
            "set by whatever gate drives it (finding R6), so it has no Liberty, LEF or datasheet. Beside "
            "imshift_dvf4 it shows what the lv input stage costs DVF4, and beside imshift_std what is left of "
            "DVF4's loss without the stage.")
    for corner in corners:
        table = tables[corner.name]
        core, dvf4 = table.get(CORE), table.get("imshift_dvf4")
        if core is None or dvf4 is None:
            continue
        values = [(row.figures.get("pdp_aj"), row.figures.get("energy_fj")) for row in (core, dvf4)]
        if None in values[0] + values[1]:
            continue
        text += (f" At {corner.name} the core's PDP is {number('pdp_aj', values[0][0])} aJ against "
                 f"{number('pdp_aj', values[1][0])} aJ with the stage, and its energy per transition "
                 f"{number('energy_fj', values[0][1])} fJ against {number('energy_fj', values[1][1])} fJ.")
    return text


def plot_table(points):
    supplies = sorted({vdd for by_vdd in points.values() for vdd in by_vdd})
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Topology"]
    lines += [f"     - {vdd:.1f} V: delay (ps), energy (fJ)" for vdd in supplies]
    for topology, by_vdd in points.items():
        lines.append(f"   * - {topology}")
        for vdd in supplies:
            figures = by_vdd.get(vdd, {})
            lines.append(f"     - {number('delay_ps', figures.get('delay_ps'))}, "
                         f"{number('energy_fj', figures.get('energy_fj'))}")
    return "\n".join(lines)


def plot(points, path):
    """Delay and energy against input supply, one line a topology; a missing point leaves a gap."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (delay_axis, energy_axis) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    for topology, by_vdd in points.items():
        supplies = sorted(by_vdd)
        for axis, name in ((delay_axis, "delay_ps"), (energy_axis, "energy_fj")):
            values = [by_vdd[vdd].get(name) for vdd in supplies]
            axis.plot(supplies, [math.nan if value is None else value for value in values], marker="o",
                      label=topology)
    delay_axis.set_ylabel("delay, mean of rise and fall (ps)")
    energy_axis.set_ylabel("energy per transition (fJ)")
    for axis in (delay_axis, energy_axis):
        axis.set_xlabel("input supply VDD (V)")
        axis.grid(True, linewidth=0.3)
    delay_axis.legend(fontsize=7)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


# the whole study

def agree(ours, signoffs, where):
    """Our run of a deck against signoff's run of the same deck: every figure within AGREEMENT."""
    problems = []
    for name, value in signoffs.items():
        mine = ours.get(name)
        if value is None:
            continue
        if mine is None or abs(mine - value) > AGREEMENT * max(abs(mine), abs(value)):
            problems.append(f"{name} {mine} against signoff's {value}")
    if problems:
        raise StudyError(f"{where}: our run of the deck does not give signoff's figures: " + "; ".join(problems))


def study(corners, our_ports, workers=None, kitref_path=KITREF, kit_cell=KIT_CELL, folder=OUT, log=print):
    """Runs the kit cell and the plot points; returns (tables, runs, plot points, choice, passed over)."""
    kitref = kit_reference(kitref_path)
    kit_ports = subckt_ports(kitref.spice.read_text(), kit_cell, kitref.spice)
    order = port_order(kit_ports, our_ports, kit_cell)
    table = converters()
    core = build.STUDY[CORE]
    bodies = {}
    for kind in decks.KINDS:
        bodies[(kit_cell, kind)] = adapt(read_deck(table[KIT_DECKS].path(kind)), KIT_DECKS, our_ports, kit_cell,
                                         order)
        for topology in TOPOLOGIES:
            bodies[(topology, kind)] = adapt(read_deck(table[topology].path(kind)), topology, our_ports)
        bodies[(CORE, kind)] = adapt(read_deck(table[CORE_DECKS].path(kind)), CORE_DECKS, our_ports, CORE,
                                     our_ports)
    down = table[DOWN]
    down_folder = Path(folder) / "kitdown"
    down_config = wrapper(kitref, DOWN_KIT, DOWN_WRAPPER, DOWN_JOINED, down_folder)
    down_ports = subckt_ports((down_folder / f"{DOWN_WRAPPER}.spice").read_text(), DOWN_WRAPPER, down_folder)
    down_order = port_order(down_ports, our_ports, DOWN_KIT)
    for kind in decks.KINDS:
        deck = read_deck(down.path(kind))
        bodies[(DOWN, kind)] = adapt(deck, DOWN, our_ports)
        for name in (DOWN_KIT, DOWN_PADRES):
            bodies[(name, kind)] = adapt(deck, DOWN, our_ports, DOWN_WRAPPER, down_order)
    bodies[(DOWN_KIT, "supply")] = dc_only(bodies[(DOWN_KIT, "supply")])
    drivers = sorted({name for (topology, kind), body in bodies.items() if topology in (kit_cell, DOWN_KIT)
                      for name in kit_cells_in(body) if name != kit_cell})
    extracted = extract(kitref, [kit_cell, *drivers], folder)
    shared = "".join(extracted[name] for name in drivers)
    netlists = {kit_cell: shared + extracted[kit_cell]}
    kit_down = extract(kitref, [DOWN_WRAPPER], down_folder, down_config)[DOWN_WRAPPER]
    netlists[DOWN_KIT] = shared + kit_down
    netlists[DOWN_PADRES] = shared + without_protection(kit_down)
    # our cells as the last signoff run simulated them, so that the agreement check compares like with like
    for topology in (*TOPOLOGIES, DOWN):
        try:
            path = values_.Run().netlist(topology)
        except values_.ValuesError as error:
            raise StudyError(str(error)) from None
        netlists[topology] = shared + path.read_text()
    core_netlist = bare_core(folder)
    netlists[CORE] = shared + core_netlist.read_text()
    core_gds = core_netlist.parents[1] / "gds" / f"{CORE}.gds"

    rows = spec_rows([CONFIG, characterise.LIMITS])
    values = signoff_values(SIGNOFF / "spec" / "values.csv")
    areas = signoff_areas(SIGNOFF / "report.json")

    typical = next((corner for corner in corners if corner.process == "tt"), None)
    if typical is None:
        raise StudyError("the specification has no tt corner for the plot")
    # both decks of the kit cell and the core at each corner; the paper's bench alone for the plot
    jobs = {Job(name, corner, corner.vdd, kind) for corner in corners for name in (kit_cell, CORE)
            for kind in decks.KINDS}
    jobs |= {Job(topology, typical, vdd, PLOT_KIND) for topology in (*TOPOLOGIES, kit_cell) for vdd in PLOT_VDD}
    # the down decks on the kit cell at padres, its operating points as extracted, and the paper's bench
    # on ours once, against signoff's
    jobs |= {Job(DOWN_PADRES, corner, corner.vdd, kind) for corner in corners for kind in decks.KINDS}
    jobs |= {Job(DOWN_KIT, corner, corner.vdd, "supply") for corner in corners}
    jobs.add(Job(DOWN, typical, typical.vdd, PLOT_KIND))
    jobs = sorted(jobs, key=lambda job: (job.topology, job.corner.name, job.vdd, job.kind))
    done = runs(jobs, bodies, netlists, folder, kitref.kit, workers, log)

    def merged(topology, corner):
        found = {}
        for kind in decks.KINDS:
            found.update(done[Job(topology, corner, corner.vdd, kind)])
        return found

    def job_names(topology, corner):
        return " and ".join(f"{folder}/runs/{topology}/{Job(topology, corner, corner.vdd, kind).name}"
                            for kind in decks.KINDS)

    label = {corner.name: (f"S-{corner.name}", f"K-{corner.name}") for corner in corners}
    run_text = {}
    tables = {}
    for corner in corners:
        signoff_label, kit_label = label[corner.name]
        run_text[signoff_label] = (
            f"`make signoff` (signoff run signoff/imshift.toml) at {corner.name}, vectors of seed 1: bench "
            f"figures from {SIGNOFF}/spec/values.csv, slice areas from the lvs figures in {SIGNOFF}/report.json")
        run_text[kit_label] = (
            f"`make study` (imshift study) at {corner.name}, vectors of seed 1: {deck_names([KIT_DECKS])} on "
            f"{kit_cell} as `signoff extract {kitref.path}` writes it, run folders {job_names(kit_cell, corner)}")
        table_rows = {}
        for topology in TOPOLOGIES:
            figures = bench_figures(table[topology], corner.name, rows, values)
            if corner.vdd in PLOT_VDD and corner is typical:
                plotted = {name: value for name, value in figures.items() if kind_of(name) == PLOT_KIND}
                agree(done[Job(topology, corner, corner.vdd, PLOT_KIND)], plotted,
                      f"{table[topology].path(PLOT_KIND)} on {topology} at {corner.name}")
            figures["area_um2"] = areas.get(topology)
            figures["device_area_um2"] = device_area(GDS / f"{topology}.gds", topology)
            table_rows[topology] = Row(topology, figures, (signoff_label, "L"))
        figures = merged(kit_cell, corner)
        figures["area_um2"] = cell_area(kitref.gds, kit_cell)
        figures["device_area_um2"] = device_area(kitref.gds, kit_cell)
        table_rows[kit_cell] = Row(kit_cell, figures, (kit_label, "L"))
        core_label = f"C-{corner.name}"
        run_text[core_label] = (
            f"`make study` (imshift study) at {corner.name}, vectors of seed 1: {deck_names([CORE_DECKS])} on "
            f"{CORE}, drawn from src/imshift/cells/{table[CORE_DECKS].short}.toml without its input stage and extracted by `signoff extract` in "
            f"{core_netlist.parents[2]}, run folders {job_names(CORE, corner)}")
        figures = merged(CORE, corner)
        figures["area_um2"] = cell_area(core_gds, CORE)
        figures["device_area_um2"] = device_area(core_gds, CORE)
        table_rows[CORE] = Row(CORE, figures, (core_label, "L"))
        tables[corner.name] = table_rows
    run_text["L"] = (f"`make study`: device areas and the kit cell's bounding box read from {GDS}/CELL.gds, "
                     f"{core_gds} and {kitref.gds.name} by imshift study")
    supplies = ", ".join(f"{vdd:g}" for vdd in PLOT_VDD)
    run_text["P"] = (f"`make study` at {typical.name}, VDDH {typical.vddh:g} V, vectors of seed 1: each "
                     f"topology's paper's bench ({', '.join(str(table[cell].path(PLOT_KIND)) for cell in TOPOLOGIES)}; "
                     f"the kit's on {table[KIT_DECKS].path(PLOT_KIND)}) at VDD {supplies} V, run folders "
                     f"{folder}/runs/TOPOLOGY/")

    points = {topology: {vdd: done[Job(topology, typical, vdd, PLOT_KIND)] for vdd in PLOT_VDD}
              for topology in (*TOPOLOGIES, kit_cell)}
    limits = {topology: limits_of(table[topology], rows) for topology in TOPOLOGIES}
    limits[kit_cell] = limits_of(table[KIT_DECKS], rows)
    chosen, passed_over = best([*TOPOLOGIES, kit_cell], limits, tables)
    enable = {corner.name: {cell: bench_figures(converters()[cell], corner.name, rows, values, ENABLE_FIGURES)
                            for cell in (ENABLE_BASE, ENABLE)} for corner in corners}

    # level-down shifters
    down_tables = {}
    for corner in corners:
        ours = bench_figures(down, corner.name, rows, values, DOWN_FIGURES)
        if corner is typical:
            agree(done[Job(DOWN, corner, corner.vdd, PLOT_KIND)],
                  {name: value for name, value in ours.items() if name in down.figures(PLOT_KIND)},
                  f"{down.path(PLOT_KIND)} on {DOWN} at {corner.name}")
        ours["area_um2"] = areas.get(DOWN)
        ours["device_area_um2"] = device_area(GDS / f"{DOWN}.gds", DOWN)
        table_rows = {DOWN: Row(DOWN, ours, (label[corner.name][0], "L"))}
        down_label = f"D-{corner.name}"
        run_text[down_label] = (
            f"`make study` (imshift study) at {corner.name}, vectors of seed 1: {down.path('pdp')} and "
            f"{down.path('supply')} on {DOWN_KIT} as `signoff extract` writes it inside {DOWN_WRAPPER} "
            f"({down_folder}), and on the same netlist without its secondary protection, run folders "
            f"{job_names(DOWN_KIT, corner)}, {job_names(DOWN_PADRES, corner)}")
        for name in (DOWN_KIT, DOWN_PADRES):
            figures = merged(DOWN_PADRES, corner) if name == DOWN_PADRES else dict(
                done[Job(DOWN_KIT, corner, corner.vdd, "supply")])
            figures["area_um2"] = cell_area(kitref.gds, DOWN_KIT)
            figures["device_area_um2"] = device_area(kitref.gds, DOWN_KIT)
            table_rows[name] = Row(name, figures, (down_label, "L"))
        down_tables[corner.name] = table_rows
    return tables, run_text, points, chosen, passed_over, enable, down_tables
