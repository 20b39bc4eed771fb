"""imshift command line: gds and lef views of the slices."""
import argparse
import sys
from pathlib import Path

from . import build, checks, draw, lef, tech


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imshift")
    commands = parser.add_subparsers(dest="command", required=True)
    gds = commands.add_parser("gds", help="draw slices into GDS")
    gds.add_argument("cells", nargs="*", default=list(build.CELLS))
    gds.add_argument("--out", default="build/gds")
    lef_ = commands.add_parser("lef", help="write the LEF of slices")
    lef_.add_argument("cells", nargs="*", default=list(build.CELLS))
    lef_.add_argument("--out", default="build/lef")
    args = parser.parse_args(argv)

    try:
        if args.command == "gds":
            for path in build.write_gds(args.cells, args.out):
                print(f"imshift: wrote {path}")
        else:
            folder = Path(args.out)
            folder.mkdir(parents=True, exist_ok=True)
            for name in args.cells:
                layout, cell = build.layout_of(name)
                path = folder / f"{name}.lef"
                path.write_text(lef.write_lef(layout, cell, build.CELLS[name].PORTS))
                print(f"imshift: wrote {path}")
    except (draw.RuleError, checks.CheckError, tech.KitError, ValueError) as error:
        sys.exit(f"imshift: {error}")


if __name__ == "__main__":
    main()
