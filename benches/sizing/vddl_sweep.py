#!/usr/bin/env python3
"""Lowest input supply, delay and static current of a converter, schematic or netlist, per corner."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from imshift import tech
from imshift.pcells import mos

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "sizing" / "converter_schematic.sp"
BUILD = ROOT / "build" / "sizing"

STEP_MV = 10
FLOOR_MV = 100
MAX_JOBS = 2


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    vddh: float
    temp: int


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "mos_tt", 1.20, 3.30, 25),
        Corner("ss", "mos_ss", 1.08, 3.00, 125),
        Corner("ss_m40", "mos_ss", 1.08, 3.00, -40),
    )
}


@dataclass(frozen=True)
class Converter:
    cell: str
    devices: tuple  # the hv devices that --size may set

    @property
    def schematic(self):
        return ROOT / "schematics" / f"{self.cell}.spice"


CONVERTERS = {
    "dvf4": Converter("imshift_dvf4", ("XM1", "XM2", "XM3", "XM4")),
    "std": Converter("imshift_std", ("XMN1", "XMN2", "XMP1", "XMP2")),
}


@dataclass
class Device:
    name: str
    nodes: str
    model: str
    width: float
    length: float
    fingers: int

    def line(self):
        return (f"{self.name} {self.nodes} {self.model} "
                f"w={microns(self.width)}u l={microns(self.length)}u ng={self.fingers}")

    def label(self):
        text = f"{microns(self.width)}/{microns(self.length)}"
        return text if self.fingers == 1 else f"{text}x{self.fingers}"


def microns(value):
    # Print a third decimal where it is set, because two would round a 5 nm grid
    # size (0.745) to another device than the one check_rules passed.
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


class SweepError(Exception):
    pass


DEVICE_LINE = re.compile(
    r"^(X\w+) (\S+ \S+ \S+ \S+) (sg13_hv_nmos|sg13_hv_pmos) "
    r"w=([0-9.]+)u l=([0-9.]+)u ng=([0-9]+)$", re.MULTILINE)
MIN_LENGTH = {"sg13_hv_nmos": tech.GAT_A3, "sg13_hv_pmos": tech.GAT_A4}
MIN_WIDTH = mos.MIN_WIDTH[0]
MAX_FINGER_WIDTH = 4.0
GRID_NM = round(tech.GRID * 1000)


def core_devices(text, converter):
    devices = {}
    for match in DEVICE_LINE.finditer(text):
        name, nodes, model, width, length, fingers = match.groups()
        if name in converter.devices:
            devices[name] = Device(name, nodes, model, float(width), float(length), int(fingers))
    missing = [name for name in converter.devices if name not in devices]
    if missing:
        raise SweepError(f"{converter.schematic.name}: no hv device line for {', '.join(missing)}")
    return devices


def parse_size(text):
    match = re.fullmatch(r"([A-Z]+[0-9]+)=([0-9]+(?:\.[0-9]+)?)/([0-9]+(?:\.[0-9]+)?)(?:/([0-9]+))?", text)
    if not match:
        raise argparse.ArgumentTypeError(f"size '{text}' is not NAME=W/L or NAME=W/L/NG (um)")
    name, width, length, fingers = match.groups()
    return "X" + name, float(width), float(length), int(fingers or 1)


def apply_sizes(devices, sizes, converter):
    for name, width, length, fingers in sizes:
        if name not in devices:
            known = ", ".join(device[1:] for device in converter.devices)
            raise SweepError(f"{converter.cell} has no device {name[1:]} to size; it has {known}")
        devices[name].width, devices[name].length, devices[name].fingers = width, length, fingers


def check_rules(device):
    problems = []
    if device.length < MIN_LENGTH[device.model] - 1e-9:
        problems.append(f"L {device.length} um below {MIN_LENGTH[device.model]} um")
    if device.fingers < 1:
        raise SweepError(f"{device.name}: {device.fingers} fingers")
    finger = device.width / device.fingers
    if finger < MIN_WIDTH - 1e-9:
        problems.append(f"W {device.width} um on {device.fingers} finger(s) is below {MIN_WIDTH} um a finger")
    if finger > MAX_FINGER_WIDTH + 1e-9:
        problems.append(f"W {device.width} um on {device.fingers} finger(s) exceeds "
                        f"{MAX_FINGER_WIDTH} um a finger")
    for value in (device.width, device.length, finger):
        nanometres = value * 1000
        if abs(nanometres - round(nanometres / GRID_NM) * GRID_NM) > 1e-6:
            problems.append(f"{value} um is off the {GRID_NM} nm grid")
    if problems:
        raise SweepError(f"{device.name}: " + ", ".join(problems))


def substitute(text, pattern, replacement):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise SweepError(f"{DECK.name}: expected one line matching '{pattern}', found {count}")
    return result


def run_deck(corner, folder, vdd_mv, converter):
    deck = DECK.read_text()
    deck = substitute(deck, r"^\.lib cornerMOSlv\.lib \w+$", f".lib cornerMOSlv.lib {corner.section}")
    deck = substitute(deck, r"^\.lib cornerMOShv\.lib \w+$", f".lib cornerMOShv.lib {corner.section}")
    deck = substitute(deck, r"^\.include \S*schematics/\w+\.spice$", f".include {converter.cell}.spice")
    deck = substitute(deck, r"^(XDUT a x vdd_cell vddh_cell 0) \w+$", rf"\1 {converter.cell}")
    deck = substitute(deck, r"^\.param vdd = .*$", f".param vdd = {vdd_mv / 1000:.3f}")
    deck = substitute(deck, r"^\.param vddh = .*$", f".param vddh = {corner.vddh:.3f}")
    deck = substitute(deck, r"^\.temp .*$", f".temp {corner.temp}")

    stem = f"vdd_{vdd_mv:04d}mv"
    deck_path = folder / f"{stem}.sp"
    deck_path.write_text(deck)
    # each run is bounded by its deck's transient length, and the sweep by FLOOR_MV
    process = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    log_path = folder / f"{stem}.log"
    log_path.write_text(process.stdout + process.stderr)

    # ngspice can exit 0 after an aborted analysis, so the end marker and the last
    # sample are required as well
    where = f"{corner.name} at {vdd_mv} mV ({log_path.relative_to(ROOT)})"
    results = {}
    for match in re.finditer(r"^result (\w+) ?(\S*)$", process.stdout, re.MULTILINE):
        name, value = match.groups()
        try:
            results[name] = float(value) if value else None
        except ValueError:
            raise SweepError(f"{where}: result {name} = {value!r} is not a number") from None
    if process.returncode != 0:
        raise SweepError(f"{where}: ngspice exited with status {process.returncode}")
    if results.get("done") is None:
        raise SweepError(f"{where}: the deck did not run to its end")
    for name in ("t_end", "static_a0_pa", "static_a1_pa", "x_a0", "x_a1"):
        if results.get(name) is None:
            raise SweepError(f"{where}: measure {name} failed")
    return results


def swings(corner, results):
    held = (results["x_a0"] < 0.1 * corner.vddh and results["x_a1"] > 0.9 * corner.vddh)
    return held and results.get("high_ns") is not None and results.get("low_ns") is not None


def sweep(corner, converter, devices, label, netlist=None):
    """One corner's sweep of the schematic with the given devices, or of a netlist as it is."""
    folder = BUILD / converter.cell / label / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pdk_root = Path(os.environ["PDK_ROOT"])
    shutil.copy(pdk_root / os.environ["PDK"] / "libs.tech" / "ngspice" / ".spiceinit", folder)

    if netlist is None:
        schematic = converter.schematic.read_text()
        for device in devices.values():
            schematic = re.sub(rf"^{device.name} .*$", device.line(), schematic, flags=re.MULTILINE)
        (folder / converter.schematic.name).write_text(schematic)
    else:
        text = read_netlist(netlist, converter)
        (folder / converter.schematic.name).write_text(text)

    nominal_mv = round(corner.vdd * 1000)
    nominal = run_deck(corner, folder, nominal_mv, converter)
    row = {
        "corner": corner,
        "devices": devices,
        "nominal": nominal,
        "vddl_min_mv": None,
        "failures": [],
    }
    for name in ("rise_ps", "fall_ps", "high_ns", "low_ns"):
        if nominal.get(name) is None:
            row["failures"].append(f"{corner.name}: measure {name} failed at {nominal_mv} mV")
    if not swings(corner, nominal):
        row["failures"].append(f"{corner.name}: no full swing at the nominal {nominal_mv} mV")
        return row

    passing_mv = nominal_mv
    for vdd_mv in range(nominal_mv - STEP_MV, FLOOR_MV - 1, -STEP_MV):
        if not swings(corner, run_deck(corner, folder, vdd_mv, converter)):
            row["vddl_min_mv"] = passing_mv
            return row
        passing_mv = vdd_mv
    raise SweepError(f"{corner.name}: still switching at {FLOOR_MV} mV, so the bench itself is suspect")


def read_netlist(path, converter):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no netlist {path}")
    text = path.read_text()
    if not re.search(rf"^\.subckt {converter.cell} A X VDD VDDH VSS\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise SweepError(f"{path} holds no subcircuit {converter.cell} with ports A X VDD VDDH VSS")
    return text


def number(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


def print_table(rows, converter):
    header = ["corner", "vdd", "vddh", "temp", *(name[1:] for name in converter.devices),
              "vddl_min_mv", "rise_ps", "fall_ps", "static_a0_pa", "static_a1_pa"]
    lines = []
    for row in rows:
        corner, nominal, devices = row["corner"], row["nominal"], row["devices"]
        lines.append([
            corner.name, f"{corner.vdd:.2f}", f"{corner.vddh:.2f}", str(corner.temp),
            *(devices[name].label() if devices else "-" for name in converter.devices),
            "failed" if row["vddl_min_mv"] is None else str(row["vddl_min_mv"]),
            number(nominal.get("rise_ps"), 0), number(nominal.get("fall_ps"), 0),
            number(nominal["static_a0_pa"], 1), number(nominal["static_a1_pa"], 1),
        ])
    widths = [max(len(cells[column]) for cells in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip())
    print(rule)
    for cells in lines:
        print("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    print(rule)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ss_m40"],
                        help=f"corners to run, from {', '.join(CORNERS)} (default: all)")
    parser.add_argument("--cell", choices=sorted(CONVERTERS), default="dvf4", help="converter to sweep")
    parser.add_argument("--size", action="append", type=parse_size, default=[], metavar="NAME=W/L[/NG]",
                        help="override an hv device of the schematic, W and L in um")
    parser.add_argument("--netlist", type=Path, metavar="SPICE",
                        help="sweep this netlist of the cell as it is, an extracted one say, not its schematic")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs, at most {MAX_JOBS}")
    args = parser.parse_args()

    try:
        unknown = [name for name in args.corners if name not in CORNERS]
        if unknown:
            raise SweepError(f"unknown corner {', '.join(unknown)}; known: {', '.join(CORNERS)}")
        if not 1 <= args.jobs <= MAX_JOBS:
            raise SweepError(f"--jobs must be 1 to {MAX_JOBS}")
        if shutil.which("ngspice") is None:
            raise SweepError("ngspice not found on PATH")
        if "PDK_ROOT" not in os.environ:
            raise SweepError("PDK_ROOT is not set")
        # the kit's init file loads the models through $PDK, whatever the shell had
        os.environ["PDK"] = "ihp-sg13g2"
        spiceinit = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise SweepError(f"no ngspice init file at $PDK_ROOT/{os.environ['PDK']}/libs.tech/ngspice/.spiceinit")

        converter = CONVERTERS[args.cell]
        if args.netlist is not None:
            if args.size:
                raise SweepError("--size sets schematic devices, so it cannot go with --netlist")
            read_netlist(args.netlist, converter)
            devices, label = None, "netlist"
        else:
            devices = core_devices(converter.schematic.read_text(), converter)
            apply_sizes(devices, args.size, converter)
            for device in devices.values():
                check_rules(device)
            label = "schematic"
            if args.size:
                label = "-".join(f"{name[1:]}_{devices[name].label().replace('/', '_')}"
                                 for name in sorted({name for name, *_ in args.size}))

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            rows = list(pool.map(lambda name: sweep(CORNERS[name], converter, devices, label, args.netlist),
                                 args.corners))
    except SweepError as error:
        sys.exit(f"vddl_sweep: {error}")

    print_table(rows, converter)
    failures = [failure for row in rows for failure in row["failures"]]
    if failures:
        sys.exit("vddl_sweep: " + "; ".join(failures))


if __name__ == "__main__":
    main()
