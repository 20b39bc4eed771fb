"""The convergence table of the transient settings, doc/benches.rst: each kind of deck and the
characteriser's transients, run at the reference setting and at candidate settings on every
converter's extracted netlist at tt and ss, every figure set beside the reference's."""
import importlib.util
import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from . import build, characterise, decks, study, tech
from .transient import Transient, TransientError

OUT = Path("build/converge")
PAGE = Path("doc/benches.rst")
DECK_SCRIPT = Path("benches/converter_deck.py")
COMMAND = "imshift converge (make converge)"

REFERENCE = Transient(1, 1, trtol=1)
OLD_DECKS = Transient(10, 10)
OLD_CHARACTERISER = Transient(1)
DECK_CANDIDATES = (
    Transient(1, 20, trtol=1, chgtol=1e-16),
    Transient(1, 50, trtol=1, chgtol=1e-16),
    Transient(1, 100, trtol=1, chgtol=1e-16),
    Transient(1, 200, trtol=1, chgtol=1e-16),
    Transient(1, 50, trtol=1),
    Transient(1, 50, trtol=1, chgtol=1e-16, method="gear"),
)
CHARACTERISER_CANDIDATES = (
    Transient(1, trtol=1, chgtol=1e-16),
    Transient(1, 2, trtol=1, chgtol=1e-16),
    Transient(1, 5, trtol=1, chgtol=1e-16),
    Transient(1, 10, trtol=1, chgtol=1e-16),
    Transient(1, 20, trtol=1, chgtol=1e-16),
    Transient(1, 50, trtol=1, chgtol=1e-16),
    Transient(1, 100, trtol=1, chgtol=1e-16),
    Transient(1, 20, trtol=0.3, chgtol=1e-16),
    Transient(1, 20, trtol=0.1, chgtol=1e-16),
    Transient(1, 50, trtol=0.1, chgtol=1e-16),
    Transient(1, 20, trtol=0.1, chgtol=1e-16, method="gear"),
)

# an admissible setting keeps every figure this close to the reference's
DELAY_PS = 1.0
ENERGY_SHARE = 0.005

SECTIONS = {
    "pdp": "The paper's bench",
    "supply": "The lean supply deck",
    "enable": "The enable cell's supply deck",
    "down_pdp": "The level-down shifter's bench",
    "down_supply": "The level-down shifter's supply deck",
    "characteriser": "The characteriser's transients",
}
DECK_SECTIONS = tuple(section for section in SECTIONS if section != "characteriser")
# the characteriser's grid points in the table: the four corners of the slew and load grid and one inside
CHARACTERISER_POINTS = ((0, 0), (0, 5), (5, 0), (5, 5), (2, 2))


class ConvergeError(RuntimeError):
    """A run of the table failed, or a figure is missing or unreadable."""


# figures and the pick

def figure_kind(name):
    """delay (a time, held within DELAY_PS), energy (energy, power, PDP or charge, held within
    ENERGY_SHARE), supply (a lowest supply, held equal) or static (an operating point, held equal)."""
    if name.endswith("_ps"):
        return "delay"
    if name.endswith(("_fj", "_pj", "_uw", "_aj", "_pf")):
        return "energy"
    if name in ("vddl_min_mv", "vdd_min_mv"):
        return "supply"
    return "static"


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConvergeError(f"{where}: {value!r} is not a finite number")
    return value


@dataclass
class Outcome:
    """A setting's runs of one section: its one-core time, its figures {(unit, corner, figure): value}
    (None where a run did not print one) and how many runs shared the cores."""
    setting: Transient
    seconds: float
    figures: dict
    workers: int = 1


def misses(outcome, reference):
    """What keeps a setting from being admissible, one line a figure; empty for an admissible one."""
    found = []
    for key, wanted in reference.figures.items():
        where = " ".join(key)
        wanted = number(wanted, f"reference, {where}")
        if key not in outcome.figures or outcome.figures[key] is None:
            found.append(f"{where}: not printed")
            continue
        value = number(outcome.figures[key], f"{outcome.setting.label()}, {where}")
        kind = figure_kind(key[-1])
        if kind == "delay" and abs(value - wanted) > DELAY_PS:
            found.append(f"{where}: {value - wanted:+.2f} ps")
        elif kind == "energy" and abs(value - wanted) > ENERGY_SHARE * abs(wanted):
            found.append(f"{where}: {100 * (value - wanted) / abs(wanted):+.3f} %")
        elif kind in ("supply", "static") and value != wanted:
            found.append(f"{where}: {value:g} against {wanted:g}")
    return found


def largest(outcome, reference):
    """The largest difference from the reference of each kind: delay in ps, energy in %, and whether
    every lowest supply and every static figure is equal; a figure not printed counts as infinite."""
    delay, energy, supply, static = 0.0, 0.0, True, True
    for key, wanted in reference.figures.items():
        value = outcome.figures.get(key)
        kind = figure_kind(key[-1])
        if kind == "delay":
            delay = max(delay, math.inf if value is None else abs(value - wanted))
        elif kind == "energy":
            if value is None or (wanted == 0 and value != 0):
                energy = math.inf
            elif wanted != 0:
                energy = max(energy, 100 * abs(value - wanted) / abs(wanted))
        elif kind == "supply":
            supply = supply and value == wanted
        else:
            static = static and value == wanted
    return {"delay_ps": delay, "energy_pct": energy, "supply_equal": supply, "static_equal": static}


def pick(outcomes):
    """The fastest admissible setting's label, or the reference's where none is admissible;
    outcomes is {label: Outcome} and holds the reference's."""
    reference = outcomes.get(REFERENCE.label())
    if reference is None:
        raise ConvergeError("no reference run to judge the settings by")
    if not reference.figures:
        raise ConvergeError("the reference run printed no figure")
    admissible = [label for label, outcome in outcomes.items()
                  if label != REFERENCE.label() and not misses(outcome, reference)]
    if not admissible:
        return REFERENCE.label()
    return min(admissible, key=lambda label: (number(outcomes[label].seconds, f"time of {label}"), label))


# the runs

def converter_deck():
    """benches/converter_deck.py, which is no package, loaded from its path."""
    if not DECK_SCRIPT.is_file():
        raise ConvergeError(f"{DECK_SCRIPT} does not exist")
    spec = importlib.util.spec_from_file_location("converter_deck", DECK_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def in_use():
    """The settings that the decks and the characteriser are written with: {section: Transient}."""
    found = dict(converter_deck().SETTINGS)
    found["characteriser"] = characterise.TRANSIENT
    return found


def settings_of(section, current):
    """Every setting a section runs, the reference first: {label: Transient}."""
    old = OLD_CHARACTERISER if section == "characteriser" else OLD_DECKS
    candidates = CHARACTERISER_CANDIDATES if section == "characteriser" else DECK_CANDIDATES
    found = {}
    for setting in (REFERENCE, old, current, *candidates):
        found.setdefault(setting.label(), setting)
    return found


@dataclass(frozen=True)
class Run:
    section: str
    label: str
    unit: str          # converter's short name, or the characterised cell
    corner: str
    key: tuple = ()    # the characteriser's job key

    @property
    def folder(self):
        return OUT / "runs" / self.section / self.label / "_".join([self.unit, self.corner, *map(str, self.key)])


def deck_runs(section, settings, corners, writer):
    """(Run, deck text without its header) of one deck section at every setting and corner."""
    found = []
    for converter in decks.load().values():
        for kind in decks.KINDS:
            if writer.setting_kind(kind, converter.enable, converter.direction) != section:
                continue
            write = writer.WRITERS[kind]
            for label, setting in settings.items():
                text = write(converter.cell, converter.enable, converter.direction, transient=setting)
                body = study.adapt(text, converter.cell, build.CELLS[converter.cell].PORTS)
                found += [(Run(section, label, converter.short, corner.name, (kind,)), body) for corner in corners]
    return found


def execute_deck(run, corner, body, cells, converter, kit):
    started = time.monotonic()
    try:
        deck = study.deck_of(study.Job(run.unit, corner, corner.vdd, run.key[0]), body, f"imshift converge {run.label}")
        text, where = characterise.simulate(deck, run.folder, kit, {"cells.spice": cells})
    except characterise.CharError as error:
        raise ConvergeError(str(error)) from None
    seconds = time.monotonic() - started
    try:
        found = study.figures_of(text, where, run.key[0], converter.figures(run.key[0]))
    except study.StudyError as error:
        raise ConvergeError(str(error)) from None
    return seconds, {(run.unit, run.corner, name): value for name, value in found.items()}


def characteriser_jobs(corner):
    """The characteriser's jobs of the table at one corner: every capacitance run and the points of
    CHARACTERISER_POINTS of every arc and side state, of every cell with an input."""
    found = []
    for module in build.CELLS.values():
        cell = characterise.cell_of(module)
        if not cell.inputs:
            continue
        for job in characterise.jobs_of(cell, corner):
            if job.kind == "capacitance" or (job.key[0] == "arc" and tuple(job.key[-2:]) in CHARACTERISER_POINTS):
                found.append(job)
    return found


def point_name(job):
    if job.kind == "capacitance":
        return " ".join(["cap", *job.key[1:]])
    slew, load = job.cell.slews[job.key[-2]], job.cell.loads[job.key[-1]]
    return " ".join([f"{job.key[1]}-{job.key[2]}", *job.key[3:-2], f"slew {slew:g} ns", f"load {1000 * load:g} fF"])


def execute_characteriser(run, job, transient, kit):
    started = time.monotonic()
    try:
        result = characterise.execute(job, kit, transient, run.folder)
    except characterise.CharError as error:
        raise ConvergeError(str(error)) from None
    seconds = time.monotonic() - started
    name = point_name(job)
    if job.kind == "capacitance":
        figures = {f"{name} {edge}_pf": result[edge] for edge in ("rise", "fall")}
    else:
        figures = {}
        for edge in ("rise", "fall"):
            delay_ns, transition_ns, energy_pj = result[edge]
            figures.update({f"{name} {edge} delay_ps": 1000 * delay_ns,
                            f"{name} {edge} transition_ps": 1000 * transition_ns,
                            f"{name} {edge} energy_pj": energy_pj})
    return seconds, {(run.unit, run.corner, key): value for key, value in figures.items()}


def converge(sections, corners, workers=None, kit=tech.KIT, log=print):
    """Runs every setting of the sections; {section: {label: Outcome}}, also saved in OUT/SECTION.json."""
    writer = converter_deck()
    current = in_use()
    by_name = {corner.name: corner for corner in corners}
    table = decks.load()
    plan = []
    netlists = {}
    deck_sections = [section for section in sections if section != "characteriser"]
    if deck_sections:
        runs = [pair for section in deck_sections
                for pair in deck_runs(section, settings_of(section, current[section]), corners, writer)]
        drivers = sorted({name for _, body in runs for name in study.kit_cells_in(body)})
        shared = ""
        if drivers:
            try:
                extracted = study.extract(study.kit_reference(), drivers, OUT / "kit")
            except study.StudyError as error:
                raise ConvergeError(str(error)) from None
            shared = "".join(extracted[name] for name in drivers)
        for converter in table.values():
            path = characterise.EXTRACTED / f"{converter.cell}.spice"
            if not path.is_file():
                raise ConvergeError(f"{path} does not exist: run make extract first")
            netlists[converter.short] = shared + path.read_text()
        for run, body in runs:
            plan.append((run, execute_deck, (run, by_name[run.corner], body, netlists[run.unit], table[run.unit], kit)))
    if "characteriser" in sections:
        for label, setting in settings_of("characteriser", current["characteriser"]).items():
            for corner in corners:
                for job in characteriser_jobs(corner):
                    run = Run("characteriser", label, job.cell.name, corner.name, job.key)
                    plan.append((run, execute_characteriser, (run, job, setting, kit)))
    # the slowest runs first, so that the pool ends together
    plan.sort(key=lambda entry: (entry[0].label != REFERENCE.label(), entry[0].corner != "ss", entry[0].section))

    workers = workers or len(os.sched_getaffinity(0)) or 1
    started = time.monotonic()
    done = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(run, pool.submit(function, *arguments)) for run, function, arguments in plan]
        try:
            for count, (run, future) in enumerate(futures, start=1):
                done[run] = future.result()
                if count % 50 == 0 or count == len(futures):
                    log(f"imshift: converge {count} of {len(futures)} runs, {time.monotonic() - started:.0f} s so far",
                        flush=True)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    found = {}
    for section in sections:
        settings = settings_of(section, current[section])
        outcomes = {label: Outcome(setting, 0.0, {}, workers) for label, setting in settings.items()}
        for run, (seconds, figures) in done.items():
            if run.section == section:
                outcomes[run.label].seconds += seconds
                outcomes[run.label].figures.update(figures)
        found[section] = outcomes
        save(section, outcomes)
    return found


# saved results

def save(section, outcomes, folder=OUT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    entries = {label: {"setting": asdict(outcome.setting), "seconds": outcome.seconds, "workers": outcome.workers,
                       "figures": [[*key, value] for key, value in outcome.figures.items()]}
               for label, outcome in outcomes.items()}
    (folder / f"{section}.json").write_text(json.dumps(entries, indent=1))


def load(section, folder=OUT):
    path = Path(folder) / f"{section}.json"
    if not path.is_file():
        raise ConvergeError(f"{path} does not exist: run imshift converge --section {section} first")
    try:
        entries = json.loads(path.read_text())
        return {label: Outcome(Transient(**entry["setting"]), float(entry["seconds"]),
                               {tuple(item[:3]): item[3] for item in entry["figures"]}, int(entry["workers"]))
                for label, entry in entries.items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, IndexError, TransientError) as error:
        raise ConvergeError(f"{path} cannot be read: {error!r}") from None


# the page

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def shown(name, value):
    """A figure as the table prints it; a figure not printed is a dash."""
    if value is None:
        return "--"
    kind = figure_kind(name)
    if kind == "delay":
        return f"{value:.2f}"
    if kind == "supply":
        return f"{value:.0f}"
    return f"{value:.5g}"


def difference(value):
    return "none printed" if value == math.inf else f"{value:.2f}" if value < 100 else f"{value:.3g}"


def verdict(label, chosen, outcome, reference):
    if label == REFERENCE.label():
        return "chosen (no candidate admissible)" if chosen == label else "reference"
    found = misses(outcome, reference)
    if not found:
        return "chosen" if label == chosen else "admissible"
    if len(found) == 1:
        return f"refused: {found[0]}"
    return f"refused: {len(found)} figures out of bounds, the first {found[0]}"


def candidates_table(outcomes, chosen):
    reference = outcomes[REFERENCE.label()]
    rows = []
    for label, outcome in sorted(outcomes.items(), key=lambda item: item[1].seconds):
        worst = largest(outcome, reference)
        rows.append([outcome.setting.describe(), difference(worst["delay_ps"]), difference(worst["energy_pct"]),
                     "yes" if worst["supply_equal"] else "no", "yes" if worst["static_equal"] else "no",
                     f"{outcome.seconds:.0f}", verdict(label, chosen, outcome, reference)])
    return list_table(["Setting", "Largest delay difference (ps)", "Largest energy difference (%)",
                       "Lowest supply equal", "Static figures equal", "One-core time (s)", "Verdict"],
                      rows, [24, 10, 10, 8, 8, 8, 32])


def figures_table(outcomes, chosen, old):
    reference = outcomes[REFERENCE.label()]
    rows = []
    for key in sorted(reference.figures, key=lambda key: (key[0], key[1] != "tt", key[1])):
        name = key[-1]
        rows.append([key[0], key[1], name.replace("_", r"\_"),
                     *(shown(name, outcomes[label].figures.get(key)) for label in (old, chosen, REFERENCE.label()))])
    return list_table(["Converter", "Corner", "Figure", "Old", "Chosen", "Reference"], rows)


def characteriser_table(outcomes, chosen, old):
    """The largest differences from the reference of each cell and corner, old and chosen."""
    reference = outcomes[REFERENCE.label()]
    units = sorted({key[:2] for key in reference.figures}, key=lambda unit: (unit[0], unit[1] != "tt", unit[1]))
    rows = []
    for unit in units:
        part = Outcome(reference.setting, 0.0, {key: value for key, value in reference.figures.items()
                                                 if key[:2] == unit})
        row = [unit[0], unit[1], str(len(part.figures))]
        for label in (old, chosen):
            worst = largest(outcomes[label], part)
            row += [difference(worst["delay_ps"]), difference(worst["energy_pct"])]
        rows.append(row)
    return list_table(["Cell", "Corner", "Figures", "Old: delay (ps)", "Old: energy (%)", "Chosen: delay (ps)",
                       "Chosen: energy (%)"], rows)


def old_label(section):
    return (OLD_CHARACTERISER if section == "characteriser" else OLD_DECKS).label()


def page(results, current, corners):
    """doc/benches.rst from the saved outcomes of every section: {section: {label: Outcome}}."""
    chosen = {section: pick(outcomes) for section, outcomes in results.items()}
    lines = [
        f".. Generated by {COMMAND} from its runs in {OUT}; do not edit.",
        "",
        "Transient settings of the benches",
        "=================================",
        "",
        "Every deck of the converters and every transient of the characteriser runs with the setting "
        "that this table chooses for its kind. Each setting is run on the extracted netlist of every "
        f"converter at {' and '.join(corner.name for corner in corners)}, beside the reference, "
        f"a run at {REFERENCE.describe()}. A setting is admissible where every delay and transition lies "
        f"within {DELAY_PS:g} ps of the reference, every energy, power, power-delay product and charge "
        f"within {100 * ENERGY_SHARE:g} %, and every lowest supply and static figure is equal. Of the "
        "admissible settings the one of least one-core time is chosen; where none is admissible, the "
        "reference's own setting is used.",
        "",
        "The settings are written once, in SETTINGS of ``benches/converter_deck.py``, which writes every "
        "converter's decks, and in TRANSIENT of ``src/imshift/characterise.py``. A cap set by input slew "
        "and load is the characteriser's own rule (step_ps): a fifth of the input's full ramp, at most "
        f"{characterise.STEP_PS_PER_FF:g} ps a fF of load, between {characterise.MIN_STEP_PS:g} and "
        f"{characterise.MAX_STEP_PS:g} ps. The characteriser's part runs every capacitance run and, of "
        "every arc and side state, the four corners of the slew and load grid and the point of slew "
        f"{characterise.SLEWS_NS[2]:g} ns and load {1000 * characterise.LOADS_PF[2]:g} fF, not the whole grid.",
        "",
        f"Runs: ``{COMMAND}`` on the netlists in ``{characterise.EXTRACTED}`` (``make extract``), the kit's "
        "drivers and loads as ``signoff extract signoff/kitref.toml`` writes them, vectors of seed 1, one "
        "ngspice thread a run and as many runs at a time as the table below gives. A one-core time is the "
        "sum of the wall times of a setting's runs of one kind, so times compare within a kind.",
        "",
        "Chosen settings",
        "---------------",
        "",
    ]
    rows = []
    for section, outcomes in results.items():
        label = chosen[section]
        use = current[section].label()
        rows.append([SECTIONS[section], outcomes[label].setting.describe(),
                     "yes" if use == label else f"no: {current[section].describe()}",
                     *(f"{outcomes[name].seconds:.0f}" for name in (old_label(section), label, REFERENCE.label())),
                     str(outcomes[label].workers)])
    lines += [list_table(["Deck kind", "Chosen setting", "In use", "One-core time, old (s)", "Chosen (s)",
                          "Reference (s)", "Runs at a time"], rows, [18, 28, 14, 10, 10, 10, 10]), ""]
    for section, outcomes in results.items():
        title = SECTIONS[section]
        lines += [title, "-" * len(title), "", candidates_table(outcomes, chosen[section]), ""]
        if section == "characteriser":
            lines += ["The largest differences from the reference of each cell, old and chosen:", "",
                      characteriser_table(outcomes, chosen[section], old_label(section)), ""]
        else:
            lines += ["Every figure at the old setting, the chosen one and the reference:", "",
                      figures_table(outcomes, chosen[section], old_label(section)), ""]
    return "\n".join(lines)
