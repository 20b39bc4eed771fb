"""The study page: our converters beside the kit's sg13g2_LevelUp, from signoff's figures and
our own deck run on the kit cell as `signoff extract` gives it."""
from pathlib import Path

from .. import decks, values as values_
# Some of these only pass through, for cli, converge and the tests, which reach them as study.NAME.
from .chart import plot
from .common import (CONFIG, CORE, CORE_DECKS, DOWN, DOWN_FIGURES, DOWN_JOINED, DOWN_KIT, DOWN_PADRES,
                     DOWN_WRAPPER, ENABLE, ENABLE_BASE, ENABLE_FIGURES, FIGURES, GDS, KIT_CELL, KIT_DECKS, KITREF,
                     LIBRARY, OUT, PAGE, PLOT, PLOT_KIND, PLOT_VDD, SIGNOFF, TOPOLOGIES, StudyError)
from .kit import bare_core, extract, kit_reference, port_order, subckt_ports, without_protection, wrapper
from .simulation import (Job, adapt, agree, converters, dc_only, deck_of, execute, figures_of, kind_of,
                         kit_cells_in, read_deck, runs)
from .tables import (COLUMNS, CORNER_COLUMNS, Condition, CornerTable, Reading, Row, Tables, Unrun, bench_figures,
                     bench_owners, best, cell_area, compared_corners, conditions, corner_table, device_area,
                     held_at, limits_of, signoff_areas, signoff_values, spec_rows, verdict, worse_corner,
                     worse_static, worst)
from .text import corner_figure, corners_text, deck_names, enable_text, over_standard, page, reasons, recommendation


def study(corners, our_ports, workers=None, kitref_path=KITREF, kit_cell=KIT_CELL, folder=OUT, log=print):
    """Runs the kit cell and the plot points; returns (tables, runs, plot points, choice, passed over)."""
    kitref = kit_reference(kitref_path)
    kit_ports = subckt_ports(kitref.spice.read_text(), kit_cell, kitref.spice)
    order = port_order(kit_ports, our_ports, kit_cell)
    table = converters()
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

    rows = spec_rows(CONFIG)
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
    values_path = SIGNOFF / "spec" / "values.csv"
    by_condition = corner_table(values_path, rows, corners, bench_owners(table))
    for condition in by_condition.conditions:
        if not condition.plain:
            run_text[condition.label] = (
                f"`make signoff` (signoff run signoff/imshift.toml) at {condition.corner.name} and {condition.temp:g} C, "
                f"the rows with at = {{temp = [{condition.temp:g}]}}, vectors of seed 1: bench figures from "
                f"{values_path}, lines where '{condition.name}'")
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
    compared = compared_corners(TOPOLOGIES, table, rows, corners)
    chosen, passed_over = best([*TOPOLOGIES, kit_cell], limits, tables, by_condition, compared)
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
    # cli hands these on to page() as they are, so the corners table travels with the tables
    return Tables(tables, by_condition, compared), run_text, points, chosen, passed_over, enable, down_tables
