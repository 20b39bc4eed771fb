"""imshift_demo: eight imshift_dvf4 slices between a core stub of kit standard cells and eight
sg13g2_IOPadAnalog pads, with an imshift_tap slice at each end."""
import klayout.db as db

from . import draw, fill, tech, template as template_
from .build import CELLS
from .draw import RuleError

NAME = "imshift_demo"
PAD_CELL = "sg13g2_IOPadAnalog"
SLICE = "imshift_dvf4"
END = "imshift_tap"
PADS = 8
PAD_HEIGHT = 180.00
IO_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# core stub: rows of the kit's CoreSite, the bottom one R0
SITE = 0.48
ROW_HEIGHT = 3.78
ROWS = 8
RAIL_HALF = 0.22
# The bottom row sits 0.43 um above the slices, with a Metal1 bridge joining the two VSS rails: a row
# whose VSS rail overlaps the slices' puts its tap contacts 0.08 um from the slices' (Cnt.b), and
# 0.42 um is the least gap at which pSD.b holds.
STUB_GAP = 0.43
BUFFER = "sg13g2_buf_2"
BUFFER_SITES = 5
BUFFER_X = (1.105, 1.10)    # a Via1 on the output pin X, from the cell's origin
BUFFER_A = (1.9475, 1.68)   # a Via1 on the input pin A
FILLS = (("sg13g2_fill_8", 8), ("sg13g2_fill_4", 4), ("sg13g2_fill_2", 2), ("sg13g2_fill_1", 1))

# pad bands, in the pad's own y (sg13g2_io.lef): the straps under the end slices join each band's pieces
IOVDD_BAND = (66.0, 119.0)
IOVSS_BAND = (7.0, 60.0)
VDD_BAND = (160.0, 178.0)
STRAP_WIDTH = 28.0          # with its overlap of the pad, under the 30 um of Slt.c, so it needs no slits
STRAP_INTO_PAD = 0.50
STRAP_LAYERS = ("Metal3", "Metal4", "Metal5")
WIRE2 = 0.24
VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE = 0.19, 0.29, 0.05   # Vn.a, Vn.b1 (arrays), Vn.c1


class DemoError(RuntimeError):
    """The tile cannot be assembled: a missing kit file or cell, or a geometry that does not fit."""


def kit_cells(layout, path, names):
    """Reads a kit GDS into the layout and returns its named cells; a missing name is refused."""
    if not path.is_file():
        raise DemoError(f"{path} does not exist")
    layout.read(str(path))
    found = {}
    for name in names:
        if not isinstance(name, str) or not name or layout.cell(name) is None:
            raise DemoError(f"{path.name} has no cell {name!r}")
        found[name] = layout.cell(name)
    return found


def via_array(canvas, via, lower, upper, x1, y1, x2, y2):
    """Vias filling a box, with both metals over it and the end-of-line enclosure on every side;
    lower None leaves the lower metal to a pin that is already there."""
    pitch = VIA_SIZE + VIA_SPACE
    columns = int((x2 - x1 - 2 * VIA_ENCLOSURE + VIA_SPACE) / pitch + 1e-9)
    rows = int((y2 - y1 - 2 * VIA_ENCLOSURE + VIA_SPACE) / pitch + 1e-9)
    if columns < 1 or rows < 1:
        raise RuleError(f"no {via} fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    width = columns * pitch - VIA_SPACE
    height = rows * pitch - VIA_SPACE
    left = tech.snap((x1 + x2 - width) / 2)
    bottom = tech.snap((y1 + y2 - height) / 2)
    for column in range(columns):
        for row in range(rows):
            x = tech.snap(left + column * pitch)
            y = tech.snap(bottom + row * pitch)
            canvas.box(via, x, y, x + VIA_SIZE, y + VIA_SIZE)
    for metal in (lower, upper):
        if metal:
            canvas.box(metal, x1, y1, x2, y2)


def label(canvas, layer, net, x, y):
    canvas.label(f"{layer}.text", net, x, y)


def pin_x(layout, cell, net):
    """x of a slice's pin label on Metal2."""
    layer = layout.layer(*tech.LAYERS["Metal2.text"])
    for shape in cell.shapes(layer).each():
        if shape.is_text() and shape.text_string == net:
            return shape.text_dpos.x
    raise DemoError(f"{cell.name} has no {net} label on Metal2")


def fill_row(start, stop):
    """Fill cells covering sites start to stop, widest first: [(site, cell)]."""
    placed = []
    site = start
    for name, width in FILLS:
        while stop - site >= width:
            placed.append((site, name))
            site += width
    return placed


def tile(pad=PAD_CELL, kit=tech.KIT):
    """The tile's layout and top cell, and the places its tests read back."""
    root = tech.kit_root(kit)
    template = template_.load()
    width, height = template.width, template.height
    layout = draw.new_layout()

    # our slices, drawn into this layout
    slices = {}
    for name in (SLICE, END):
        slices[name] = layout.create_cell(name)
        CELLS[name].draw(draw.Canvas(layout, slices[name]), template)
    a_x = pin_x(layout, slices[SLICE], "A")

    # the kit's pad and standard cells, placed as they are
    pads = kit_cells(layout, root / IO_GDS, [pad])
    kit = kit_cells(layout, root / STDCELL_GDS, [BUFFER] + [name for name, _ in FILLS])
    top = layout.create_cell(NAME)
    canvas = draw.Canvas(layout, top)
    tile_width = (PADS + 2) * width
    slice_y = PAD_HEIGHT
    places = {"pads": [], "slices": []}

    # pads and slices on the pitch, a tap slice at each end
    for index in range(PADS):
        x = (index + 1) * width
        canvas.place(pads[pad], x, 0)
        canvas.place(slices[SLICE], x, slice_y)
        places["pads"].append(x)
        places["slices"].append(x)
    for x in (0.0, tile_width - width):
        canvas.place(slices[END], x, slice_y)

    # core stub: the bottom row R0, the next MX on the shared VDD rail, and so on
    row_y = tech.snap(slice_y + height + STUB_GAP)
    # the kit cells' rails and wells overhang a row's ends, so the stub starts one site in
    stub_x = SITE
    sites = int((tile_width - 2 * stub_x) / SITE + 1e-9)
    buffers = {}
    for index in range(PADS):
        target = places["slices"][index] + a_x - BUFFER_X[0]
        buffers[round((target - stub_x) / SITE)] = index
    for row in range(ROWS):
        mirrored = row % 2 == 1
        origin = tech.snap(row_y + ROW_HEIGHT * (row + 1 if mirrored else row))
        cells, site = [], 0
        if row == 0:
            for start in sorted(buffers):
                cells += fill_row(site, start) + [(start, BUFFER)]
                site = start + BUFFER_SITES
        cells += fill_row(site, sites)
        for start, name in cells:
            canvas.place(kit[name], tech.snap(stub_x + start * SITE), origin, mirror=mirrored)
    stub_top = tech.snap(row_y + ROWS * ROW_HEIGHT)
    places["stub"] = (row_y, stub_top)
    places["stub_x"] = (stub_x, tech.snap(stub_x + sites * SITE))

    # VSS: a Metal1 bridge from the slices' rail to the bottom row's
    vss_low, vss_high = template["rails.VSS"]
    bridge = (slice_y + vss_high - 0.04, row_y - RAIL_HALF + 0.05)
    canvas.box("Metal1", 0, bridge[0], tile_width, bridge[1])

    # each buffer drives its slice's A and takes its own tile pin at the top edge
    for start, index in sorted(buffers.items()):
        x0 = tech.snap(stub_x + start * SITE)
        out_x, out_y = tech.snap(x0 + BUFFER_X[0]), tech.snap(row_y + BUFFER_X[1])
        in_x, in_y = tech.snap(x0 + BUFFER_A[0]), tech.snap(row_y + BUFFER_A[1])
        a_pin = tech.snap(places["slices"][index] + a_x)
        # the jog runs over the bottom row's VSS rail, clear of the slice's Metal2 below its top edge
        jog = row_y
        for x, y in ((out_x, out_y), (in_x, in_y)):
            via_array(canvas, "Via1", None, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        canvas.box("Metal2", out_x - WIRE2 / 2, jog - WIRE2 / 2, out_x + WIRE2 / 2, out_y)
        canvas.box("Metal2", min(out_x, a_pin) - WIRE2 / 2, jog - WIRE2 / 2, max(out_x, a_pin) + WIRE2 / 2,
                   jog + WIRE2 / 2)
        canvas.box("Metal2", a_pin - WIRE2 / 2, slice_y + height - 0.30, a_pin + WIRE2 / 2, jog + WIRE2 / 2)
        canvas.box("Metal2", in_x - WIRE2 / 2, in_y, in_x + WIRE2 / 2, stub_top + RAIL_HALF)
        canvas.box("Metal2.pin", in_x - WIRE2 / 2, stub_top - 0.50, in_x + WIRE2 / 2, stub_top + RAIL_HALF)
        label(canvas, "Metal2", f"IN{index}", in_x, stub_top)

    # the stub's rails join the slices' at both ends on Metal2
    vdd_low, vdd_high = template["rails.VDD"]
    vdd_rails = [tech.snap(row_y + ROW_HEIGHT * (2 * k + 1)) for k in range(ROWS // 2)]
    vss_rails = [tech.snap(row_y + ROW_HEIGHT * 2 * k) for k in range(ROWS // 2 + 1)]
    for side in (1, -1):
        for offset, rails, lowest in ((20.0, vdd_rails, slice_y + (vdd_low + vdd_high) / 2),
                                      (30.0, vss_rails, slice_y + (vss_low + vss_high) / 2)):
            x = offset if side == 1 else tile_width - offset
            canvas.box("Metal2", x - 0.50, lowest - 0.25, x + 0.50, rails[-1] + 0.25)
            for y in [lowest] + rails:
                via_array(canvas, "Via1", "Metal1", "Metal2", x - 0.50, y - 0.20, x + 0.50, y + 0.20)

    # under each end slice: Metal3 to Metal5 straps join the pads' iovdd and iovss pieces, a riser
    # takes iovdd to the slices' VDDH rail, and the pads' vdd band reaches the VDD rail
    vddh_low, vddh_high = template["rails.VDDH"]
    for side in ("left", "right"):
        def span(x1, x2):
            if side == "left":
                return width - x2, width - x1
            return tile_width - width + x1, tile_width - width + x2
        into = span(-STRAP_INTO_PAD, STRAP_WIDTH)
        for low, high in (IOVDD_BAND, IOVSS_BAND):
            for layer in STRAP_LAYERS:
                canvas.box(layer, into[0], low, into[1], high)
        riser = span(STRAP_WIDTH - 6.0, STRAP_WIDTH)
        canvas.box("Metal3", riser[0], IOVDD_BAND[1] - 1.0, riser[1], slice_y + vddh_high)
        via_array(canvas, "Via2", "Metal2", "Metal3", riser[0], slice_y + vddh_low + 0.10, riser[1],
                  slice_y + vddh_high - 0.10)
        via_array(canvas, "Via1", "Metal1", "Metal2", riser[0], slice_y + vddh_low + 0.10, riser[1],
                  slice_y + vddh_high - 0.10)
        # iovss reaches the slices' VSS rail on Metal2, so both grounds meet in metal and not only
        # through the substrate
        bar = span(STRAP_WIDTH - 1.0, 46.0)
        ground = span(40.0, 46.0)
        canvas.box("Metal3", bar[0], 40.0, bar[1], 50.0)
        via_array(canvas, "Via2", "Metal2", "Metal3", ground[0], 40.0, ground[1], 50.0)
        canvas.box("Metal2", ground[0], 40.0, ground[1], slice_y + vss_high)
        via_array(canvas, "Via1", "Metal1", "Metal2", ground[0], slice_y + vss_low + 0.05, ground[1],
                  slice_y + vss_high - 0.05)
        vdd = span(2.0, 20.0)
        strap = span(-STRAP_INTO_PAD, 20.0)
        canvas.box("Metal3", strap[0], VDD_BAND[0], strap[1], VDD_BAND[1])
        via_array(canvas, "Via2", "Metal2", "Metal3", vdd[0], VDD_BAND[1] - 6.0, vdd[1], VDD_BAND[1])
        canvas.box("Metal2", vdd[0], VDD_BAND[1] - 6.0, vdd[1], slice_y + vdd_high)
        via_array(canvas, "Via1", "Metal1", "Metal2", vdd[0], slice_y + vdd_low, vdd[1], slice_y + vdd_high)

    # the pads' bond pins and the supplies, labelled in the top cell
    for index, x in enumerate(places["pads"]):
        label(canvas, "Metal2", f"PAD{index}", x + width / 2, 1.5)
    for net in ("VDDH", "VDD", "VSS"):
        low, high = template[f"rails.{net}"]
        label(canvas, "Metal1", net, width / 2, slice_y + (low + high) / 2)
    fill.fill(layout, top)
    canvas.box("prBoundary", 0, 0, tile_width, tech.snap(stub_top + RAIL_HALF))

    # only the cells the tile uses stay in the layout
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)
    return layout, top, places


def schematic(pads=PADS):
    """The tile's schematic, written from its plan and not from the layout. The pad comes from the
    kit's SPICE netlist; its vss and iovss are our VSS, because all three tap the same substrate."""
    inputs = " ".join(f"IN{index}" for index in range(pads))
    bonds = " ".join(f"PAD{index}" for index in range(pads))
    lines = [f"* Generated by imshift demo (src/imshift/demo.py); do not edit.",
             f"* {NAME}: {pads} {SLICE} slices on {PAD_CELL} pads, a tap slice at each end, a core stub",
             "",
             ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi",
             f".include {SLICE}.spice",
             f".include {END}.spice",
             "",
             f".subckt {NAME} {inputs} {bonds} VDD VDDH VSS"]
    for index in range(pads):
        lines += ["", f"* pad {index}: the stub's buffer drives A, and X reaches the pad through padres",
                  f"XB{index} A{index} IN{index} VDD VSS {BUFFER}",
                  f"XS{index} A{index} X{index} VDD VDDH VSS {SLICE}",
                  f"XP{index} VSS VDD VSS VDDH PAD{index} X{index} {PAD_CELL}"]
    lines += ["", "* tap slices at both ends", f"XT0 VDD VDDH VSS {END}", f"XT1 VDD VDDH VSS {END}",
              "", ".ends", ""]
    return "\n".join(lines)
