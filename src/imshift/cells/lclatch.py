"""imshift_lclatch: a level-converting latch. D and G each pass through imshift_dvf4's lv input stage
and DVF4 core, which drive a static latch on VDDH; Q follows D while G is high and holds while G is
low."""
from .. import sizes as sizes_
from ..draw import RuleError
from . import dvf4

NAME = "imshift_lclatch"
TITLE = "level-converting latch, DVF4 on D and on G and a latch on VDDH, 1.2 V to 3.3 V"
PORTS = ("D", "G", "Q", "VDD", "VDDH", "VSS")
# signal pins and the rail each swings to; Q is the latch's state
INPUTS = {"D": "VDD", "G": "VDD"}
OUTPUTS = {"Q": ("VDDH", "IQ")}
ROLE = "latch"
LATCH = {"enable": "G", "data_in": "D"}
# the pin that meets the pad's padres at the pad edge
PAD_PIN = "Q"


def converter(prefix, pin, output):
    """imshift_dvf4's stage and core on one input, each device and inner net under the prefix."""
    nets = {"A": pin, "X": output, "VDD": "VDD", "VDDH": "VDDH", "VSS": "VSS"}
    return tuple(
        (f"{comment}, {pin}", tuple(
            (prefix + name, " ".join(nets.get(node, prefix.lower() + node) for node in nodes.split()), model)
            for name, nodes, model in group))
        for comment, group in dvf4.CIRCUIT)


# devices as drain, gate, source and bulk; the converters' sizes are in dvf4.toml, the latch's in
# lclatch.toml
CIRCUIT = (
    *converter("D", "D", "dh"),
    *converter("G", "G", "gh"),
    ("latch on VDDH", (
        ("MDN", "db dh VSS VSS", "sg13_hv_nmos"),
        ("MDP", "db dh VDDH VDDH", "sg13_hv_pmos"),
        ("MBN", "gb gh VSS VSS", "sg13_hv_nmos"),
        ("MBP", "gb gh VDDH VDDH", "sg13_hv_pmos"),
        ("MCN", "gt gb VSS VSS", "sg13_hv_nmos"),
        ("MCP", "gt gb VDDH VDDH", "sg13_hv_pmos"),
        ("MTN", "s gt db VSS", "sg13_hv_nmos"),
        ("MTP", "s gb db VDDH", "sg13_hv_pmos"),
        ("MQN", "Q s VSS VSS", "sg13_hv_nmos"),
        ("MQP", "Q s VDDH VDDH", "sg13_hv_pmos"),
        ("MFP1", "fp Q VDDH VDDH", "sg13_hv_pmos"),
        ("MFP2", "s gt fp VDDH", "sg13_hv_pmos"),
        ("MFN2", "s gb fn VSS", "sg13_hv_nmos"),
        ("MFN1", "fn Q VSS VSS", "sg13_hv_nmos"),
    )),
)
# the converters' devices take the size of their namesake in dvf4.toml
SIZED_AS = {prefix + name: name for prefix in ("D", "G") for _, group in dvf4.CIRCUIT for name, _, _ in group}


def draw(canvas, template, sizes=None):
    sizes = sizes or sizes_.load(NAME).devices
    raise RuleError(f"{NAME} is not drawn yet")
