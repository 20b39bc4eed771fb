"""The sizing loop: every point of a converter's grid drawn, extracted, checked and run on its deck."""
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import build, characterise, checks, config, decks, draw, schematic, sizes, tech, template as template_
from .pcells import mos

CONFIG = config.CONFIG
OUT = Path("build/size")
PAGE = Path("doc/sizing.rst")

# lowest input supply a kept point may have at every corner of its verdict (R2)
VDDL_BAR_MV = 850
# the corner that ranks the kept points, and the cold study corner of the chosen point
RANK_AT = "tt"
COLD = "ss_m40"
COLD_FROM = "ss"
COLD_TEMP = -40.0

# every figure of a point, from its two decks
FIGURES = tuple(name for kind in decks.KINDS for name in decks.FIGURES[kind])

# Drawing takes this lock, because klayout.db is not documented as safe across threads. Extraction,
# DRC and ngspice run in parallel.
DRAWING = threading.Lock()


class SizingError(RuntimeError):
    """The sizing loop cannot start: a bad option, a missing input or a missing tool."""


class PointError(RuntimeError):
    """One point could not be sized, drawn, extracted, checked or simulated; its row is a failure."""


def short_of(cell):
    return cell.removeprefix("imshift_")


def converters(names):
    """Cell names of the converters given by short or full name, in the order given."""
    known = {short_of(cell): cell for cell in build.CONVERTERS}
    found = []
    for name in names:
        cell = known.get(name, name if name in build.CONVERTERS else None)
        if cell is None:
            raise SizingError(f"no converter {name!r}; the converters are {', '.join(known)}")
        if cell not in found:
            found.append(cell)
    return found


# the grid

def axes(tables, texts):
    """--axis KEY=V1,V2 options as {cell: {key: values}}; every value must be on one of the table's grids."""
    chosen = {table.cell: {} for table in tables}
    for text in texts:
        key, equals, values = text.partition("=")
        key = key.strip()
        if not equals or not key or not values.strip():
            raise sizes.SizeError(f"--axis {text!r} is not KEY=V1,V2")
        owners = [table for table in tables if key in table.grid]
        if not owners:
            known = "; ".join(f"{table.cell} has {', '.join(table.grid)}" for table in tables)
            raise sizes.SizeError(f"--axis {key}: no grid axis of that name ({known})")
        for table in owners:
            if key in chosen[table.cell]:
                raise sizes.SizeError(f"--axis {key} is given twice")
            grid = ", ".join(axis_text(key, value) for value in table.grid[key])
            found = []
            for value in values.split(","):
                size = sizes.value_of(key, value.strip(), table, f"--axis {key}")
                if size not in table.grid[key]:
                    raise sizes.SizeError(f"--axis {key}: {size:g} is not on a grid of {key} in "
                                          f"{table.path.name} ({grid})")
                if size in found:
                    raise sizes.SizeError(f"--axis {key} repeats {size:g}")
                found.append(size)
            chosen[table.cell][key] = tuple(found)
    return chosen


def grid_of(grid, replaced):
    return {key: replaced.get(key, values) for key, values in grid.items()}


def grids_of(table, replaced, names=()):
    """The grids of a table to run, {name: grid}, each with the --axis values in place; all when names is empty."""
    unknown = [name for name in names if name not in table.grids]
    if unknown:
        raise sizes.SizeError(f"--grid {', '.join(unknown)}: {table.path.name} has the grids "
                              f"{', '.join(table.grids) or 'none'}")
    if not table.grids:
        raise sizes.SizeError(f"{table.path.name} has no grid to sweep")
    if "choice" in table.grids:
        raise sizes.SizeError(f"{table.path.name}: a grid may not be named choice, the name of the loop's record")
    return {name: grid_of(grid, replaced) for name, grid in table.grids.items() if not names or name in names}


def points_of(grid):
    return [dict(zip(grid, values)) for values in product(*grid.values())]


def axis_text(key, value):
    """A value of an axis as the page prints it: a size in um, or a count of fingers."""
    return f"{value:d}" if key == sizes.STAGE_KEY else schematic.number(value)


# inputs from the project

def converter_decks(cell):
    try:
        return decks.of_cell(cell)
    except decks.DeckError as error:
        raise SizingError(str(error)) from None


def spec_rows(cell, path=CONFIG):
    """The binding [[spec]] rows of one converter in the library's configuration and the files it
    includes."""
    converter = converter_decks(cell)
    try:
        found = config.rows(path)
    except config.ConfigError as error:
        raise SizingError(str(error)) from None
    rows = []
    for row in found.values():
        if row.get("cell") != cell or row.get("stretch") or not ({"max", "min"} & set(row)):
            continue
        bench, _, figure = str(row.get("figure", "")).partition(".")
        kind = converter.kind_of(bench)
        if kind is None or figure not in decks.FIGURES[kind]:
            names = " or ".join(str(converter.path(kind)) for kind in decks.KINDS)
            raise SizingError(f"{path}: spec row {row.get('name')} of {cell} names {row.get('figure')!r}, "
                              f"which is no figure of {names} that the loop reads")
        rows.append(row)
    return rows


def judged_at_corner(row):
    """Whether the loop's run at a corner judges a row: a row with its own conditions (at) is measured
    apart from the corners themselves, which the loop does not run."""
    return "at" not in row


def cell_entry(cell, path=CONFIG):
    """The [[cell]] entry of a converter in the library's signoff configuration."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path} cannot be read: {error}") from None
    found = [entry for entry in data.get("cell", []) if entry.get("name") == cell]
    if len(found) != 1:
        raise SizingError(f"{path} has {len(found)} [[cell]] entries named {cell}, not one")
    return found[0]


def decks_of(cell):
    """The converter's two decks: the seed of the paper's bench and {kind: body}, each body with its title
    line dropped and the kit's path filled in."""
    bodies = {}
    seed = None
    for kind in decks.KINDS:
        path = converter_decks(cell).path(kind)
        if not path.is_file():
            raise SizingError(f"{path} does not exist")
        text = path.read_text()
        if kind == "pdp":
            found = re.search(r"random\.Random\((\d+)\)", text)
            if found is None:
                raise SizingError(f"{path} does not state the seed of its vectors")
            seed = int(found.group(1))
        bodies[kind] = text.split("\n", 1)[1].replace("$PDK_ROOT", str(tech.kit_root().parent))
    return seed, bodies


def transient_of(body):
    """The tran and .option lines of a deck body, as the loop ran them."""
    lines = [line.strip() for line in body.splitlines() if re.match(r"\s*(tran|\.option)\s", line)]
    if not any(line.startswith("tran") for line in lines):
        raise SizingError("a deck of the loop has no tran line")
    return "; ".join(dict.fromkeys(lines))


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float, str)):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise SizingError(f"{value!r} cannot be written to TOML")


def configuration(cell, entry, included):
    lines = [f"include = {toml_value([str(Path(path).resolve()) for path in included])}", "", "[library]",
             f"cells = {toml_value([cell])}", 'layout = "build/gds/{cell}.gds"',
             'schematic = "schematics/{cell}.spice"', "", "[[cell]]"]
    lines += [f"{toml_key(key)} = {toml_value(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


# one point

@dataclass(frozen=True)
class Job:
    cell: str
    table: sizes.Table
    point: dict
    folder: Path


@dataclass(frozen=True)
class Setting:
    """What every point of one converter shares; bodies holds each deck by its kind, and included the
    specification's files that a point's own configuration includes."""
    bodies: dict
    rows: list
    entry: dict
    corners: list
    included: list


def tail(text, lines=3):
    return " ".join(text.strip().splitlines()[-lines:])


def signoff(arguments, folder, log):
    process = subprocess.run(["signoff", *arguments], cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(process.stdout + process.stderr)
    return process


def drc_problems(folder, process):
    report = folder / "build" / "signoff" / "point" / "report.json"
    try:
        items = json.loads(report.read_text())["checks"]["drc"]["items"]
        found = [f"{item['name']}: {item['text']}" for item in items if item["status"] != "pass"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError):
        found = []
    return "; ".join(found) or tail(process.stdout + process.stderr)


def prepare(job, setting, template, pad_metal):
    """The point's own folder, emptied, with its layout, schematic and configuration; extracted and
    checked by the kit's DRC deck. Returns the extracted netlist."""
    folder, cell = job.folder, job.cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    try:
        devices = sizes.apply(job.table, job.point)
    except sizes.SizeError as error:
        raise PointError(f"sizing refused: {error}") from None

    gds = folder / "build" / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True)
    with DRAWING:
        try:
            layout, top = build.layout_of(cell, template, sizes=devices)
            build.check(cell, layout, top, template, pad_metal)
        except (draw.RuleError, checks.CheckError) as error:
            raise PointError(f"not drawn: {error}") from None
        layout.write(str(gds))

    spice = folder / "schematics" / f"{cell}.spice"
    spice.parent.mkdir()
    try:
        spice.write_text(schematic.write(build.module(cell), devices))
    except sizes.SizeError as error:
        raise PointError(f"no schematic: {error}") from None
    point = folder / "signoff" / "point.toml"
    point.parent.mkdir()
    point.write_text(configuration(cell, setting.entry, setting.included))

    process = signoff(["extract", "signoff/point.toml", cell], folder, "extract.log")
    if process.returncode != 0:
        lines = [line for line in (process.stdout + process.stderr).splitlines() if line.startswith("FAIL")]
        raise PointError(f"extract: {' '.join(lines) or tail(process.stdout + process.stderr)}")
    netlist = folder / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise PointError(f"extract: signoff wrote no {netlist}")

    process = signoff(["run", "signoff/point.toml", "--only", "drc"], folder, "drc.log")
    if process.returncode != 0:
        raise PointError(f"DRC: {drc_problems(folder, process)}")
    return netlist


def figures_of(text, where, corner, names=FIGURES):
    """Every figure of a deck, as printed; one missing, garbled, printed twice or not finite fails."""
    found = {}
    missing = []
    for name in names:
        values = re.findall(rf"^{name}[ \t]*=[ \t]*(.*?)[ \t]*$", text, re.MULTILINE)
        if len(values) > 1:
            raise PointError(f"{corner.name}: {name} printed {len(values)} times ({where})")
        # a failed measure prints the name with no value
        if not values or values[0] == "":
            missing.append(name)
            continue
        try:
            number = float(values[0])
        except ValueError:
            raise PointError(f"{corner.name}: {name} = {values[0]!r} is not a number ({where})") from None
        if not math.isfinite(number):
            raise PointError(f"{corner.name}: {name} = {values[0]!r} is not a finite number ({where})")
        found[name] = number
    if missing:
        causes = []
        if "vddl_min_mv" in missing:
            causes.append(f"X did not switch at VDD {corner.vdd:g} V")
        if {"rise_ps", "fall_ps"} & set(missing):
            causes.append("X did not follow the vector in time")
        because = f", so {' and '.join(causes)}" if causes else ""
        raise PointError(f"{corner.name}: no {', '.join(missing)} printed{because} ({where})")
    return found


def run_corner(setting, corner, netlist, folder, title):
    """Both of the converter's decks at one corner on the extracted netlist, each in its own folder;
    their figures merged."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PointError(f"{corner.name}: no extracted netlist {netlist}")
    found = {}
    for kind in decks.KINDS:
        head = [f"* imshift size: {title} at {corner.name}, {kind} deck", characterise.header(corner),
                ".option seed=1", f".param vdd={corner.vdd:g}", f".param vddh={corner.vddh:g}",
                f".include {netlist.resolve()}"]
        try:
            text, where = characterise.simulate("\n".join(head) + "\n" + setting.bodies[kind], Path(folder) / kind)
        except characterise.CharError as error:
            raise PointError(f"{corner.name}: {error}") from None
        found.update(figures_of(text, where, corner, decks.FIGURES[kind]))
    return found


def judge(figures, rows):
    """Reasons to reject a point: its lowest input supply above the bar, or a spec row broken, at a corner."""
    reasons = []
    for corner, found in figures.items():
        lowest = found["vddl_min_mv"]
        if lowest > VDDL_BAR_MV:
            reasons.append(f"lowest input supply {lowest:g} mV at {corner}, above {VDDL_BAR_MV} mV")
        for row in rows:
            if "corners" in row and corner not in row["corners"] or not judged_at_corner(row):
                continue
            figure = row["figure"].partition(".")[2]
            value = found[figure]
            if "max" in row and value > row["max"]:
                reasons.append(f"{row['name']} at {corner}: {figure} {value:g}, over its max {row['max']:g}")
            if "min" in row and value < row["min"]:
                reasons.append(f"{row['name']} at {corner}: {figure} {value:g}, under its min {row['min']:g}")
    return reasons


def measure(job, setting, template, pad_metal):
    """One row of the results: the point's figures at each corner and its verdict with the reason."""
    row = {"label": job.folder.name, "point": job.point, "folder": str(job.folder), "netlist": None,
           "devices": None, "figures": {}, "verdict": "failed", "reason": ""}
    try:
        try:
            row["devices"] = sizes.apply(job.table, job.point)
        except sizes.SizeError as error:
            raise PointError(f"sizing refused: {error}") from None
        netlist = prepare(job, setting, template, pad_metal)
        row["netlist"] = str(netlist)
        for corner in setting.corners:
            row["figures"][corner.name] = run_corner(setting, corner, netlist, job.folder / corner.name,
                                                     f"{job.cell} {job.folder.name}")
    except PointError as error:
        row["reason"] = str(error)
        return row
    reasons = judge(row["figures"], setting.rows)
    row["verdict"] = "rejected" if reasons else "kept"
    row["reason"] = "; ".join(reasons)
    return row


def choose(rows, corners):
    """The kept row with the least PDP at tt. Where no row is kept, the rejected row with the least PDP at
    tt: a rejected point switched at every corner and broke only the bar or a binding row, so a rival that
    no point lets meet its rows is still measured at its best (the record says that no point met them).
    None when every point failed or tt was not run."""
    if RANK_AT not in corners:
        return None
    for verdict in ("kept", "rejected"):
        found = [row for row in rows if row["verdict"] == verdict]
        if found:
            return min(found, key=lambda row: row["figures"][RANK_AT]["pdp_aj"])
    return None


def cold_corner(corners):
    found = [corner for corner in corners if corner.name == COLD_FROM]
    return dataclasses.replace(found[0], name=COLD, temp=COLD_TEMP) if found else None


# the edge rule (finding R23)

# the least gate length of each device kind in the kit's rules
LEAST_L = {"sg13_hv_nmos": tech.GAT_A3, "sg13_hv_pmos": tech.GAT_A4, "sg13_lv_nmos": tech.GAT_A,
           "sg13_lv_pmos": tech.GAT_A}


# the least W of a drawn device: one contact column inside its Activ (Cnt.a and Cnt.c), past the
# kit's least Activ width (Act.a), which no contacted device reaches
LEAST_W = tech.snap(mos.MIN_WIDTH[0])


def bounds_of(cell):
    """The least L that the kit allows each device of a converter, and the least W of a contacted device:
    {device: {"l": um, "w": um}}."""
    module = build.module(cell)
    found = {}
    for _, group in module.CIRCUIT:
        for name, _, model in group:
            if model not in LEAST_L:
                raise SizingError(f"{cell}: device {name} is a {model}, whose least size the loop does not know")
            found[name] = {"l": LEAST_L[model], "w": LEAST_W}
    return found


def on_bound(key, value, bounds):
    device, _, parameter = key.partition(".")
    least = bounds.get(device, {}).get(parameter)
    return least is not None and abs(value - least) < 1e-9


def edges(rows, chosen, bounds):
    """The ends of the grid that the choice sits on: [{"axis", "value", "side"}], empty when every chosen
    size has a point run on both sides of it, the other sizes held, or lies on the kit's least size.
    A rejected neighbour counts, because the bar bounds the search there; a failed one does not, because
    it says nothing of the PDP past the choice."""
    found = []
    point = chosen["point"]
    for key, value in point.items():
        if on_bound(key, value, bounds):
            continue
        lacking = [row["label"] for row in rows if key not in row["point"]]
        if lacking:
            raise SizingError(f"point {lacking[0]} lacks {key}, an axis of the choice")
        beside = [row["point"][key] for row in rows if row["verdict"] != "failed"
                  and all(row["point"].get(other) == point[other] for other in point if other != key)]
        if not any(other < value for other in beside):
            found.append({"axis": key, "value": value, "side": "below"})
        if not any(other > value for other in beside):
            found.append({"axis": key, "value": value, "side": "above"})
    return found


ON_AN_END = "the choice lies on an end of the grid"


def edge_text(edge):
    value = axis_text(edge["axis"], edge["value"])
    extreme = "least" if edge["side"] == "below" else "greatest"
    return (f"{edge['axis']} {value} is the {extreme} value run beside the choice's other sizes, so extend "
            f"{edge['axis']} {edge['side']} {value}")


# the loop

def corner_record(corner):
    return {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "vddh": corner.vddh,
            "temp": corner.temp}


def grid_path(out, cell, name):
    return Path(out) / short_of(cell) / f"{name}.json"


def saved(cell, name, out=OUT):
    """The last results of one grid of a converter, or of its choice with name "choice"; None when it was
    never run."""
    path = grid_path(out, cell, name)
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} cannot be read: {error}") from None


def current(table, grid, result, corners):
    """Whether saved results of a grid still hold for the table: the same axes, corners and, point by
    point, the same device sizes."""
    if result["grid"] != {key: list(values) for key, values in grid.items()}:
        return False
    if [corner["name"] for corner in result["corners"]] != corners:
        return False
    for row in result["rows"]:
        try:
            devices = sizes.apply(table, row["point"])
        except sizes.SizeError:
            return False
        if row.get("devices") != devices:
            return False
    return True


def decide(table, results, corners, full, out):
    """The choice over every grid of the table that has results: the grids just run and the saved ones
    that match the table. Returns the record of the choice, without its cold run."""
    names = [corner.name for corner in corners]
    record = {"cell": table.cell, "grids": [], "stale": [], "missing": [], "chosen": None, "point": None,
              "edges": [], "written": False, "refused": "", "cold": None}
    rows = {}
    for name, grid in table.grids.items():
        result = results.get(name) or saved(table.cell, name, out)
        if result is None:
            record["missing"].append(name)
            continue
        if results.get(name) is None and not current(table, grid, result, names):
            record["stale"].append(name)
            continue
        record["grids"].append(name)
        for row in result["rows"]:
            rows[row["label"]] = row
    rows = list(rows.values())
    chosen = choose(rows, names)
    if chosen is None:
        record["refused"] = f"no point of {grids_text(record['grids'])} switched and was ranked at {RANK_AT}"
        return record, None
    record["chosen"], record["point"] = chosen["label"], chosen["point"]
    record["met"] = chosen["verdict"] == "kept"
    record["edges"] = edges(rows, chosen, bounds_of(table.cell))

    if not full:
        record["refused"] = "the run was partial (--axis or --corner), so the table was left as it is"
    elif record["missing"] or record["stale"]:
        record["refused"] = (f"grids {listing(record['missing'] + record['stale'])} of {table.path.name} have no "
                             f"results that match the table, so it was left as it is")
    elif record["edges"]:
        record["refused"] = ON_AN_END + ": " + "; ".join(map(edge_text, record["edges"]))
    else:
        sizes.write(table, sizes.apply(table, chosen["point"]))
        record["written"] = True
    return record, chosen


def size(names, axis_texts, corners, jobs=None, out=OUT, command="imshift size", log=print, grids=(),
         full=False):
    """Every point of the chosen grids of each converter over `jobs` workers, then the choice over all
    the table's grids and the chosen point at ss and -40 C. Writes out/SHORT/GRID.json for each grid run
    and out/SHORT/choice.json; with full, a choice inside its grid is written into the sizing table.
    Returns {cell: {"grids": {name: results}, "choice": record}}."""
    started = time.monotonic()
    cells = converters(names)
    tables = [sizes.load(cell) for cell in cells]
    replaced = axes(tables, axis_texts)
    if shutil.which("signoff") is None:
        raise SizingError("signoff is not on the PATH")
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    template = template_.load()
    pad_metal = checks.pad_edge_metal(template.pad)
    try:
        included = config.includes(CONFIG)
    except config.ConfigError as error:
        raise SizingError(str(error)) from None

    settings, plans, results = {}, {}, {}
    for table in tables:
        cell = table.cell
        seed, bodies = decks_of(cell)
        settings[cell] = Setting(bodies, spec_rows(cell), cell_entry(cell), list(corners), included)
        results[cell] = {}
        for name, grid in grids_of(table, replaced[cell], grids).items():
            points = points_of(grid)
            labels = []
            for point in points:
                job = Job(cell, table, point, Path(out) / short_of(cell) / sizes.label(point))
                plans.setdefault((cell, job.folder.name), job)
                labels.append(job.folder.name)
            results[cell][name] = {
                "cell": cell, "table": table.path.name, "name": name,
                "grid": {key: list(values) for key, values in grid.items()}, "seed": seed,
                "corners": [corner_record(corner) for corner in corners], "bar_mv": VDDL_BAR_MV,
                "spec_rows": [row["name"] for row in settings[cell].rows if judged_at_corner(row)],
                "rows_apart": [row["name"] for row in settings[cell].rows if not judged_at_corner(row)],
                "command": command, "jobs": jobs,
                "transient": {kind: transient_of(body) for kind, body in bodies.items()},
                "points": len(points), "rows": labels}
    log(f"imshift: size {', '.join(cells)}: {len(plans)} points at "
        f"{', '.join(corner.name for corner in corners)}, {jobs} jobs", flush=True)

    done = {}
    choices = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        try:
            futures = {pool.submit(measure, job, settings[job.cell], template, pad_metal): key
                       for key, job in plans.items()}
            for future in as_completed(futures):
                key = futures[future]
                done[key] = future.result()
                log(f"imshift: size {key[0]} {key[1]} {done[key]['verdict']}, "
                    f"{time.monotonic() - started:.0f} s so far", flush=True)
            seconds = time.monotonic() - started
            for table in tables:
                for result in results[table.cell].values():
                    result["rows"] = [done[(table.cell, label)] for label in result["rows"]]
                    result["wall_s"] = round(seconds, 1)
                    path = grid_path(out, table.cell, result["name"])
                    path.parent.mkdir(parents=True, exist_ok=True)
                    path.write_text(json.dumps(result, indent=1) + "\n")
                    log(f"imshift: wrote {path}")

            cold = cold_corner(corners)
            colds = {}
            for table in tables:
                record, chosen = decide(table, results[table.cell], corners, full, out)
                choices[table.cell] = record
                if chosen and cold:
                    colds[table.cell] = pool.submit(run_corner, settings[table.cell], cold, chosen["netlist"],
                                                    Path(chosen["folder"]) / cold.name,
                                                    f"{table.cell} {chosen['label']}")
            for cell, future in colds.items():
                try:
                    choices[cell]["cold"] = {"corner": corner_record(cold), "figures": future.result(), "reason": ""}
                except PointError as error:
                    choices[cell]["cold"] = {"corner": corner_record(cold), "figures": None, "reason": str(error)}
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    for cell, record in choices.items():
        path = grid_path(out, cell, "choice")
        path.write_text(json.dumps(record, indent=1) + "\n")
        log(f"imshift: wrote {path}")
    return {cell: {"grids": results[cell], "choice": choices[cell]} for cell in cells}


# the page

COLUMNS = (
    ("rise_ps", "rise (ps)"),
    ("fall_ps", "fall (ps)"),
    ("energy_fj", "energy (fJ)"),
    ("pdp_aj", "PDP (aJ)"),
    ("vddl_min_mv", "lowest VDD (mV)"),
    ("static_a0_na", "static, A low (nA)"),
    ("static_a1_na", "static, A high (nA)"),
)


# short headings of the point table
SHORT_COLUMNS = (
    ("rise_ps", "rise"),
    ("fall_ps", "fall"),
    ("energy_fj", "energy"),
    ("pdp_aj", "PDP"),
    ("vddl_min_mv", "vddl"),
    ("static_a0_na", "s0"),
    ("static_a1_na", "s1"),
)


def number(figure, value):
    if value is None:
        return ""
    if figure.endswith("_na"):
        return "0" if value == 0 else f"{value:.3g}"
    if figure.endswith("_fj"):
        return f"{value:.1f}"
    return f"{value:.0f}"


def plain(text):
    """A reason as RST text; the characters that start markup are escaped."""
    return re.sub(r"([\\*`|])", r"\\\1", " ".join(text.split()))


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def sizes_text(point):
    return ", ".join(f"{key} {axis_text(key, value)} {'fingers' if key == sizes.STAGE_KEY else 'um'}"
                     for key, value in point.items())


def listing(names):
    names = list(names)
    if len(names) < 2:
        return names[0] if names else "none"
    return ", ".join(names[:-1]) + " and " + names[-1]


def duration(seconds):
    minutes, seconds = divmod(round(seconds), 60)
    return f"{minutes} min {seconds:02d} s" if minutes else f"{seconds} s"


def simple_table(header, lines):
    """An RST simple table; the last column may run past its rule."""
    widths = [max(len(cells[column]) for cells in [header, *lines]) for column in range(len(header))]
    widths[-1] = max(widths[-1], len(header[-1]), 6)
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join((cell or "-").ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in lines]
    return "\n".join(text + [rule])


def point_table(result):
    """One line a point: its sizes, its figures at each corner, its verdict and the reason."""
    keys = list(result["grid"])
    corners = [corner["name"] for corner in result["corners"]]
    header = list(keys) + [f"{corner} {short}" for corner in corners for _, short in SHORT_COLUMNS]
    header += ["verdict", "reason"]
    lines = []
    for row in result["rows"]:
        cells = [axis_text(key, row["point"][key]) for key in keys]
        for corner in corners:
            figures = row["figures"].get(corner, {})
            cells += [number(figure, figures.get(figure)) for figure, _ in SHORT_COLUMNS]
        cells += [row["verdict"], plain(row["reason"])]
        lines.append(cells)
    legend = ("Columns: sizes in um and the stage in fingers; rise, fall and PDP in ps and aJ; energy in fJ; "
              "vddl, the lowest input supply, in mV; s0 and s1, the static current with A low and high, in nA.")
    return legend + "\n\n" + simple_table(header, lines)


def chosen_table(rows):
    """Figures of the chosen point, one line a corner: [(corner, figures)]."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {title[0].upper()}{title[1:]}" for _, title in COLUMNS]
    for corner, figures in rows:
        lines.append(f"   * - {corner}")
        lines += [f"     - {number(figure, figures.get(figure))}".rstrip() for figure, _ in COLUMNS]
    return "\n".join(lines)


def grid_table(grid):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Axis", "     - Values"]
    for key, values in grid.items():
        unit = "fingers" if key == sizes.STAGE_KEY else "um"
        lines += [f"   * - {key}", f"     - {', '.join(axis_text(key, value) for value in values)} {unit}"]
    return "\n".join(lines)


def grids_text(names):
    if not names:
        return "any grid"
    return f"grid {names[0]}" if len(names) == 1 else f"grids {listing(names)}"


def grid_section(result):
    counts = {verdict: sum(row["verdict"] == verdict for row in result["rows"])
              for verdict in ("kept", "rejected", "failed")}
    corner_text = listing(f"{corner['name']} (VDD {corner['vdd']:.2f} V, VDDH {corner['vddh']:.2f} V, "
                          f"{corner['temp']:g} C)" for corner in result["corners"])
    return [
        heading(f"Grid {result['name']}", "~"),
        "",
        grid_table(result["grid"]),
        "",
        f"The run was ``{result['command']}`` with {result['jobs']} jobs, at {corner_text}. It covered "
        f"{result['points']} points of this grid in {duration(result['wall_s'])} (the run's whole time), of "
        f"which {counts['kept']} were kept, {counts['rejected']} rejected and {counts['failed']} failed.",
        "",
        point_table(result),
        "",
    ]


def choice_section(choice, rows, corners, bar_mv):
    """The choice over the grids, the edge rule, the table write and the cold run."""
    names = [corner["name"] for corner in corners]
    if RANK_AT not in names:
        return [f"No point is chosen, because {RANK_AT} was not among the corners run and the points are "
                f"ranked on their PDP at {RANK_AT}.", ""]
    chosen = rows.get(choice["chosen"]) if choice else None
    if chosen is None:
        return ["No point was kept, so none is chosen.", ""]

    beside = "".join(f", against {number('pdp_aj', chosen['figures'][name]['pdp_aj'])} aJ at {name}"
                     for name in names if name != RANK_AT)
    met = choice.get("met", True)
    among = "kept points" if met else "points that switched at every corner"
    lines = [f"The chosen point is {sizes_text(chosen['point'])}. It has the least PDP at {RANK_AT} of the {among} "
             f"of {grids_text(choice['grids'])} ({number('pdp_aj', chosen['figures'][RANK_AT]['pdp_aj'])} "
             f"aJ{beside}), and its folder is {chosen['folder']}.", ""]
    if not met:
        lines += [f"No point of these grids met every binding row and the {bar_mv} mV bar. The chosen point was "
                  f"rejected because: {plain(chosen['reason'])}.", ""]
    if choice["edges"]:
        lines += ["The choice lies on an end of the grid, so the least PDP may lie past it: "
                  + "; ".join(plain(edge_text(edge)) for edge in choice["edges"]) + ".", ""]
    else:
        lines += ["Every chosen size has a point run on both sides of it with the other sizes held, or lies on "
                  "the least size that the kit allows.", ""]
    if choice["written"]:
        lines += ["The loop wrote these sizes into the sizing table.", ""]
    elif choice["refused"].startswith(ON_AN_END):
        lines += ["For that reason the loop did not write them into the sizing table.", ""]
    else:
        lines += [f"The loop did not write them into the sizing table, because {plain(choice['refused'])}.", ""]

    table_rows = [(name, chosen["figures"][name]) for name in names]
    cold = choice.get("cold")
    if cold is None:
        lines += [f"The chosen point was not run at {COLD_FROM} and {COLD_TEMP:g} C, because {COLD_FROM} was not "
                  "among the corners run.", ""]
    elif cold["figures"] is None:
        lines += [f"Its run at {COLD_FROM} and {COLD_TEMP:g} C ({COLD}) failed ({plain(cold['reason'])}).", ""]
    else:
        table_rows.append((COLD, cold["figures"]))
        lowest = cold["figures"]["vddl_min_mv"]
        over = f", above the {bar_mv} mV bar" if lowest > bar_mv else ""
        lines += [f"At {COLD_FROM} and {COLD_TEMP:g} C ({COLD}), a study condition that ranks and rejects "
                  f"nothing, its lowest input supply is {lowest:g} mV{over}.", ""]
    return lines + [chosen_table(table_rows), ""]


def transient_text(found):
    """Which transient settings the grids' decks ran with; grids saved before the loop recorded them ran
    the decks of that time, whose step was capped at 10 ps with ngspice's default tolerances."""
    recorded = {json.dumps(result.get("transient"), sort_keys=True) for result in found}
    if recorded == {"null"}:
        return ("These grids ran before the loop recorded its decks' transient settings, with the step capped "
                "at 10 ps and ngspice's default tolerances. The decks have since taken the settings of "
                "doc/benches.rst, so their figures here differ slightly from signoff's.")
    if len(recorded) > 1:
        return "The grids ran with different transient settings of their decks: " + "; or ".join(
            sorted(" and ".join(f"{kind} deck {lines}" for kind, lines in json.loads(text).items())
                   for text in recorded if text != "null")) + "."
    return ("The decks ran with " + " and ".join(f"``{lines}`` ({kind} deck)"
                                                 for kind, lines in json.loads(recorded.pop()).items()) + ".")


def section(cell, grids, choice, out):
    """A converter's part of the page: each grid of its table with its points, then the choice."""
    lines = [heading(cell, "-"), ""]
    found = [result for result in grids.values() if result is not None]
    if not found:
        return lines + [f"{cell} has not been run yet, so {Path(out) / short_of(cell)} holds no results.", ""]
    first = found[0]
    lines += [
        f"Each grid below was swept, and every other device keeps its size in src/imshift/cells/{first['table']}. "
        f"The deck's vectors are seed {first['seed']}, and the spec rows checked were "
        f"{listing(first['spec_rows'])}.",
        "",
    ]
    if first.get("rows_apart"):
        lines += [f"The rows {listing(first['rows_apart'])} are measured at conditions of their own, apart from "
                  "the corners, which the loop does not run, so no point was judged by them.", ""]
    rows = {}
    for name, result in grids.items():
        if result is None:
            lines += [heading(f"Grid {name}", "~"), "", f"Grid {name} has not been run yet.", ""]
            continue
        lines += grid_section(result)
        if choice and name in choice["stale"]:
            lines += [f"The saved results of grid {name} do not match the table's grid or corners, so the choice "
                      "leaves them out.", ""]
        rows.update({row["label"]: row for row in result["rows"]})
    lines += [transient_text(found), ""]
    runs = {(result["command"], result["wall_s"]) for result in found}
    lines += [f"The grids hold {len(rows)} distinct points in all, run by {len(runs)} "
              f"{'command' if len(runs) == 1 else 'commands'} that took {duration(sum(wall for _, wall in runs))} "
              "together, each command's time counted whole even where it ran the other converter too.", ""]
    lines += [heading("Choice", "~"), ""]
    if choice is None:
        return lines + ["No choice has been made yet.", ""]
    return lines + choice_section(choice, rows, first["corners"], first["bar_mv"])


def page(results, out=OUT, cells=None):
    """doc/sizing.rst from the results just run, {cell: {"grids", "choice"}}; the other grids and converters
    from their saved results. With cells given, the page holds those converters and the ones with saved
    results in out, in the library's order; otherwise every converter."""
    lines = [
        ".. Generated by `imshift size` (src/imshift/sizing.py); do not edit.",
        "",
        heading("Sizing", "="),
        "",
        "The sizing loop sweeps each converter over the grids of its sizing table, a coarse one and then finer "
        "ones around the coarse choice. Each point is drawn and checked at the pad edge in its own folder, "
        "extracted by ``signoff extract`` and checked by the kit's DRC deck. The converter's two decks, named in "
        "benches/converters.toml (the paper's bench, benches/NAME_pdp.sp, and the cell's static, reverse and "
        "lowest-supply figures, benches/NAME.sp), then run on the extracted netlist at each corner, with the "
        "same models, seed and supplies as in signoff. One difference remains: the paper's bench's driver "
        "sg13g2_inv_4 is the kit's schematic netlist here, where signoff simulates its extracted layout.",
        "",
        "A point fails when any step fails or the deck leaves a figure missing or unreadable. A point is "
        f"rejected when its lowest input supply is above {VDDL_BAR_MV} mV at a corner, 50 mV inside the "
        "specification's 900 mV, or when it breaks a spec row of signoff/imshift.toml or the files it includes "
        "at a corner it ran. Of the kept points "
        f"of every grid the one with the least PDP at {RANK_AT} is chosen; where no point is kept, the rejected "
        f"point with the least PDP at {RANK_AT} is chosen, so that a rival which breaks a row at every point is "
        "still measured at its best, and its section says so. The chosen point is run once more at "
        f"{COLD_FROM} and {COLD_TEMP:g} C, where a cold hv NMOS makes the ratioed fall hardest. Figures of a "
        "corner that was not run are left blank.",
        "",
        "The choice is written into the sizing table only after a full run, and only where each chosen size has "
        "a point run on both sides of it with the other sizes held, or lies on the least L or W that the kit "
        "allows (L 0.45 um for an hv NMOS and 0.40 um for an hv PMOS; W 0.30 um, one contact inside the "
        "Activ). A choice on any other end of the grid means that the least PDP was not found, so the loop "
        "names the axis to extend instead (finding R23).",
        "",
    ]
    for cell in build.CONVERTERS:
        if cells is not None and cell not in cells and not (Path(out) / short_of(cell)).is_dir():
            continue
        table = sizes.load(cell)
        just_run = results.get(cell, {"grids": {}, "choice": None})
        grids = {name: just_run["grids"].get(name) or saved(cell, name, out) for name in table.grids}
        grids.update({name: result for name, result in just_run["grids"].items() if name not in grids})
        choice = just_run["choice"] if cell in results else saved(cell, "choice", out)
        lines += section(cell, grids, choice, out)
    return "\n".join(lines)
