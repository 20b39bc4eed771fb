"""The "imshift" KLayout library, so the GUI can place our own PCells."""
import klayout.db as db

from .. import tech
from ..draw import Canvas, RuleError, number
from .mos import draw_mos
from .ties import draw_rail, draw_tie, draw_via1

NAME = "imshift"


class Declaration(db.PCellDeclarationHelper):

    def produce_impl(self):
        # KLayout catches the exception and keeps whatever was drawn before it,
        # so we clear the shapes. A refused variant is then empty and carries
        # the message as a text on the error layer, which place() raises again.
        try:
            self.draw(Canvas(self.layout, self.cell))
        except Exception:
            self.cell.clear_shapes()
            raise


class MosCell(Declaration):

    def __init__(self):
        super().__init__()
        self.param("polarity", self.TypeString, "Polarity", default="n",
                   choices=[("NMOS", "n"), ("PMOS", "p")])
        self.param("hv", self.TypeBoolean, "HV device (ThickGateOx)", default=False)
        self.param("w", self.TypeDouble, "Width per finger", unit="um", default=1.0)
        self.param("l", self.TypeDouble, "Length", unit="um", default=tech.GAT_A1)
        self.param("nf", self.TypeInt, "Fingers", default=1)
        self.param("strap", self.TypeString, "Poly strap", default="top",
                   choices=[("Top", "top"), ("Bottom", "bottom")])
        self.param("head", self.TypeString, "Gate contact", default="left",
                   choices=[("Left", "left"), ("Right", "right"), ("None", "none")])

    def display_text_impl(self):
        kind = ("hv " if self.hv else "lv ") + ("pmos" if self.polarity == "p" else "nmos")
        return f"{kind} w={self.w} l={self.l} nf={self.nf}"

    def draw(self, canvas):
        draw_mos(canvas, self.polarity, self.hv, self.w, self.l, self.nf,
                 strap=self.strap, head=self.head)


class TieCell(Declaration):

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Kind", default="ptap",
                   choices=[("Substrate tie (ptap)", "ptap"), ("NWell tie (ntap)", "ntap")])
        self.param("length", self.TypeDouble, "Length", unit="um", default=2.0)
        self.param("width", self.TypeDouble, "Width", unit="um", default=0.40)

    def display_text_impl(self):
        return f"{self.kind} {self.length} x {self.width}"

    def draw(self, canvas):
        draw_tie(canvas, self.kind, self.length, self.width)


class ViaCell(Declaration):

    def __init__(self):
        super().__init__()
        self.param("columns", self.TypeInt, "Columns", default=1)
        self.param("rows", self.TypeInt, "Rows", default=1)

    def display_text_impl(self):
        return f"via1 {self.columns} x {self.rows}"

    def draw(self, canvas):
        draw_via1(canvas, 0.0, 0.0, self.columns, self.rows)


class RailCell(Declaration):

    def __init__(self):
        super().__init__()
        self.param("net", self.TypeString, "Net", default="VSS")
        self.param("layer", self.TypeString, "Layer", default="Metal1",
                   choices=[("Metal1", "Metal1"), ("Metal2", "Metal2")])
        self.param("width", self.TypeDouble, "Width", unit="um", default=0.44)
        self.param("length", self.TypeDouble, "Length", unit="um", default=2.0)

    def display_text_impl(self):
        return f"{self.net} rail on {self.layer}"

    def draw(self, canvas):
        if not isinstance(self.net, str) or not self.net.strip():
            raise RuleError(f"net = {self.net!r} must be a net name")
        width = number("width", self.width)
        length = number("length", self.length)
        if width <= 0 or length <= 0:
            raise RuleError(f"rail {length} x {width} um must have a positive length and width")
        draw_rail(canvas, self.net.strip(), self.layer, 0.0, 0.0, length, width)


CELLS = {
    "imshift_mos": MosCell,
    "imshift_tie": TieCell,
    "imshift_via1": ViaCell,
    "imshift_rail": RailCell,
}


def register():
    """Registers the library once and returns it; later calls return the same one."""
    library = db.Library.library_by_name(NAME)
    if library is not None:
        return library
    library = db.Library()
    library.description = "imshift level shifter devices (IHP SG13G2)"
    library.layout().dbu = tech.DBU
    for name, declaration in CELLS.items():
        library.layout().register_pcell(name, declaration())
    library.register(NAME)
    return library


def errors(cell):
    """Messages that KLayout left on the error layer when the variant was refused."""
    layer = cell.layout().error_layer()
    return [shape.text_string for shape in cell.shapes(layer).each() if shape.is_text()]


def place(layout, name, parameters):
    """Creates a variant in layout, raising RuleError where KLayout would leave an empty cell."""
    register()
    cell = layout.create_cell(name, NAME, parameters)
    if cell is None:
        raise RuleError(f"{name} is not a PCell of the {NAME} library")
    messages = errors(cell)
    if messages:
        raise RuleError(messages[0].splitlines()[0].removesuffix(" in PCellDeclaration.produce"))
    return cell
