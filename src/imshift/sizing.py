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

from . import build, characterise, checks, draw, schematic, sizes, tech, template as template_

CONFIG = Path("signoff/imshift.toml")
BENCHES = Path("benches")
OUT = Path("build/size")
PAGE = Path("doc/sizing.rst")

# lowest input supply a kept point may have at every corner of its verdict (R2)
VDDL_BAR_MV = 850
# the corner that ranks the kept points, and the cold study corner of the chosen point
RANK_AT = "tt"
COLD = "ss_m40"
COLD_FROM = "ss"
COLD_TEMP = -40.0

FIGURES = ("rise_ps", "fall_ps", "delay_ps", "energy_fj", "cell_energy_fj", "power_uw", "pdp_aj", "static_a0_na",
           "static_a1_na", "reverse_na", "reverse_signed_na", "vddl_min_mv")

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
    """--axis KEY=V1,V2 options as {cell: {key: values}}; every value must be one of the table's grid."""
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
            grid = ", ".join(schematic.number(value) for value in table.grid[key])
            found = []
            for value in values.split(","):
                size = sizes.microns(value.strip(), f"--axis {key}")
                if size not in table.grid[key]:
                    raise sizes.SizeError(f"--axis {key}: {size:g} um is not on the grid of {key} in "
                                          f"{table.path.name} ({grid})")
                if size in found:
                    raise sizes.SizeError(f"--axis {key} repeats {size:g}")
                found.append(size)
            chosen[table.cell][key] = tuple(found)
    return chosen


def grid_of(table, replaced):
    return {key: replaced.get(key, values) for key, values in table.grid.items()}


def points_of(grid):
    return [dict(zip(grid, values)) for values in product(*grid.values())]


# inputs from the project

def spec_rows(cell, path=characterise.LIMITS):
    """The binding [[spec]] rows of one converter in the limits file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path} cannot be read: {error}") from None
    rows = []
    for row in data.get("spec", []):
        if row.get("cell") != cell or row.get("stretch") or not ({"max", "min"} & set(row)):
            continue
        bench, _, figure = str(row.get("figure", "")).partition(".")
        if bench != short_of(cell) or figure not in FIGURES:
            raise SizingError(f"{path}: spec row {row.get('name')} of {cell} names {row.get('figure')!r}, "
                              f"which is no figure of benches/{short_of(cell)}.sp that the loop reads")
        rows.append(row)
    return rows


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


def deck_of(cell):
    """The converter's deck: its seed and its body, title line dropped and the kit's path filled in."""
    path = BENCHES / f"{short_of(cell)}.sp"
    if not path.is_file():
        raise SizingError(f"{path} does not exist")
    text = path.read_text()
    seed = re.search(r"random\.Random\((\d+)\)", text)
    if seed is None:
        raise SizingError(f"{path} does not state the seed of its vectors")
    body = text.split("\n", 1)[1].replace("$PDK_ROOT", str(tech.kit_root().parent))
    return int(seed.group(1)), body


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


def configuration(cell, entry, limits):
    lines = [f"include = {toml_value(str(Path(limits).resolve()))}", "", "[library]",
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
    """What every point of one converter shares."""
    body: str
    rows: list
    entry: dict
    corners: list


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
        spice.write_text(schematic.write(build.CONVERTERS[cell], devices))
    except sizes.SizeError as error:
        raise PointError(f"no schematic: {error}") from None
    config = folder / "signoff" / "point.toml"
    config.parent.mkdir()
    config.write_text(configuration(cell, setting.entry, characterise.LIMITS))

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


def figures_of(text, where, corner):
    """Every figure of the deck, as printed; one missing, garbled, printed twice or not finite fails."""
    found = {}
    missing = []
    for name in FIGURES:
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
    """The converter's deck at one corner on the extracted netlist, in its own folder."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PointError(f"{corner.name}: no extracted netlist {netlist}")
    head = [f"* imshift size: {title} at {corner.name}", characterise.header(corner), ".option seed=1",
            f".param vdd={corner.vdd:g}", f".param vddh={corner.vddh:g}", f".include {netlist.resolve()}"]
    try:
        text, where = characterise.simulate("\n".join(head) + "\n" + setting.body, folder)
    except characterise.CharError as error:
        raise PointError(f"{corner.name}: {error}") from None
    return figures_of(text, where, corner)


def judge(figures, rows):
    """Reasons to reject a point: its lowest input supply above the bar, or a spec row broken, at a corner."""
    reasons = []
    for corner, found in figures.items():
        lowest = found["vddl_min_mv"]
        if lowest > VDDL_BAR_MV:
            reasons.append(f"lowest input supply {lowest:g} mV at {corner}, above {VDDL_BAR_MV} mV")
        for row in rows:
            if "corners" in row and corner not in row["corners"]:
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
           "figures": {}, "verdict": "failed", "reason": ""}
    try:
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
    """The kept row with the least PDP at tt; None when none is kept or tt was not run."""
    if RANK_AT not in corners:
        return None
    kept = [row for row in rows if row["verdict"] == "kept"]
    return min(kept, key=lambda row: row["figures"][RANK_AT]["pdp_aj"]) if kept else None


def cold_corner(corners):
    found = [corner for corner in corners if corner.name == COLD_FROM]
    return dataclasses.replace(found[0], name=COLD, temp=COLD_TEMP) if found else None


# the loop

def corner_record(corner):
    return {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "vddh": corner.vddh,
            "temp": corner.temp}


def size(names, axis_texts, corners, jobs=None, out=OUT, command="imshift size", log=print):
    """Every point of each converter's grid over `jobs` workers, then the chosen point at ss and -40 C.
    Writes out/SHORT/results.json for each converter and returns {cell: results}."""
    started = time.monotonic()
    cells = converters(names)
    tables = [sizes.load(cell) for cell in cells]
    replaced = axes(tables, axis_texts)
    if shutil.which("signoff") is None:
        raise SizingError("signoff is not on the PATH")
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    template = template_.load()
    pad_metal = checks.pad_edge_metal(template.pad)

    settings, plans, results = {}, [], {}
    for table in tables:
        cell = table.cell
        seed, body = deck_of(cell)
        settings[cell] = Setting(body, spec_rows(cell), cell_entry(cell), list(corners))
        grid = grid_of(table, replaced[cell])
        folder = Path(out) / short_of(cell)
        points = points_of(grid)
        plans += [(Job(cell, table, point, folder / sizes.label(point)), index)
                  for index, point in enumerate(points)]
        results[cell] = {
            "cell": cell, "table": table.path.name, "grid": {key: list(values) for key, values in grid.items()},
            "seed": seed, "corners": [corner_record(corner) for corner in corners], "bar_mv": VDDL_BAR_MV,
            "spec_rows": [row["name"] for row in settings[cell].rows], "command": command, "jobs": jobs,
            "points": len(points), "rows": [None] * len(points)}
    log(f"imshift: size {', '.join(cells)}: {len(plans)} points at "
        f"{', '.join(corner.name for corner in corners)}, {jobs} jobs", flush=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        try:
            futures = {pool.submit(measure, job, settings[job.cell], template, pad_metal): (job, index)
                       for job, index in plans}
            for future in as_completed(futures):
                job, index = futures[future]
                row = future.result()
                results[job.cell]["rows"][index] = row
                log(f"imshift: size {job.cell} {row['label']} {row['verdict']}, "
                    f"{time.monotonic() - started:.0f} s so far", flush=True)

            cold = cold_corner(corners)
            colds = {}
            for cell, result in results.items():
                chosen = choose(result["rows"], [corner.name for corner in corners])
                result["chosen"] = chosen["label"] if chosen else None
                result["cold"] = None
                if chosen and cold:
                    colds[cell] = pool.submit(run_corner, settings[cell], cold, chosen["netlist"],
                                              Path(chosen["folder"]) / cold.name, f"{cell} {chosen['label']}")
            for cell, future in colds.items():
                try:
                    results[cell]["cold"] = {"corner": corner_record(cold), "figures": future.result(), "reason": ""}
                except PointError as error:
                    results[cell]["cold"] = {"corner": corner_record(cold), "figures": None, "reason": str(error)}
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    seconds = time.monotonic() - started
    for cell, result in results.items():
        result["wall_s"] = round(seconds, 1)
        path = Path(out) / short_of(cell) / "results.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1) + "\n")
        log(f"imshift: wrote {path}")
    return results


def saved(cell, out=OUT):
    """The last results of a converter from out/SHORT/results.json; None when it was never run."""
    path = Path(out) / short_of(cell) / "results.json"
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} cannot be read: {error}") from None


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
    return ", ".join(f"{key} {schematic.number(value)} um" for key, value in point.items())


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
        cells = [schematic.number(row["point"][key]) for key in keys]
        for corner in corners:
            figures = row["figures"].get(corner, {})
            cells += [number(figure, figures.get(figure)) for figure, _ in SHORT_COLUMNS]
        cells += [row["verdict"], plain(row["reason"])]
        lines.append(cells)
    legend = ("Columns: sizes in um; rise, fall and PDP in ps and aJ; energy in fJ; vddl, the lowest input "
              "supply, in mV; s0 and s1, the static current with A low and high, in nA.")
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
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Axis", "     - Values (um)"]
    for key, values in grid.items():
        lines += [f"   * - {key}", f"     - {', '.join(schematic.number(value) for value in values)}"]
    return "\n".join(lines)


def section(cell, result, out):
    lines = [heading(cell, "-"), ""]
    if result is None:
        return lines + [f"{cell} has not been run yet, so {Path(out) / short_of(cell)} holds no results.", ""]

    corners = result["corners"]
    names = [corner["name"] for corner in corners]
    counts = {verdict: sum(row["verdict"] == verdict for row in result["rows"])
              for verdict in ("kept", "rejected", "failed")}
    corner_text = listing(f"{corner['name']} (VDD {corner['vdd']:.2f} V, VDDH {corner['vddh']:.2f} V, "
                          f"{corner['temp']:g} C)" for corner in corners)
    lines += [
        f"The grid below was swept, and every other device keeps its size in "
        f"src/imshift/cells/{result['table']}. The deck's vectors are seed {result['seed']}. Verdicts are taken "
        f"at the corners run, {corner_text}, and the spec rows checked were {listing(result['spec_rows'])}.",
        "",
        grid_table(result["grid"]),
        "",
        f"The run was ``{result['command']}`` with {result['jobs']} jobs. It covered {result['points']} points "
        f"in {duration(result['wall_s'])}, of which {counts['kept']} were kept, {counts['rejected']} rejected "
        f"and {counts['failed']} failed.",
        "",
        point_table(result),
        "",
    ]

    chosen = next((row for row in result["rows"] if row["label"] == result["chosen"]), None)
    if RANK_AT not in names:
        return lines + [f"No point is chosen, because {RANK_AT} was not among the corners run and the points "
                        f"are ranked on their PDP at {RANK_AT}.", ""]
    if chosen is None:
        return lines + ["No point was kept, so none is chosen.", ""]

    beside = "".join(f", against {number('pdp_aj', chosen['figures'][name]['pdp_aj'])} aJ at {name}"
                     for name in names if name != RANK_AT)
    lines += [f"The chosen point is {sizes_text(chosen['point'])}. It has the least PDP at {RANK_AT} of the "
              f"kept points ({number('pdp_aj', chosen['figures'][RANK_AT]['pdp_aj'])} aJ{beside}), and its "
              f"folder is {chosen['folder']}.", ""]
    table_rows = [(name, chosen["figures"][name]) for name in names]
    cold = result.get("cold")
    if cold is None:
        lines += [f"The chosen point was not run at {COLD_FROM} and {COLD_TEMP:g} C, because {COLD_FROM} was not "
                  "among the corners run.", ""]
    elif cold["figures"] is None:
        lines += [f"Its run at {COLD_FROM} and {COLD_TEMP:g} C ({COLD}) failed ({plain(cold['reason'])}).", ""]
    else:
        table_rows.append((COLD, cold["figures"]))
        lowest = cold["figures"]["vddl_min_mv"]
        over = f", above the {result['bar_mv']} mV bar" if lowest > result["bar_mv"] else ""
        lines += [f"At {COLD_FROM} and {COLD_TEMP:g} C ({COLD}), a study condition that ranks and rejects "
                  f"nothing, its lowest input supply is {lowest:g} mV{over}.", ""]
    lines += [chosen_table(table_rows), ""]
    return lines


def page(results, out=OUT):
    """doc/sizing.rst from the results just run, {cell: results}; other converters from their saved results."""
    lines = [
        ".. Generated by `imshift size` (src/imshift/sizing.py); do not edit.",
        "",
        heading("Sizing", "="),
        "",
        "The sizing loop sweeps each converter over a grid of device sizes. Each point is drawn and checked at "
        "the pad edge in its own folder, extracted by ``signoff extract`` and checked by the kit's DRC deck. The "
        "converter's deck (benches/dvf4.sp or benches/std.sp) then runs on the extracted netlist at each "
        "corner, with the same models, seed and supplies as in signoff. One difference remains: the deck's driver "
        "sg13g2_inv_4 is the kit's schematic netlist here, where signoff simulates its extracted layout.",
        "",
        "A point fails when any step fails or the deck leaves a figure missing or unreadable. A point is "
        f"rejected when its lowest input supply is above {VDDL_BAR_MV} mV at a corner, 50 mV inside the "
        "specification's 900 mV, or when it breaks a spec row of signoff/imshift.limits.toml. Of the kept points "
        f"the one with the least PDP at {RANK_AT} is chosen, and it is run once more at {COLD_FROM} and "
        f"{COLD_TEMP:g} C, where a cold hv NMOS makes the ratioed fall hardest. Figures of a corner that was not "
        "run are left blank.",
        "",
    ]
    for cell in build.CONVERTERS:
        result = results[cell] if cell in results else saved(cell, out)
        lines += section(cell, result, out)
    return "\n".join(lines)
