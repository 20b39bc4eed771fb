"""The text of doc/study.rst."""
import math

from .. import decks
from .common import (CORE, CORE_DECKS, DOWN, DOWN_KIT, DOWN_PADRES, DOWN_WRAPPER, ENABLE, ENABLE_BASE, KIT_CELL,
                     KIT_DECKS, TOPOLOGIES)
from .simulation import converters
from .tables import (CORNER_COLUMNS, DOWN_COLUMNS, Unrun, amount, exact, number, plot_table, table, worse_corner,
                     worse_static, worst)


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def listed(items):
    """Items as a sentence lists them; a comma before the last where an item holds one."""
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    last = ", and " if any("," in item for item in items) else " and "
    return ", ".join(items[:-1]) + last + items[-1]


def reasons(problems):
    """Why a topology is passed over: the verdict's words as they are, a row's misses grouped by row and
    side, and the conditions at which it was not run."""
    words = []
    groups = {}
    for problem in problems:
        if isinstance(problem, str):
            words.append(problem)
        elif isinstance(problem, Unrun):
            words.append(f"it is not run at {' or '.join(condition.title for condition in problem.conditions)}")
        else:
            side = ("missing" if problem.value is None else "over" if problem.value > problem.greatest
                    else "under")
            key = (problem.row, side)
            if key not in groups:
                groups[key] = []
                words.append(key)
            groups[key].append(problem)
    found = []
    for word in words:
        if isinstance(word, str):
            found.append(word)
            continue
        row, side = word
        readings = groups[word]
        if side == "missing":
            found.append(f"row {row} has no figure at {listed(reading.condition.title for reading in readings)}")
            continue
        bound = ("max", readings[0].greatest) if side == "over" else ("min", readings[0].least)
        at = listed(f"{exact(reading.figure, reading.value)} at {reading.condition.title}" for reading in readings)
        found.append(f"row {row} is {at} ({bound[0]} {exact(readings[0].figure, bound[1])})")
    return found


def worst_static(cell, corner_table):
    """The worst static current of a cell over every condition, first in the conditions' order on a tie."""
    figures = CORNER_COLUMNS[1][2]
    found = [worst(corner_table.column(cell, condition, figures)) for condition in corner_table.conditions]
    found = [reading for reading in found if reading is not None]
    if not found:
        return None
    return max(found, key=lambda reading: reading.value)


def sentence(text):
    return text[:1].upper() + text[1:]


def worse_of(names):
    if len(names) == 1:
        return f"at {names[0]}"
    return f"at the {'worse' if len(names) == 2 else 'worst'} of {listed(names)}"


def recommendation(chosen, passed_over, tables, corners):
    corner_table = getattr(tables, "corner_table", None)
    compared = getattr(tables, "compared", None) or [corner.name for corner in corners]
    if corner_table is not None:
        names = listed(condition.title for condition in corner_table.conditions)
    else:
        names = listed(corner.name for corner in corners)
    ranking = {name: tables[name] for name in compared}
    if chosen is None:
        text = ("No topology meets every binding row of the specification at " + names + ", so none is "
                "offered for tape-out yet.")
    else:
        corner, pdp = worse_corner(chosen, ranking)
        others = []
        for topology in tables[corners[0].name]:
            if topology in (chosen, CORE):
                continue
            worse = worse_corner(topology, ranking)
            if worse is not None:
                others.append(f"{number('pdp_aj', worse[1])} aJ for {topology} (at {worse[0]})")
        qualified = [topology for topology in tables[corners[0].name]
                     if topology not in passed_over and topology != CORE]
        if len(qualified) == 1:
            text = (f"We would tape out {chosen}. It is the only topology that meets every binding row of the "
                    f"specification at {names}. Its power-delay product {worse_of(compared)} is "
                    f"{number('pdp_aj', pdp)} aJ (at {corner})")
        else:
            text = (f"We would tape out {chosen}. It meets every binding row of the specification at {names}, "
                    f"and of the topologies that do it has the least power-delay product {worse_of(compared)}: "
                    f"{number('pdp_aj', pdp)} aJ (at {corner})")
        text += (", against " + listed(others) + "." if others else ".")
        if any(name not in compared for name in tables):
            text += f" The PDP is compared at {listed(compared)} alone, where signoff gives it for every topology."
        if corner_table is not None and chosen in corner_table.readings:
            static = worst_static(chosen, corner_table)
            if static is not None:
                text += (f" Its static current in the worst input state is at most "
                         f"{amount(static.figure, static.value)}, at {static.condition.title}.")
        else:
            worst_state = max(worse_static(table[chosen].figures) for table in tables.values())
            text += (f" Its static current is at most {number('static_na', worst_state)} nA in the worse input "
                     f"state at {names}.")
    for topology, problems in passed_over.items():
        text += f" {topology} is passed over because " + listed(reasons(problems)) + "."
    return text


def page(corners, tables, runs, plot_points, chosen, passed_over, plot_name, enable=None, down=None):
    """doc/study.rst from the tables {corner: {topology: Row}}, the runs {label: text} and the plot's
    points {topology: {vdd: figures}}."""
    lines = [
        ".. Generated by `imshift study` (src/imshift/study/) from the last signoff run and the kit runs; "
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
        "from a second deck of each converter, one copy of the cell with the same load. The lowest input "
        "supply is the least VDD, on a 10 mV grid, at which X reaches 90 % of VDDH within 20 ns after A rises "
        "and 10 % within 20 ns after A falls (for imshift_lclatch, Q after D with G high, Q holding while G "
        "is low). Our rows are the "
        f"figures that signoff left from its runs of {deck_names(TOPOLOGIES)} on our extracted slices. The "
        f"kit's row comes from {deck_names([KIT_DECKS])} run unchanged on sg13g2_LevelUp as `signoff extract` "
        "gives it from sg13g2_io.gds, with the kit's ports matched to ours by name. The kit's cell has no "
        "rows in signoff's specification, and the study runs it at the corners alone. The row of "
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
        compared = getattr(tables, "compared", None)
        if compared and corner.name not in compared:
            lacking = [topology for topology in TOPOLOGIES if topology in tables[corner.name]
                       and tables[corner.name][topology].figures.get("pdp_aj") is None]
            if lacking:
                lines += [f"Signoff's rows give no PDP of {listed(lacking)} at {corner.name}, so it reads missing "
                          f"here, and the recommendation compares the PDP at {listed(compared)} alone.", ""]
    corner_table = getattr(tables, "corner_table", None)
    if corner_table is not None:
        lines += [heading("Corners and temperature extremes", "-"), "", *corners_text(corner_table, corners), ""]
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
            f"figures come from signoff's run of its decks (runs {listed(f'S-{corner.name}' for corner in corners)}), "
            "with EN high on the paper's bench. "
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


def corners_text(corner_table, corners):
    """Every converter of the library at each condition, from signoff's run, with the rows it misses."""
    conditions = corner_table.conditions
    plain = [condition for condition in conditions if condition.plain]
    extremes = [condition for condition in conditions if not condition.plain]
    lines = [
        f"Signoff holds a row at {listed(condition.title for condition in plain)} unless the row names its own "
        "corners. The lowest-supply rows add the slow corner when cold, where the hv NMOS threshold is highest, "
        "and the static, powered-down and reverse current rows add the fast corner when hot, where leakage is "
        "greatest. Every converter of the library is given here at each of these conditions, from signoff's "
        "run alone:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - " + "\n     - ".join(["Condition", "Process", "VDD (V)", "VDDH (V)", "Temperature (C)",
                                      "Measured", "Run"]),
    ]
    for condition in conditions:
        corner = condition.corner
        measured = [words for _, words, figures in CORNER_COLUMNS
                    if any(corner_table.column(cell, condition, figures) for cell in corner_table.readings)]
        lines.append("   * - " + "\n     - ".join([condition.title, corner.process, f"{corner.vdd:.2f}",
                                                   f"{corner.vddh:.2f}", f"{condition.temp:g}",
                                                   sentence(listed(measured)), condition.label]))
    lines += ["", "Each converter at each condition:", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - " + "\n     - ".join(["Cell", "Condition", *(title for title, _, _ in CORNER_COLUMNS), "Run"])]
    for cell in corner_table.readings:
        for condition in conditions:
            cells = [cell, condition.title]
            for _, _, figures in CORNER_COLUMNS:
                cells.append(corner_figure(corner_table.column(cell, condition, figures)))
            cells.append(condition.label)
            lines.append("   * - " + "\n     - ".join(cells))
    lines += [
        "",
        "A blank is a figure that signoff does not measure at that condition. A bold figure misses its binding "
        "row, whose limit stands beside it, and a figure whose row holds there but which the run did not give "
        "reads missing. The delay is the mean of rise and fall on the paper's bench. imshift_lclatch has no "
        "paper's bench, so its G-to-Q and D-to-Q delays are given in doc/lclatch.rst instead. The static current "
        "is that of the worst input state (of the four (A, EN) states for imshift_dvf4en and of the (D, G, Q) "
        "states for imshift_lclatch). The VDDH current with VDD off is the powered-down state of imshift_dvf4en, "
        "the only cell that has one. The lowest supply is the input supply VDD, except for imshift_down, whose "
        "search lowers its core supply. The hot rows also hold the leakage of the tap and decap slices, which "
        "are not converters and are left out here.",
        "",
    ]
    misses = [reading for cell in corner_table.readings for reading in corner_table.misses(cell)]
    if misses:
        lines += ["These rows are missed:", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - " + "\n     - ".join(["Row", "Condition", "Figure", "Limit"])]
        for reading in misses:
            if reading.value is None:
                limit = "max" if math.isfinite(reading.greatest) else "min"
            else:
                limit = "max" if reading.value > reading.greatest else "min"
            bound = reading.greatest if limit == "max" else reading.least
            lines.append("   * - " + "\n     - ".join([
                reading.row, reading.condition.title,
                "missing" if reading.value is None else exact(reading.figure, reading.value),
                f"{limit} {exact(reading.figure, bound)}"]))
        lines.append("")
    else:
        lines += ["No binding row is missed at any condition.", ""]
    kit_runs = listed(f"K-{corner.name}" for corner in corners)
    text = (f"{KIT_CELL} has no rows in signoff's specification, so it is not in this table. The study runs it "
            f"on {KIT_DECKS}'s decks at {listed(corner.name for corner in corners)} (runs {kit_runs})")
    if extremes:
        text += (f" and never at {' or '.join(condition.title for condition in extremes)}, so nothing is known "
                 "of it there and the recommendation counts that against it")
    lines.append(text + ".")
    return lines


def corner_figure(readings):
    """One cell of the corners table: blank where nothing is measured, missing where a row has no value,
    and the worst figure, in bold with its limit where a row behind it misses."""
    if not readings:
        return ""
    if any(reading.value is None for reading in readings):
        return "missing"
    shown = worst(readings)
    missed = [reading for reading in readings if reading.missed]
    if not missed:
        return number(shown.figure, shown.value)
    limits = []
    for reading in missed:
        limit = (f"max {exact(reading.figure, reading.greatest, unit=False)}" if reading.value > reading.greatest
                 else f"min {exact(reading.figure, reading.least, unit=False)}")
        if limit not in limits:
            limits.append(limit)
    return f"**{exact(shown.figure, shown.value, unit=False)}** ({', '.join(limits)})"
