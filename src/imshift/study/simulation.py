"""Our decks on the study's cells, run by ngspice, and the figures they print."""
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import characterise, decks
from .common import DOWN, DOWN_KIT, DOWN_PADRES, FIGURES, TOPOLOGIES, StudyError

# Every transient of sg13g2_LevelDown with its protection stops in a diode (doc/down.rst), so that
# row runs the supply deck's operating points alone, cut where the search starts.
SEARCH_START = "* lowest core supply"

# our run of a deck must give signoff's figure within this share
AGREEMENT = 0.01


# decks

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


def dc_only(body):
    """A supply deck's body without its lowest-supply search, which starts at SEARCH_START and ends
    before .endc."""
    start = body.find(SEARCH_START)
    end = body.find(".endc", start)
    if start < 0 or end < 0:
        raise StudyError(f"the deck has no search that starts with {SEARCH_START!r} before its .endc")
    return body[:start] + body[end:]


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
