"""imshift command line: schematics, gds and lef views, characterisation, Liberty, Verilog, datasheets,
the sizing loop and the study."""
import argparse
import shlex
import sys
from pathlib import Path

from . import (build, characterise, checks, config, converge, datasheet, demo, draw, lef, liberty, row, schematic, sizes,
               sizing, study, tech, template, verilog)


def corners_named(names):
    found = characterise.corners()
    if names:
        unknown = [name for name in names if name not in {corner.name for corner in found}]
        if unknown:
            raise characterise.CharError(f"no corner {', '.join(unknown)} in {config.CONFIG} or the files it includes")
        found = [corner for corner in found if corner.name in names]
    return found


def modules(names):
    unknown = [name for name in names if name not in build.CELLS]
    if unknown:
        raise draw.RuleError(f"no cell {', '.join(unknown)}; the library has {', '.join(build.CELLS)}")
    return [build.CELLS[name] for name in names]


def write_libraries(corners):
    """build/lib/*.lib from the results of every cell at each corner."""
    numbers = template.load()
    area = round(numbers.width * numbers.height, 4)
    cells = [characterise.cell_of(module) for module in build.CELLS.values()]
    for corner in corners:
        results = [characterise.load_results(cell.name, corner.name) for cell in cells]
        text = liberty.write(corner, cells, results, {cell.name: area for cell in cells})
        path = Path(corner.lib)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"imshift: wrote {path}")


def libraries():
    found = []
    for corner in characterise.corners():
        path = Path(corner.lib)
        if not path.is_file():
            raise characterise.CharError(f"{path} does not exist: run imshift characterise (make lib) first")
        found.append((corner.name, str(path), liberty.read(path.read_text())))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imshift")
    commands = parser.add_subparsers(dest="command", required=True)
    gds = commands.add_parser("gds", help="draw slices into GDS")
    gds.add_argument("cells", nargs="*", default=list(build.CELLS))
    gds.add_argument("--out", default="build/gds")
    sch = commands.add_parser("schematic", help="write the converters' schematics from their sizing tables")
    sch.add_argument("cells", nargs="*", default=list(build.SCHEMATICS))
    sch.add_argument("--out", default="schematics")
    lef_ = commands.add_parser("lef", help="write the LEF of slices")
    lef_.add_argument("cells", nargs="*", default=list(build.CELLS))
    lef_.add_argument("--out", default="build/lef")
    char = commands.add_parser("characterise", help="ngspice runs on build/extracted, then build/lib")
    char.add_argument("cells", nargs="*", default=list(build.CELLS))
    char.add_argument("--corner", action="append", default=[], help="a corner of the specification (default: all)")
    char.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores)")
    commands.add_parser("liberty", help="write build/lib from the last characterisation")
    ver = commands.add_parser("verilog", help="Verilog models with delays from the typical Liberty")
    ver.add_argument("--out", default="build/verilog")
    sheets = commands.add_parser("datasheets", help="datasheets from the Liberty of every corner")
    sheets.add_argument("--out", default="build/datasheets")
    study_ = commands.add_parser("study", help="our deck on the kit's sg13g2_LevelUp, then doc/study.rst")
    study_.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores)")
    study_.add_argument("--kit-cell", default=study.KIT_CELL)
    study_.add_argument("--page", default=str(study.PAGE))
    study_.add_argument("--plot", default=str(study.PLOT))
    size = commands.add_parser("size", help="the sizing loop of the converters, then doc/sizing.rst")
    size.add_argument("cells", nargs="+", help="converters by short name: dvf4, std, pass, halflatch")
    size.add_argument("--axis", action="append", default=[], metavar="KEY=V1,V2",
                      help="sweep only these values of one axis in every grid of the table")
    size.add_argument("--grid", action="append", default=[], metavar="NAME",
                      help="run only this grid of the table; the choice takes the others' saved results")
    size.add_argument("--corner", action="append", default=[], help="a corner of the specification (default: all)")
    size.add_argument("--jobs", type=int, default=None, help="points in parallel (default: the cores)")
    size.add_argument("--out", default=str(sizing.OUT))
    size.add_argument("--page", default=str(sizing.PAGE))
    conv = commands.add_parser("converge", help="the transient settings' convergence table, doc/benches.rst")
    conv.add_argument("--section", action="append", default=[], choices=list(converge.SECTIONS),
                      help="run only this kind of deck; the page takes the others' saved results")
    conv.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores)")
    conv.add_argument("--saved", action="store_true", help="run nothing; write the page from the saved results")
    conv.add_argument("--page", default=str(converge.PAGE))
    row_ = commands.add_parser("row", help="the abutment array imshift_row: its GDS and its schematic")
    row_.add_argument("--gds", default="build/gds/imshift_row.gds")
    row_.add_argument("--schematic", default="schematics/imshift_row.spice")
    demo_ = commands.add_parser("demo", help="the demonstrator tile imshift_demo: its GDS and its schematic")
    demo_.add_argument("--gds", default="build/gds/imshift_demo.gds")
    demo_.add_argument("--schematic", default="schematics/imshift_demo.spice")
    demo_.add_argument("--pad", default=demo.PAD_CELL, help="the kit's pad cell under each slice")
    args = parser.parse_args(argv)

    try:
        if args.command == "gds":
            for path in build.write_gds(args.cells, args.out):
                print(f"imshift: wrote {path}")
        elif args.command == "schematic":
            folder = Path(args.out)
            folder.mkdir(parents=True, exist_ok=True)
            for name in args.cells:
                if name not in build.SCHEMATICS:
                    raise sizes.SizeError(f"{name} has no sizing table; the cells drawn from one are "
                                          f"{', '.join(build.SCHEMATICS)}")
                path = folder / f"{name}.spice"
                path.write_text(schematic.write(build.SCHEMATICS[name]))
                print(f"imshift: wrote {path}")
        elif args.command == "lef":
            folder = Path(args.out)
            folder.mkdir(parents=True, exist_ok=True)
            for name in args.cells:
                layout, cell = build.layout_of(name)
                path = folder / f"{name}.lef"
                module = build.CELLS[name]
                path.write_text(lef.write_lef(layout, cell, module.PORTS, tuple(module.OUTPUTS)))
                print(f"imshift: wrote {path}")
        elif args.command == "characterise":
            chosen = corners_named(args.corner)
            if args.jobs is not None and args.jobs < 1:
                raise characterise.CharError("--jobs must be at least 1")
            characterise.characterise(modules(args.cells), chosen, args.jobs)
            write_libraries(chosen)
        elif args.command == "liberty":
            write_libraries(characterise.corners())
        elif args.command == "verilog":
            typical = [corner.name for corner in characterise.corners() if corner.process == "tt"]
            found = [entry for entry in libraries() if entry[0] in typical]
            if len(found) != 1:
                raise characterise.CharError(f"{len(found)} typical corners in {config.CONFIG} and its includes, not one")
            _, source, library = found[0]
            folder = Path(args.out)
            folder.mkdir(parents=True, exist_ok=True)
            for name in build.CELLS:
                path = folder / f"{name}.v"
                path.write_text(verilog.model(name, library, source))
                print(f"imshift: wrote {path}")
        elif args.command == "datasheets":
            found = libraries()
            folder = Path(args.out)
            folder.mkdir(parents=True, exist_ok=True)
            for name, module in build.CELLS.items():
                about = " ".join(module.__doc__.split())
                path = folder / f"{name}.rst"
                path.write_text(datasheet.sheet(name, found, about))
                print(f"imshift: wrote {path}")
        elif args.command == "study":
            if args.jobs is not None and args.jobs < 1:
                raise study.StudyError("--jobs must be at least 1")
            found = study.study(characterise.corners(), build.CELLS["imshift_std"].PORTS, args.jobs,
                                kit_cell=args.kit_cell)
            tables, runs, points, chosen, passed_over, enable, down = found
            plot = Path(args.plot)
            study.plot(points, plot)
            print(f"imshift: wrote {plot}")
            page = Path(args.page)
            page.parent.mkdir(parents=True, exist_ok=True)
            page.write_text(study.page(characterise.corners(), tables, runs, points, chosen, passed_over,
                                       plot.relative_to(page.parent), enable, down))
            print(f"imshift: wrote {page}")
        elif args.command == "size":
            if args.jobs is not None and args.jobs < 1:
                raise sizing.SizingError("--jobs must be at least 1")
            command = "imshift " + shlex.join(sys.argv[1:] if argv is None else argv)
            full = not args.axis and not args.corner
            results = sizing.size(args.cells, args.axis, corners_named(args.corner), args.jobs, args.out, command,
                                  grids=args.grid, full=full)
            page = Path(args.page)
            page.parent.mkdir(parents=True, exist_ok=True)
            page.write_text(sizing.page(results, args.out, cells=list(results)))
            print(f"imshift: wrote {page}")
            refused = [f"{cell}: {found['choice']['refused']}" for cell, found in results.items()
                       if full and not found["choice"]["written"]]
            for cell, found in results.items():
                if found["choice"]["written"]:
                    print(f"imshift: wrote the choice of {cell} into {sizes.load(cell).path}")
            if refused:
                raise sizing.SizingError("the sizing table was not written: " + "; ".join(refused))
        elif args.command == "converge":
            if args.jobs is not None and args.jobs < 1:
                raise converge.ConvergeError("--jobs must be at least 1")
            corners = characterise.corners()
            ran = {} if args.saved else converge.converge(args.section or list(converge.SECTIONS), corners, args.jobs)
            results = {section: ran[section] if section in ran else converge.load(section)
                       for section in converge.SECTIONS}
            page = Path(args.page)
            page.parent.mkdir(parents=True, exist_ok=True)
            page.write_text(converge.page(results, converge.in_use(), corners))
            print(f"imshift: wrote {page}")
        elif args.command == "row":
            for path in row.write(args.gds, args.schematic):
                print(f"imshift: wrote {path}")
        elif args.command == "demo":
            layout, _, _ = demo.tile(args.pad)
            gds = Path(args.gds)
            gds.parent.mkdir(parents=True, exist_ok=True)
            layout.write(str(gds))
            print(f"imshift: wrote {gds}")
            netlist = Path(args.schematic)
            netlist.write_text(demo.schematic())
            print(f"imshift: wrote {netlist}")
    except (draw.RuleError, checks.CheckError, config.ConfigError, characterise.CharError, study.StudyError, converge.ConvergeError,
            tech.KitError, sizes.SizeError, sizing.SizingError, demo.DemoError, ValueError) as error:
        sys.exit(f"imshift: {error}")


if __name__ == "__main__":
    main()
