"""imshift_tap: tap and fill slice, ties and rails only."""
from .frame import draw_frame

NAME = "imshift_tap"
PORTS = ("VDD", "VDDH", "VSS")
# no signal pins
INPUTS = {}
OUTPUTS = {}
ROLE = "tap"


def draw(canvas, template):
    draw_frame(canvas, template)
