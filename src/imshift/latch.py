"""Characterisation of the level-converting latch: its G-to-Q and D-to-Q edges, the energy of inputs
that move no output, leakage in each stored state, and setup, hold and pulse width by bisection."""
from dataclasses import dataclass
from itertools import product

from . import tech
from .characterise import (DELAY_AT, EDGE_NAMES, LOADS_PF, SLEW_HIGH, SLEW_LOW, SLEWS_NS, TRANSIENT, CharError, Job,
                           edge_figures, edge_measures, header, midpoints, netlist, point_deck, run, step_ps, supplies,
                           tran, window_ns)

# setup, hold and pulse width are searched at these input transitions of D and G (ns), on the
# lightest load of the delay tables; fewer than the delay grid, to keep the searches in CI's time
CONSTRAINT_SLEWS_NS = (SLEWS_NS[0], SLEWS_NS[-1])
CONSTRAINT_LOAD_PF = LOADS_PF[0]
# pass criterion of a trial: Q within this share of VDDH of the level it must reach or keep, and
# its delay at most this share over the delay of an unhurried trial
SETTLED = 0.1
PUSH_OUT = 0.05
# the bisection: brackets of offsets in ns (pass side second), at most this many steps, and the
# width at which it stops
SEARCH_STEPS = 9
RESOLUTION_NS = 0.01
BRACKETS = {"setup": (-1.5, 3.0), "hold": (-2.0, 2.0), "pulse": (0.0, 3.0)}
# edges that set the latch up before a trial, and the time the latch takes to settle after them
PREPARE_SLEW_NS = SLEWS_NS[0]
SETTLE_NS = 1.5


class SearchError(CharError):
    """A bisection whose bracket holds no boundary, or that did not narrow to its width in its steps."""


# the search

@dataclass(frozen=True)
class Search:
    low: float          # an offset that fails
    high: float         # an offset that passes
    steps: int = SEARCH_STEPS
    resolution: float = RESOLUTION_NS


def bisect(search, passes, what="search"):
    """The least passing offset, to within the search's resolution; passes(offset) is True or False.

    Both ends of the bracket are tried first, and must straddle the boundary. The result is the
    passing end of the last bracket, so it never lies on the failing side."""
    low, high = search.low, search.high
    if not low < high:
        raise SearchError(f"{what}: the bracket {low:g} to {high:g} ns is empty")
    if not passes(high):
        raise SearchError(f"{what}: {high:g} ns, the passing end of the bracket, fails")
    if passes(low):
        raise SearchError(f"{what}: {low:g} ns, the failing end of the bracket, passes")
    for _ in range(search.steps):
        if high - low <= search.resolution + 1e-12:
            break
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    if high - low > search.resolution + 1e-12:
        raise SearchError(f"{what}: after {search.steps} steps the boundary lies between {low:.4g} and {high:.4g} ns, "
                          f"wider than {search.resolution:g} ns")
    return high


# stimuli

def wave(initial, events, swing):
    """PWL of a pin from its initial level through events (50 % time in ns, new level, slew in ns)."""
    points, level = [(0.0, initial * swing)], initial
    for middle, new, slew in sorted(events):
        full = slew / (SLEW_HIGH - SLEW_LOW)
        start = middle - full / 2
        if start <= points[-1][0]:
            raise CharError(f"an input edge at {middle:.4g} ns begins before the one before it has ended")
        points += [(start, level * swing), (middle + full / 2, new * swing)]
        level = new
    return "pwl(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")"


def lead(slew):
    """Time from the start of an edge to its 50 % point, in ns."""
    return slew / (SLEW_HIGH - SLEW_LOW) / 2


def trial_deck(cell, corner, path, waves, load_pf, stop_ns, measures, title, kit=tech.KIT, transient=None,
               names=None):
    """A transient of the latch with a wave on each input, a load on Q, and the measures (or the
    names given) echoed."""
    option = (transient or TRANSIENT).option()
    names = names or [line.split()[2] for line in measures if line.startswith("meas ")]
    lines = [f"* imshift characterisation: {cell.name} {title} at {corner.name}", header(corner, kit),
             f".include {path}", supplies(corner),
             *(f"V{pin} {pin} 0 {waves[pin]}" for pin in cell.inputs),
             f"XDUT {' '.join(cell.ports)} {cell.name}", f"CLOAD Q 0 {load_pf:g}p", *([option] if option else []),
             ".control", "set num_threads=1", tran(stop_ns, step_ps(PREPARE_SLEW_NS, load_pf), transient),
             *measures, *(f'echo "result {name} $&{name}"' for name in names), 'echo "result done 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# G to Q: Q is set against D while G is low, then G rises and Q follows D

def gate_deck(cell, corner, path, slew_ns, load_pf, kit=tech.KIT, transient=None):
    """G rises with D high and Q low (Q rises), then with D low and Q high (Q falls)."""
    vin, vout = corner.vdd, corner.vddh
    window = window_ns(slew_ns, load_pf)
    quick = PREPARE_SLEW_NS
    rise_start = 0.2 + 2 * SETTLE_NS
    fall_start = rise_start + window + 2 * SETTLE_NS
    stop = fall_start + window
    g_events = [(0.2, 0, quick), (rise_start + lead(slew_ns), 1, slew_ns),
                (rise_start + window + 0.2, 0, quick), (fall_start + lead(slew_ns), 1, slew_ns)]
    d_events = [(0.2 + SETTLE_NS, 1, quick), (rise_start + window + 0.2 + SETTLE_NS, 0, quick)]
    waves = {"D": wave(0, d_events, vin), "G": wave(1, g_events, vin)}
    measures = [line for edge, start in (("rise", rise_start), ("fall", fall_start))
                for line in edge_measures("G", "rise", "Q", edge, vin, vout, start, start + window)]
    deck, names = trial_deck(cell, corner, path, waves, load_pf, stop + 0.5, measures,
                             f"G to Q, slew {slew_ns} ns, load {load_pf} pF", kit, transient, EDGE_NAMES)
    return deck, names, window


# an input that moves no output: D while G is low, G while D equals Q

def quiet_deck(cell, corner, path, pin, slew_ns, kit=tech.KIT, transient=None):
    """The pin rises, then falls, each edge in its own window, with Q low and unmoved."""
    vin = corner.vdd
    window = window_ns(slew_ns, LOADS_PF[0])
    quick = PREPARE_SLEW_NS
    rise_start = 0.2 + SETTLE_NS
    fall_start = rise_start + window
    edges = [(rise_start + lead(slew_ns), 1, slew_ns), (fall_start + lead(slew_ns), 0, slew_ns)]
    # G starts high, so that the operating point holds Q low
    if pin == "D":
        waves = {"D": wave(0, edges, vin), "G": wave(1, [(0.2, 0, quick)], vin)}
    else:
        waves = {"D": wave(0, [], vin), "G": wave(1, [(0.2, 0, quick), *edges], vin)}
    measures = []
    for edge, start in (("rise", rise_start), ("fall", fall_start)):
        window_of = f"from={start:.6g}n to={start + window:.6g}n"
        measures += [f"meas tran qvdd_{edge} integ i(vvdd) {window_of}",
                     f"meas tran qvddh_{edge} integ i(vvddh) {window_of}",
                     f"meas tran qmax_{edge} max v(Q) {window_of}"]
    deck, names = trial_deck(cell, corner, path, waves, LOADS_PF[0], fall_start + window + 0.2, measures,
                             f"{pin} moving no output, slew {slew_ns} ns", kit, transient)
    return deck, names, window


# leakage: an operating point in each state that the latch can hold

def stored_states(cell):
    """(D, G, Q): with G high Q equals D; with G low Q holds either level."""
    data, enable = cell.latch["data_in"], cell.latch["enable"]
    found = []
    for d, g in product((0, 1), repeat=2):
        for q in ((d,) if g else (0, 1)):
            found.append({data: d, enable: g, "Q": q})
    return found


def leakage_deck(cell, corner, path, state, kit=tech.KIT):
    """An operating point with the held inputs at their levels and Q and the storage node guessed at
    the stored level, since with G low the latch has two."""
    vout = corner.vddh
    lines = [f"* imshift characterisation: {cell.name} leakage at {corner.name}, state {state}", header(corner, kit),
             f".include {path}", supplies(corner),
             *(f"V{pin} {pin} 0 {corner.vdd * state[pin]:g}" for pin in cell.inputs),
             f"XDUT {' '.join(cell.ports)} {cell.name}",
             f".nodeset v(Q)={vout * state['Q']:g} v(xdut.s)={vout * (1 - state['Q']):g}",
             ".control", "set num_threads=1", "op"]
    names = ["ivdd", "ivddh", "vq", *(f"i{pin.lower()}" for pin in cell.inputs)]
    lines += ["let ivdd = i(vvdd)", "let ivddh = i(vvddh)", "let vq = v(Q)"]
    lines += [f"let i{pin.lower()} = i(v{pin.lower()})" for pin in cell.inputs]
    lines += [f'echo "result {name} $&{name}"' for name in names] + ['echo "result done 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def stored_power(cell, corner, path, state, folder, kit=tech.KIT):
    """Leakage power in pW of one stored state; an operating point that lands in another state fails."""
    deck, names = leakage_deck(cell, corner, path, state, kit)
    raw = run(deck, names, folder, kit)
    if abs(raw["vq"] - corner.vddh * state["Q"]) > SETTLED * corner.vddh:
        raise CharError(f"{folder}: Q is at {raw['vq']:.4g} V in the operating point, not in the state {state}")
    power = -(corner.vdd * raw["ivdd"] + corner.vddh * raw["ivddh"])
    power -= sum(corner.vdd * state[pin] * raw[f"i{pin.lower()}"] for pin in cell.inputs)
    return {"state": state, "power_pw": power * 1e12}


# setup, hold and pulse width: one trial a run

def race(cell, corner, path, kind, edge, offset, slews, kit=tech.KIT, transient=None):
    """One trial at an offset in ns: its deck, the measures it echoes and the level Q must end at.

    setup: G falls offset after D moves; hold: D moves offset after G falls; pulse: D has moved
    while G was low, and G is high for offset, between its 50 % points. edge is D's edge (Q's, for
    pulse); slews are (D's, G's)."""
    vin, vout = corner.vdd, corner.vddh
    new = 1 if edge == "rise" else 0
    old = 1 - new
    d_slew, g_slew = slews
    quick = PREPARE_SLEW_NS
    base = 0.2 + max(lead(d_slew), lead(g_slew))
    if kind == "setup":
        d_time = base + max(0.0, -offset)
        g_time = d_time + offset
    elif kind == "hold":
        g_time = base + max(0.0, -offset)
        d_time = g_time + offset
    elif kind == "pulse":
        if offset < 0:
            raise CharError(f"a pulse of {offset:g} ns cannot be drawn")
        d_time = 0.2 + SETTLE_NS
        g_time = d_time + SETTLE_NS + lead(g_slew)
    else:
        raise CharError(f"no trial of kind {kind!r}")

    if kind == "pulse":
        waves = {"D": wave(old, [(d_time, new, quick)], vin), "G": pulse_wave(offset, g_time, g_slew, vin)}
        later = g_time + offset
    else:
        waves = {"D": wave(old, [(d_time, new, d_slew)], vin), "G": wave(1, [(g_time, 0, g_slew)], vin)}
        later = max(d_time, g_time)
    stop = later + 4 * lead(max(slews)) + 2 * SETTLE_NS
    target = (old if kind == "hold" else new) * vout
    measures = [f"meas tran end find v(Q) at={stop:.6g}n"]
    if kind == "hold":
        measures.append(f"meas tran swing {'max' if old == 0 else 'min'} v(Q) from={min(g_time, d_time):.6g}n "
                        f"to={stop:.6g}n")
    else:
        source, direction = ("G", "rise") if kind == "pulse" else ("D", edge)
        measures += [f"meas tran tin when v({source})={DELAY_AT * vin:g} {direction}=1",
                     f"meas tran tq when v(Q)={DELAY_AT * vout:g} {'rise' if new else 'fall'}=LAST"]
    deck, names = trial_deck(cell, corner, path, waves, CONSTRAINT_LOAD_PF, stop + 0.1, measures,
                             f"{kind} trial, {edge}, offset {offset:.4g} ns, slews {d_slew} and {g_slew} ns", kit,
                             transient)
    return deck, names, target


def pulse_wave(width, rise_at, slew, swing):
    """G low, then high for width between its 50 % points from rise_at. Under its own full ramp the
    pulse is a triangle that only just reaches half the swing at width 0."""
    quick = PREPARE_SLEW_NS
    full = slew / (SLEW_HIGH - SLEW_LOW)
    begin = rise_at - full / 2
    if width >= full:
        return wave(1, [(0.2, 0, quick), (rise_at, 1, slew), (rise_at + width, 0, slew)], swing)
    top = begin + (width + full) / 2
    points = [(0, swing), (0.2 - lead(quick), swing), (0.2 + lead(quick), 0), (begin, 0),
              (top, swing * (width + full) / (2 * full)), (2 * top - begin, 0)]
    return "pwl(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")"


def outcome(kind, raw, target, vout, far_delay=None):
    """(passes, delay in ns or None) of one trial by the pass criterion."""
    if abs(raw["end"] - target) > SETTLED * vout:
        return False, None
    if kind == "hold":
        return abs(raw["swing"] - target) <= SETTLED * vout, None
    if "tin" not in raw or "tq" not in raw:
        raise CharError("Q settled at its new level, but its delay could not be measured")
    delay = (raw["tq"] - raw["tin"]) * 1e9
    if far_delay is None:
        return True, delay
    return delay <= (1 + PUSH_OUT) * far_delay, delay


def trial(cell, corner, path, kind, edge, offset, slews, folder, kit=tech.KIT, transient=None, far_delay=None):
    """(passes, delay) of one trial in its own folder."""
    deck, names, target = race(cell, corner, path, kind, edge, offset, slews, kit, transient)
    raw = run(deck, names, folder, kit, optional=("tin", "tq"))
    try:
        return outcome(kind, raw, target, corner.vddh, far_delay)
    except CharError as error:
        raise CharError(f"{folder}: {error}") from None


def constraint(cell, corner, path, kind, edge, slews, folder, kit=tech.KIT, transient=None, search=None):
    """The least offset at which the latch passes: setup and hold of D against G's fall, or G's
    shortest high pulse. The unhurried trial at the bracket's passing end gives the reference delay."""
    search = search or Search(*BRACKETS[kind])
    where = f"{cell.name} {kind} {edge} at {corner.name}, slews {slews[0]} and {slews[1]} ns"
    count = [0]

    def attempt(offset, far_delay=None):
        count[0] += 1
        return trial(cell, corner, path, kind, edge, offset, slews, f"{folder}/{count[0]}", kit, transient, far_delay)

    passed, far = attempt(search.high)
    if not passed:
        raise SearchError(f"{where}: {search.high:g} ns, the passing end of the bracket, fails")
    value = bisect(search, lambda offset: offset == search.high or attempt(offset, far)[0], where)
    return {"value_ns": value, "far_delay_ns": far, "trials": count[0]}


# jobs of the characteriser

def tag(state):
    return tuple(f"{name}{level}" for name, level in state.items())


def jobs_of(cell, corner):
    data, enable = cell.latch["data_in"], cell.latch["enable"]
    found = [Job("stored", cell, corner, ("stored", *tag(state))) for state in stored_states(cell)]
    for pin, other in ((data, enable), (enable, data)):
        for level in (0, 1):
            found.append(Job("capacitance", cell, corner, ("cap", pin, f"{other}{level}")))
    for i, j in product(range(len(SLEWS_NS)), range(len(LOADS_PF))):
        found.append(Job("point", cell, corner, ("arc", data, "Q", f"{enable}1", i, j)))
        found.append(Job("gate", cell, corner, ("gate", enable, "Q", i, j)))
    for k in range(len(midpoints())):
        found.append(Job("point", cell, corner, ("mid", data, "Q", f"{enable}1", k)))
        found.append(Job("gate", cell, corner, ("gate_mid", enable, "Q", k)))
    for pin in (data, enable):
        for i in range(len(SLEWS_NS)):
            found.append(Job("quiet", cell, corner, ("quiet", pin, i)))
    count = len(CONSTRAINT_SLEWS_NS)
    for kind, edge in product(("setup", "hold"), ("rise", "fall")):
        for i, j in product(range(count), repeat=2):
            found.append(Job("search", cell, corner, (kind, edge, i, j)))
    for edge, j in product(("rise", "fall"), range(count)):
        found.append(Job("search", cell, corner, ("pulse", edge, j)))
    return found


def execute(job, kit=tech.KIT, transient=None, folder=None):
    """One job's figures, as characterise.execute gives them for a combinational cell."""
    path = netlist(job.cell)
    folder = folder or job.folder
    cell, corner = job.cell, job.corner
    if job.kind == "stored":
        return stored_power(cell, corner, path, {part[0]: int(part[1:]) for part in job.key[1:]}, folder, kit)
    if job.kind in ("point", "gate"):
        if job.key[0] in ("mid", "gate_mid"):
            slew, load = midpoints()[job.key[-1]]
        else:
            slew, load = SLEWS_NS[job.key[-2]], LOADS_PF[job.key[-1]]
        if job.kind == "gate":
            deck, names, window = gate_deck(cell, corner, path, slew, load, kit, transient)
        else:
            deck, names, window = point_deck(cell, corner, path, cell.latch["data_in"], "Q", "positive_unate",
                                             {cell.latch["enable"]: 1}, slew, load, kit, transient)
        raw = run(deck, names, folder, kit)
        figures = {"window_ns": window}
        for edge in ("rise", "fall"):
            try:
                figures[edge] = edge_figures(raw, edge, corner, load, window, corner.vddh, lead(slew))
            except CharError as error:
                raise CharError(f"{folder}: {error}") from None
        return figures
    if job.kind == "quiet":
        pin, slew = job.key[1], SLEWS_NS[job.key[2]]
        deck, names, window = quiet_deck(cell, corner, path, pin, slew, kit, transient)
        raw = run(deck, names, folder, kit)
        found = {"window_ns": window}
        for edge in ("rise", "fall"):
            if raw[f"qmax_{edge}"] > SETTLED * corner.vddh:
                raise CharError(f"{folder}: Q rose to {raw[f'qmax_{edge}']:.4g} V while {pin} moved with Q held low")
            found[edge] = -(corner.vdd * raw[f"qvdd_{edge}"] + corner.vddh * raw[f"qvddh_{edge}"]) * 1e12
        return found
    if job.kind == "search":
        kind, edge = job.key[0], job.key[1]
        if kind == "pulse":
            slews = (PREPARE_SLEW_NS, CONSTRAINT_SLEWS_NS[job.key[2]])
        else:
            slews = (CONSTRAINT_SLEWS_NS[job.key[2]], CONSTRAINT_SLEWS_NS[job.key[3]])
        return constraint(cell, corner, path, kind, edge, slews, folder, kit, transient)
    raise CharError(f"no job of kind {job.kind!r} for a latch")


def assemble(cell, corner, done):
    """Liberty-ready figures of the latch at one corner from the finished jobs {key: result}."""
    from .characterise import agrees, greatest, interpolate, leakage_of
    data, enable = cell.latch["data_in"], cell.latch["enable"]
    stored = [value for key, value in done.items() if key[0] == "stored"]
    result = {"cell": cell.name, "corner": corner.name, "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
              "leakage": stored, "pins": {}, "arcs": [], "between": [], "quiet": {},
              "constraint_slews_ns": list(CONSTRAINT_SLEWS_NS), "constraints": {}}
    for pin in cell.inputs:
        runs = [value for key, value in done.items() if key[0] == "cap" and key[1] == pin]
        result["pins"][pin] = {"rise_capacitance": greatest([value["rise"] for value in runs], f"rise capacitance of {pin}"),
                               "fall_capacitance": greatest([value["fall"] for value in runs], f"fall capacitance of {pin}")}

    def after(edge, pin):
        level = 1 if edge == "rise" else 0
        return {data: level, enable: 1, "Q": level}

    arcs = ((data, "positive_unate", "combinational", lambda i, j: ("arc", data, "Q", f"{enable}1", i, j),
             lambda k: ("mid", data, "Q", f"{enable}1", k)),
            (enable, "non_unate", "rising_edge", lambda i, j: ("gate", enable, "Q", i, j),
             lambda k: ("gate_mid", enable, "Q", k)))
    for pin, sense, timing_type, key_of, mid_of in arcs:
        arc = {"pin": pin, "output": "Q", "sense": sense, "timing_type": timing_type, "sides": [{enable: 1}]}
        for edge in ("rise", "fall"):
            leak_pj_per_ns = leakage_of(stored, after(edge, pin)) * 1e-9
            for index, name in enumerate((f"cell_{edge}", f"{edge}_transition", f"{edge}_power")):
                table = [[done[key_of(i, j)][edge][index] for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]
                if name.endswith("_power"):
                    table = [[value - leak_pj_per_ns * done[key_of(i, j)]["window_ns"] for j, value in enumerate(row)]
                             for i, row in enumerate(table)]
                arc[name] = table
        result["arcs"].append(arc)
        for k, (slew, load) in enumerate(midpoints()):
            figures = done[mid_of(k)]
            for edge in ("rise", "fall"):
                for index, name in enumerate((f"cell_{edge}", f"{edge}_transition")):
                    simulated = figures[edge][index]
                    table = interpolate(SLEWS_NS, LOADS_PF, arc[name], slew, load)
                    result["between"].append({"arc": f"{pin}-Q", "table": name, "slew_ns": slew, "load_pf": load,
                                              "table_ns": table, "ngspice_ns": simulated,
                                              "agrees": agrees(table, simulated)})

    for pin in (data, enable):
        quiet = {"rise": [], "fall": []}
        for i in range(len(SLEWS_NS)):
            figures = done[("quiet", pin, i)]
            for edge in ("rise", "fall"):
                level = 1 if edge == "rise" else 0
                state = {data: level, enable: 0, "Q": 0} if pin == data else {data: 0, enable: level, "Q": 0}
                quiet[edge].append(figures[edge] - leakage_of(stored, state) * 1e-9 * figures["window_ns"])
        result["quiet"][pin] = quiet

    count = len(CONSTRAINT_SLEWS_NS)
    for kind in ("setup", "hold"):
        result["constraints"][kind] = {
            edge: [[done[(kind, edge, i, j)]["value_ns"] for j in range(count)] for i in range(count)]
            for edge in ("rise", "fall")}
    result["constraints"]["pulse"] = [max(done[("pulse", edge, j)]["value_ns"] for edge in ("rise", "fall"))
                                      for j in range(count)]
    return result
