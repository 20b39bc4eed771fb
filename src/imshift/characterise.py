"""Characterisation of the slices: ngspice in batch mode on the netlists that
`signoff extract` writes, at each corner of the specification.

Each run has its own folder and one ngspice thread; runs are spread over the
cores. Every figure a run prints is required: a missing netlist, a failed
measure, a line that cannot be read or an output that does not settle ends in
CharError, never in a zero.
"""
import json
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import config, tech
from .config import Corner
from .transient import Transient

EXTRACTED = Path("build/extracted")
RUNS = Path("build/char/runs")
RESULTS = Path("build/char")

# the grid: input transition (ns, between the slew thresholds) and output load (pF)
SLEWS_NS = (0.02, 0.05, 0.1, 0.2, 0.5, 1.0)
LOADS_PF = (0.002, 0.005, 0.01, 0.02, 0.05, 0.1)
SLEW_LOW, SLEW_HIGH = 0.1, 0.9   # slew thresholds, as the kit's I/O Liberty
DELAY_AT = 0.5                   # delay thresholds, share of each pin's swing
SETTLED = 0.02                   # an output within 2 % of its rail at a window's end has settled
CAP_SLEW_NS = 0.1                # input edge of the capacitance runs
MAX_STEP_PS = 20
# The step also resolves the output's edge, which the input's slew does not bound, by the load: at
# 20 ps, imshift_pass's fall at 0.5 ns input slew measured 63.4 ps into 2 fF against 56.4 ps at
# 5 ps, and 75.1 against 70.8 ps into 5 fF; 12 ps into 5 fF gave 72.2 ps.
STEP_PS_PER_FF = 2
MIN_STEP_PS = 2
# transient settings of every run, chosen by the convergence table in doc/benches.rst (imshift
# converge); a cap of None is set by step_ps from the input's slew and the load
TRANSIENT = Transient(1, 20, trtol=0.1, chgtol=1e-16)
# between grid points the tables must agree with ngspice as the arcs check asks at them
BETWEEN_SHARE, BETWEEN_NS = 0.05, 0.002


class CharError(RuntimeError):
    """A characterisation run failed or printed something that cannot be read."""


def corners(path=config.CONFIG, root="."):
    """The corners of the library's configuration and the files it includes, with their supplies,
    temperature and Liberty path."""
    try:
        return config.corners(path, root)
    except config.ConfigError as error:
        raise CharError(str(error)) from None


def header(corner, kit=tech.KIT):
    """Model sections, temperature and supplies of one corner, as the kit's ngspice files name them."""
    models = tech.kit_root(kit) / "libs.tech" / "ngspice" / "models"
    if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
        raise CharError(f"corner {corner.name}: process {corner.process!r} is not one of the kit's")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {models}/cornerDIO.lib dio_{corner.process}",
        f".temp {corner.temp:g}",
    ]
    return "\n".join(lines)


# the function of an output, in Liberty syntax: names, !, &, | and parentheses

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|()]))")


def evaluate(function, state):
    """Value (0 or 1) of a Liberty function for a dict of input levels."""
    text = ""
    position = 0
    while position < len(function):
        match = TOKEN.match(function, position)
        if not match or match.end() == position:
            raise CharError(f"function {function!r} cannot be read at {function[position:]!r}")
        name, operator = match.groups()
        if name:
            if name not in state:
                raise CharError(f"function {function!r} names {name}, which is no input")
            text += f" {bool(state[name])} "
        else:
            text += {"!": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")"}[operator]
        position = match.end()
    try:
        return int(bool(eval(text, {"__builtins__": {}}, {})))  # only True, False and operators remain
    except SyntaxError:
        raise CharError(f"function {function!r} cannot be read") from None


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: dict    # pin: rail
    outputs: dict   # pin: (rail, function)
    role: str
    enable: str = None
    direction: str = "LH"   # level_shifter_type: LH up, HL down
    latch: dict = None      # a latch's enable and data_in pins
    slews: tuple = SLEWS_NS
    loads: tuple = LOADS_PF


def cell_of(module):
    latch = getattr(module, "LATCH", None)
    return Cell(module.NAME, module.PORTS, dict(module.INPUTS), dict(module.OUTPUTS), module.ROLE,
                getattr(module, "ENABLE", None), getattr(module, "DIRECTION", "LH"), dict(latch) if latch else None,
                tuple(getattr(module, "SLEWS_NS", SLEWS_NS)), tuple(getattr(module, "LOADS_PF", LOADS_PF)))


def states(cell):
    """Every input state of a cell, as dicts, in a fixed order."""
    pins = list(cell.inputs)
    return [dict(zip(pins, levels)) for levels in product((0, 1), repeat=len(pins))]


def arcs(cell):
    """(input, output, sense, side states) for every input that can move an output."""
    found = []
    for output, (_, function) in cell.outputs.items():
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            sides, senses = [], set()
            for levels in product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = evaluate(function, {**side, pin: 0})
                high = evaluate(function, {**side, pin: 1})
                if low != high:
                    sides.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if sides:
                if len(senses) != 1:
                    raise CharError(f"{cell.name}: {pin} to {output} is not unate")
                found.append((pin, output, senses.pop(), sides))
    return found


def netlist(cell, folder=EXTRACTED):
    """The extracted netlist and its port order, which must be the cell's."""
    path = Path(folder) / f"{cell.name}.spice"
    if not path.is_file():
        raise CharError(f"{path} does not exist: run signoff extract (make extract) first")
    match = re.search(rf"^\.subckt {re.escape(cell.name)} (.*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharError(f"{path} has no .subckt {cell.name}")
    ports = tuple(match.group(1).split())
    if ports != cell.ports:
        raise CharError(f"{path} has ports {' '.join(ports)}, not {' '.join(cell.ports)}")
    return path.resolve()


# decks

def supplies(corner):
    return "\n".join([f"VVDD VDD 0 {corner.vdd:g}", f"VVDDH VDDH 0 {corner.vddh:g}", "VVSS VSS 0 0"])


def deck_head(title, cell, corner, path, levels, switching=None, waveform=None, kit=tech.KIT, transient=None):
    """Title, models, the netlist, supplies, input sources, the cell and the transient's options."""
    option = (transient or TRANSIENT).option()
    return [f"* imshift characterisation: {title}", header(corner, kit), f".include {path}", supplies(corner),
            *sources(cell, corner, levels, switching, waveform), f"XDUT {' '.join(cell.ports)} {cell.name}",
            *([option] if option else [])]


def ramp(rise_start, fall_start, swing, slew_ns):
    """PWL of one rising then one falling input edge, a straight ramp whose slew is slew_ns."""
    full = slew_ns / (SLEW_HIGH - SLEW_LOW)
    points = [(0, 0), (rise_start, 0), (rise_start + full, swing), (fall_start, swing), (fall_start + full, 0)]
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def window_ns(slew_ns, load_pf):
    """Time left for each edge to settle, in whole ns; generous, since a slow keeper output needs it."""
    return float(math.ceil(2.0 + 2.0 * slew_ns / (SLEW_HIGH - SLEW_LOW) + 250.0 * load_pf))


def tran(stop_ns, cap_ps, transient=None):
    """The transient to stop_ns; cap_ps caps the step where the setting has no cap of its own."""
    return (transient or TRANSIENT).tran(f"{stop_ns:.6g}n", cap_ps)


def step_ps(slew_ns, load_pf=None):
    """The step cap of a run: a fifth of the input's full ramp, and with a load, STEP_PS_PER_FF a fF."""
    full_ps = 1000 * slew_ns / (SLEW_HIGH - SLEW_LOW)
    by_load = MAX_STEP_PS if load_pf is None else 1000 * load_pf * STEP_PS_PER_FF
    return max(MIN_STEP_PS, min(MAX_STEP_PS, full_ps / 5, by_load))


def sources(cell, corner, levels, switching=None, waveform=None):
    lines = []
    for pin, rail in cell.inputs.items():
        if pin == switching:
            lines.append(f"V{pin} {pin} 0 {waveform}")
        else:
            lines.append(f"V{pin} {pin} 0 {corner.rail(rail) * levels[pin]:g}")
    return lines


def point_deck(cell, corner, path, pin, output, sense, side, slew_ns, load_pf, kit=tech.KIT, transient=None):
    """One grid point: the input rises, then falls; delay, transition and supply energy of each output edge."""
    vin = corner.rail(cell.inputs[pin])
    vout = corner.rail(cell.outputs[output][0])
    start = 0.5
    window = window_ns(slew_ns, load_pf)
    fall_start = start + window
    stop = start + 2 * window
    end = stop + 0.5  # the last window closes before the run ends
    first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    lines = [
        *deck_head(f"{cell.name} {pin} to {output} at {corner.name}, side {side}, slew {slew_ns} ns, "
                   f"load {load_pf} pF", cell, corner, path, side, pin, ramp(start, fall_start, vin, slew_ns), kit,
                   transient),
        f"CLOAD {output} 0 {load_pf:g}p",
        ".control",
        "set num_threads=1",
        tran(end, step_ps(slew_ns, load_pf), transient),
    ]
    # Each edge is measured inside its own window, and the output's edge is its last crossing of
    # each level there: a kick that the input's edge couples onto the output first is not taken for
    # the edge (at tt, a 25 ps EN ramp lifts imshift_dvf4en's X to 0.44 V, over 10 % of VDDH, before
    # X rises; at ss EN's fall pulls X under 90 % of VDDH for a moment before X falls).
    for edge, (a, b) in (("rise", (start, fall_start)), ("fall", (fall_start, stop))):
        lines += edge_measures(pin, edge, output, first if edge == "rise" else second, vin, vout, a, b)
    names = EDGE_NAMES
    lines += [f'echo "result {name} $&{name}"' for name in names]
    lines += ['echo "result done 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n", names, window


def edge_measures(pin, edge, output, out_edge, vin, vout, begin, end):
    """Measures of one output edge in its window (ns): delay, transition, supply charge and the
    output's level at the window's end, each named by the output's edge."""
    window_of = f"from={begin:.6g}n to={end:.6g}n"
    low, high = SLEW_LOW * vout, SLEW_HIGH * vout
    first_level, last_level = (low, high) if out_edge == "rise" else (high, low)
    return [
        f"meas tran tin_{out_edge} when v({pin})={DELAY_AT * vin:g} {edge}=1 {window_of}",
        f"meas tran tmid_{out_edge} when v({output})={DELAY_AT * vout:g} {out_edge}=LAST {window_of}",
        f"meas tran tfirst_{out_edge} when v({output})={first_level:g} {out_edge}=LAST {window_of}",
        f"meas tran tlast_{out_edge} when v({output})={last_level:g} {out_edge}=LAST {window_of}",
        f"let delay_{out_edge} = tmid_{out_edge} - tin_{out_edge}",
        f"let transition_{out_edge} = tlast_{out_edge} - tfirst_{out_edge}",
        f"meas tran qvdd_{out_edge} integ i(vvdd) {window_of}",
        f"meas tran qvddh_{out_edge} integ i(vvddh) {window_of}",
        f"meas tran end_{out_edge} find v({output}) at={end:.6g}n",
    ]


EDGE_NAMES = [f"{kind}_{edge}" for edge in ("rise", "fall") for kind in ("delay", "transition", "qvdd", "qvddh", "end")]


def capacitance_deck(cell, corner, path, pin, side, kit=tech.KIT, transient=None):
    """The input rises, then falls, with no load; charge drawn from its source over each edge."""
    vin = corner.rail(cell.inputs[pin])
    start, window = 0.5, 5.0
    lines = [
        *deck_head(f"{cell.name} capacitance of {pin} at {corner.name}, side {side}", cell, corner, path, side,
                   pin, ramp(start, start + window, vin, CAP_SLEW_NS), kit, transient),
        ".control",
        "set num_threads=1",
        tran(start + 2 * window + 0.1, MAX_STEP_PS, transient),
        f"meas tran q_rise integ i(v{pin.lower()}) from={start:.6g}n to={start + window:.6g}n",
        f"meas tran q_fall integ i(v{pin.lower()}) from={start + window:.6g}n to={start + 2 * window:.6g}n",
        'echo "result q_rise $&q_rise"',
        'echo "result q_fall $&q_fall"',
        'echo "result done 1"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["q_rise", "q_fall"]


def leakage_deck(cell, corner, path, kit=tech.KIT):
    """An operating point in every input state; the current each supply and each input's source delivers."""
    all_states = states(cell)
    lines = [
        *deck_head(f"{cell.name} leakage at {corner.name}", cell, corner, path, all_states[0], kit=kit),
        ".control",
        "set num_threads=1",
    ]
    names = []
    for index, state in enumerate(all_states):
        for pin, level in state.items():
            lines.append(f"alter v{pin.lower()} dc = {corner.rail(cell.inputs[pin]) * level:g}")
        lines.append("op")
        for source in ("vdd", "vddh", *(pin.lower() for pin in cell.inputs)):
            lines += [f"let i{source}_{index} = i(v{source})", f'echo "result i{source}_{index} $&i{source}_{index}"']
            names.append(f"i{source}_{index}")
    lines += ['echo "result done 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n", names, all_states


# runs

RESULT = re.compile(r"^result (\w+) ?(.*)$", re.MULTILINE)


def parse(text, names, where, optional=()):
    """The figures a deck echoed; every name must be there, once, as a number, except that a measure
    named in optional may fail and is then left out."""
    found = {}
    for name, value in RESULT.findall(text):
        value = value.strip()
        if name in found:
            raise CharError(f"{where}: result {name} printed twice")
        if name == "done":
            found[name] = value
            continue
        try:
            number = float(value)
        except ValueError:
            if value == "" and name in optional:
                continue
            if value == "":
                raise CharError(f"{where}: measure {name} failed") from None
            raise CharError(f"{where}: result {name} = {value!r} is not a number") from None
        if number != number or number in (float("inf"), float("-inf")):
            raise CharError(f"{where}: result {name} = {value!r} is not a finite number")
        found[name] = number
    if found.get("done") != "1":
        raise CharError(f"{where}: the deck did not run to its end")
    missing = [name for name in names if name not in found and name not in optional]
    if missing:
        raise CharError(f"{where}: measure {', '.join(missing)} failed")
    return {name: found[name] for name in names if name in found}


# ngspice can abort a transient with "timestep too small" on the very point where it stops, after
# every window of the run has been simulated (seen with step caps of 4 and 5 ps, on imshift_dvf4 at
# tt, at some stop times and not others). Such a run is made once more with its stop this much later;
# a second failure, or one before the stop, fails the run.
STOP_NUDGE_NS = 0.0137
TRAN = re.compile(r"^tran (\S+) (\S+)n 0 (\S+)$", re.MULTILINE)
STUCK = re.compile(r"Timestep too small; time = (\S+),")


def stuck_at_stop(deck, log_text):
    """Whether ngspice stopped with "timestep too small" at the transient's stop time."""
    found, stuck = TRAN.search(deck), STUCK.search(log_text)
    if not found or not stuck:
        return False
    try:
        return abs(float(stuck.group(1)) - float(found.group(2)) * 1e-9) < 1e-15
    except ValueError:
        return False


def run(deck, names, folder, kit=tech.KIT, optional=()):
    """ngspice -b on one deck in its own folder, one thread; the figures it printed."""
    try:
        text, where = simulate(deck, folder, kit)
    except CharError:
        log = Path(folder) / "deck.log"
        if not (log.is_file() and stuck_at_stop(deck, log.read_text())):
            raise
        found = TRAN.search(deck)
        later = f"tran {found.group(1)} {float(found.group(2)) + STOP_NUDGE_NS:.6g}n 0 {found.group(3)}"
        text, where = simulate(deck[:found.start()] + later + deck[found.end():], folder, kit)
    return parse(text, names, where, optional)


def simulate(deck, folder, kit=tech.KIT, files=None):
    """ngspice -b on one deck in a fresh folder with the kit's .spiceinit and any other files
    {name: text} it includes; its output and log path."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = tech.kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise CharError(f"{spiceinit} does not exist")
    shutil.copy(spiceinit, folder / ".spiceinit")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on the PATH")
    environment = {**os.environ, "PDK": kit, "OMP_NUM_THREADS": "1"}
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                             env=environment)
    (folder / "deck.log").write_text(process.stdout + process.stderr)
    where = str(folder / "deck.log")
    if process.returncode != 0:
        raise CharError(f"{where}: ngspice exited with status {process.returncode}")
    return process.stdout, where


# figures from the raw results

def edge_figures(raw, edge, corner, load_pf, window, vout, lead_ns=0.0):
    """Delay and transition in ns, and the energy in pJ that the supplies deliver over the
    edge's window less the load's C V^2 on a rising output; leakage is taken off later.

    lead_ns is the time the input takes from the start of its ramp to its delay threshold. A delay
    down to minus that is kept: imshift_down's hv inverter on VDD switches while A, on the VDDH
    level, is still far below VDDH/2, so on a slow ramp X crosses VDD/2 first."""
    end = raw[f"end_{edge}"]
    target = vout if edge == "rise" else 0.0
    if abs(end - target) > SETTLED * vout:
        raise CharError(f"output at {end:.4g} V, not {target:g} V, {window:.4g} ns after the {edge} edge began")
    if raw[f"transition_{edge}"] <= 0:
        raise CharError(f"transition of the {edge} edge is {raw[f'transition_{edge}']:.4g} s, not positive")
    if raw[f"delay_{edge}"] <= -lead_ns * 1e-9:
        raise CharError(f"delay of the {edge} edge is {raw[f'delay_{edge}']:.4g} s, before the input's ramp "
                        f"began {lead_ns:.4g} ns ahead of its threshold")
    # sources deliver negative current; charge in C, energy in J
    energy = -(corner.vdd * raw[f"qvdd_{edge}"] + corner.vddh * raw[f"qvddh_{edge}"])
    if edge == "rise":
        energy -= load_pf * 1e-12 * vout ** 2
    return raw[f"delay_{edge}"] * 1e9, raw[f"transition_{edge}"] * 1e9, energy * 1e12


def leakage_of(leakage, state):
    """Leakage power in pW of one input state, from the leakage run."""
    found = [entry["power_pw"] for entry in leakage if entry["state"] == state]
    if len(found) != 1:
        raise CharError(f"no leakage figure for the state {state}")
    return found[0]


def worst(tables):
    """Element by element, the greatest of several equal-shaped tables (the slowest side state)."""
    if not tables:
        raise CharError("no table to pick the worst of")
    shape = [len(row) for row in tables[0]]
    if any([len(row) for row in table] != shape for table in tables):
        raise CharError("tables of different shapes cannot be compared")
    return [[max(table[i][j] for table in tables) for j in range(shape[i])] for i in range(len(shape))]


def greatest(values, what):
    if not values:
        raise CharError(f"no {what} to pick the greatest of")
    return max(values)


def midpoints(slews=SLEWS_NS, loads=LOADS_PF):
    """Points halfway between grid points, along the grid's diagonal; on a grid longer in one axis, each
    interval of the longer axis is paired with one of the shorter, so that every interval of both is tried."""
    steps = max(len(slews), len(loads)) - 1
    found = []
    for k in range(steps):
        i, j = k * (len(slews) - 1) // steps, k * (len(loads) - 1) // steps
        found.append(((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2))
    return found


def bracket(axis, value, what):
    for k in range(len(axis) - 1):
        if axis[k] <= value <= axis[k + 1]:
            return k
    raise CharError(f"{what} {value} lies outside the grid {axis[0]} to {axis[-1]}")


def interpolate(slews, loads, table, slew, load):
    """Bilinear interpolation in a table, as a timing tool reads it between grid points."""
    i, j = bracket(slews, slew, "slew"), bracket(loads, load, "load")
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def agrees(table_ns, simulated_ns):
    """Within 5 % or 2 ps, whichever is wider."""
    return abs(table_ns - simulated_ns) <= max(BETWEEN_SHARE * abs(simulated_ns), BETWEEN_NS)


@dataclass(frozen=True)
class Job:
    kind: str          # point, capacitance, leakage
    cell: Cell
    corner: Corner
    key: tuple

    @property
    def folder(self):
        return RUNS / self.corner.name / self.cell.name / "_".join(str(part) for part in self.key)


def jobs_of(cell, corner):
    if cell.latch:
        from . import latch
        return latch.jobs_of(cell, corner)
    found = [Job("leakage", cell, corner, ("leakage",))]
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for levels in product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            found.append(Job("capacitance", cell, corner, ("cap", pin, *(f"{n}{v}" for n, v in side))))
    for pin, output, sense, sides in arcs(cell):
        for side in sides:
            tag = tuple(f"{n}{v}" for n, v in side.items())
            for i in range(len(cell.slews)):
                for j in range(len(cell.loads)):
                    found.append(Job("point", cell, corner, ("arc", pin, output, *tag, i, j)))
            for k in range(len(midpoints(cell.slews, cell.loads))):
                found.append(Job("point", cell, corner, ("mid", pin, output, *tag, k)))
    return found


def side_of(key, cell, pin):
    others = [name for name in cell.inputs if name != pin]
    return {name: int(part[len(name):]) for name, part in zip(others, key)}


def execute(job, kit=tech.KIT, transient=None, folder=None):
    """One job's figures; transient and folder stand in for the library's setting and run folder."""
    if job.cell.latch and job.kind != "capacitance":
        from . import latch
        return latch.execute(job, kit, transient, folder)
    path = netlist(job.cell)
    folder = folder or job.folder
    cell, corner = job.cell, job.corner
    if job.kind == "leakage":
        deck, names, all_states = leakage_deck(cell, corner, path, kit)
        raw = run(deck, names, folder, kit)
        found = []
        for i, state in enumerate(all_states):
            # every source counts, the inputs' too: a driver pays for the current its pin takes
            power = -(corner.vdd * raw[f"ivdd_{i}"] + corner.vddh * raw[f"ivddh_{i}"])
            power -= sum(corner.rail(rail) * state[pin] * raw[f"i{pin.lower()}_{i}"]
                         for pin, rail in cell.inputs.items())
            found.append({"state": state, "power_pw": power * 1e12})
        return found
    if job.kind == "capacitance":
        pin = job.key[1]
        side = side_of(job.key[2:], cell, pin)
        deck, names = capacitance_deck(cell, corner, path, pin, side, kit, transient)
        raw = run(deck, names, folder, kit)
        swing = corner.rail(cell.inputs[pin])
        rise, fall = -raw["q_rise"] / swing * 1e12, raw["q_fall"] / swing * 1e12
        for name, value in (("rise", rise), ("fall", fall)):
            if value <= 0:
                raise CharError(f"{folder}: {name} capacitance of {pin} is {value:.4g} pF, not positive")
        return {"rise": rise, "fall": fall}
    pin, output = job.key[1], job.key[2]
    if job.key[0] == "mid":
        slew, load = midpoints(cell.slews, cell.loads)[job.key[-1]]
        side = side_of(job.key[3:-1], cell, pin)
    else:
        slew, load = cell.slews[job.key[-2]], cell.loads[job.key[-1]]
        side = side_of(job.key[3:-2], cell, pin)
    sense = next(s for p, o, s, _ in arcs(cell) if p == pin and o == output)
    deck, names, window = point_deck(cell, corner, path, pin, output, sense, side, slew, load, kit, transient)
    raw = run(deck, names, folder, kit)
    vout = corner.rail(cell.outputs[output][0])
    figures = {"window_ns": window}
    for edge in ("rise", "fall"):
        try:
            figures[edge] = edge_figures(raw, edge, corner, load, window, vout,
                                         DELAY_AT * slew / (SLEW_HIGH - SLEW_LOW))
        except CharError as error:
            raise CharError(f"{folder}: {error}") from None
    return figures


def assemble(cell, corner, done):
    """Liberty-ready figures of one cell at one corner from the finished jobs {key: result}."""
    if cell.latch:
        from . import latch
        return latch.assemble(cell, corner, done)
    slews, loads = cell.slews, cell.loads
    result = {"cell": cell.name, "corner": corner.name, "slews_ns": list(slews), "loads_pf": list(loads),
              "leakage": done[("leakage",)], "pins": {}, "arcs": [], "between": []}
    for pin in cell.inputs:
        runs = [value for key, value in done.items() if key[0] == "cap" and key[1] == pin]
        rise = greatest([value["rise"] for value in runs], f"rise capacitance of {pin}")
        fall = greatest([value["fall"] for value in runs], f"fall capacitance of {pin}")
        result["pins"][pin] = {"rise_capacitance": rise, "fall_capacitance": fall}
    for pin, output, sense, sides in arcs(cell):
        tables = {name: [] for name in ("cell_rise", "rise_transition", "rise_power",
                                        "cell_fall", "fall_transition", "fall_power")}
        for side in sides:
            tag = tuple(f"{n}{v}" for n, v in side.items())
            grid = {(i, j): done[("arc", pin, output, *tag, i, j)]
                    for i in range(len(slews)) for j in range(len(loads))}
            for edge in ("rise", "fall"):
                # edge is the output's; the input ends high after it on a positive rise or a negative fall
                after = {**side, pin: 1 if (edge == "rise") == (sense == "positive_unate") else 0}
                leak_pj_per_ns = leakage_of(result["leakage"], after) * 1e-9
                for index, name in enumerate((f"cell_{edge}", f"{edge}_transition", f"{edge}_power")):
                    table = [[grid[(i, j)][edge][index] for j in range(len(loads))] for i in range(len(slews))]
                    if name.endswith("_power"):
                        table = [[value - leak_pj_per_ns * grid[(i, j)]["window_ns"] for j, value in enumerate(row)]
                                 for i, row in enumerate(table)]
                    tables[name].append(table)
        arc = {"pin": pin, "output": output, "sense": sense, "sides": sides}
        for name, candidates in tables.items():
            arc[name] = worst(candidates)
        result["arcs"].append(arc)
        for k, (slew, load) in enumerate(midpoints(slews, loads)):
            runs = [done[("mid", pin, output, *(f"{n}{v}" for n, v in side.items()), k)] for side in sides]
            for edge in ("rise", "fall"):
                for index, name in enumerate((f"cell_{edge}", f"{edge}_transition")):
                    simulated = max(figures[edge][index] for figures in runs)
                    table = interpolate(slews, loads, arc[name], slew, load)
                    result["between"].append({"arc": f"{pin}-{output}", "table": name, "slew_ns": slew,
                                              "load_pf": load, "table_ns": table, "ngspice_ns": simulated,
                                              "agrees": agrees(table, simulated)})
    return result


def characterise(modules, chosen_corners, jobs=None, kit=tech.KIT, log=print):
    """Runs every job of every cell and corner; writes build/char/CORNER/CELL.json and returns the results."""
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    cells = [cell_of(module) for module in modules]
    for cell in cells:
        netlist(cell)
    plan = {(cell.name, corner.name): (cell, corner, jobs_of(cell, corner))
            for corner in chosen_corners for cell in cells}
    started = time.monotonic()
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: [(job, pool.submit(execute, job, kit)) for job in work]
                   for key, (_, _, work) in plan.items()}
        try:
            collect(plan, futures, results, started, log)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    checks = [(key, entry) for key, result in results.items() for entry in result["between"]]
    if checks:
        key, largest = max(checks, key=lambda pair: abs(pair[1]["table_ns"] - pair[1]["ngspice_ns"]))
        log(f"imshift: between grid points, the largest difference is {1000 * largest['table_ns']:.1f} ps "
            f"against {1000 * largest['ngspice_ns']:.1f} ps in ngspice ({key[0]} at {key[1]}, {largest['arc']} "
            f"{largest['table']})")
    missed = [(key, entry) for key, result in results.items() for entry in result["between"] if not entry["agrees"]]
    if missed:
        raise CharError("between grid points the tables miss ngspice by more than 5 % or 2 ps: " + "; ".join(
            f"{key[0]} at {key[1]} {entry['arc']} {entry['table']} at {entry['slew_ns']} ns, {entry['load_pf']} pF: "
            f"{1000 * entry['table_ns']:.1f} ps against {1000 * entry['ngspice_ns']:.1f} ps" for key, entry in missed))
    return results


def collect(plan, futures, results, started, log):
    for key, pairs in futures.items():
        cell, corner, _ = plan[key]
        done = {job.key: future.result() for job, future in pairs}
        result = assemble(cell, corner, done)
        folder = RESULTS / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell.name}.json").write_text(json.dumps(result, indent=1))
        results[key] = result
        log(f"imshift: characterised {cell.name} at {corner.name}, {len(pairs)} runs, "
            f"{time.monotonic() - started:.0f} s so far", flush=True)


def load_results(cell_name, corner_name, folder=RESULTS):
    path = Path(folder) / corner_name / f"{cell_name}.json"
    if not path.is_file():
        raise CharError(f"{path} does not exist: run imshift characterise (make lib) first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharError(f"{path} cannot be read: {error}") from None
