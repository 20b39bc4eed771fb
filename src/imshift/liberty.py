"""Liberty writer and reader: one library per corner, two supplies, from the characterisation results."""
import re
from pathlib import Path

from . import tech
from .characterise import LOADS_PF, SLEW_HIGH, SLEW_LOW, SLEWS_NS, CharError

TIME = 1e-9         # time_unit 1ns
LEAKAGE_UNIT = "1pW"
TEMPLATE = "imshift_template"
POWER_TEMPLATE = "imshift_power_template"
CONSTRAINT_TEMPLATE = "imshift_constraint_template"
PULSE_TEMPLATE = "imshift_pulse_template"
PASSIVE_TEMPLATE = "imshift_passive_template"


def library_name(corner):
    """The library is named as the specification names its file."""
    return Path(corner.lib).stem


def numbers(values, digits=6):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def table(name, template, slews, loads, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f'{pad}  index_1 ("{numbers(slews)}");',
             f'{pad}  index_2 ("{numbers(loads)}");',
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{numbers(row)}"' + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def vector(name, template, index, values, indent):
    pad = " " * indent
    return [f"{pad}{name} ({template}) {{", f'{pad}  index_1 ("{numbers(index)}");',
            f'{pad}  values ("{numbers(values)}");', f"{pad}}}"]


def when(state):
    return " & ".join(name if level else f"!{name}" for name, level in state.items())


def cell_lines(cell, corner, result, area):
    """One cell group. cell is a characterise.Cell, result its figures at this corner."""
    if result["cell"] != cell.name or result["corner"] != corner.name:
        raise CharError(f"results of {result['cell']} at {result['corner']} given for {cell.name} at {corner.name}")
    lines = [f"  cell ({cell.name}) {{", f"    area : {area:.4f};"]
    if cell.role == "level_shifter":
        lines += ["    is_level_shifter : true;", f"    level_shifter_type : {cell.direction};"]
    elif cell.role == "isolation":
        lines += ["    is_isolation_cell : true;"]
    elif cell.role == "tap":
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    elif cell.role == "decap":
        lines += ["    is_decap_cell : true;", "    dont_touch : true;", "    dont_use : true;"]
    for name, kind in (("VDD", "primary_power"), ("VDDH", "primary_power"), ("VSS", "primary_ground")):
        lines += [f"    pg_pin ({name}) {{", f"      pg_type : {kind};", f"      voltage_name : {name};", "    }"]
    leakage = result["leakage"]
    if not leakage:
        raise CharError(f"{cell.name} at {corner.name} has no leakage figure")
    powers = [entry["power_pw"] for entry in leakage]
    lines.append(f"    cell_leakage_power : {max(powers):.6g};")
    for entry in leakage:
        lines.append("    leakage_power () {")
        if entry["state"]:
            lines.append(f'      when : "{when(entry["state"])}";')
        lines += [f"      value : {entry['power_pw']:.6g};", "    }"]

    if cell.latch:
        return lines + latch_lines(cell, result) + ["  }"]

    for pin, rail in cell.inputs.items():
        caps = result["pins"][pin]
        rise, fall = caps["rise_capacitance"], caps["fall_capacitance"]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      related_power_pin : {rail};", "      related_ground_pin : VSS;",
                  f"      capacitance : {max(rise, fall):.6g};",
                  f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};",
                  f"      max_transition : {result['slews_ns'][-1]:g};"]
        if cell.role == "level_shifter":
            kind = "enable" if pin == cell.enable else "data"
            lines += [f"      level_shifter_{kind}_pin : true;", f"      input_signal_level : {rail};"]
        if cell.role == "isolation":
            if pin == cell.enable:
                lines.append("      isolation_cell_enable_pin : true;")
            else:
                lines.append("      isolation_cell_data_pin : true;")
        lines.append("    }")

    for output, (rail, function) in cell.outputs.items():
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{function}";',
                  f"      related_power_pin : {rail};", "      related_ground_pin : VSS;",
                  f"      max_capacitance : {result['loads_pf'][-1]:g};"]
        for arc in result["arcs"]:
            if arc["output"] != output:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                      f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table(name, TEMPLATE, result["slews_ns"], result["loads_pf"], arc[name], 8)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{arc["pin"]}";']
            for name in ("rise_power", "fall_power"):
                lines += table(name, POWER_TEMPLATE, result["slews_ns"], result["loads_pf"], arc[name], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def input_pin(pin, rail, result):
    caps = result["pins"][pin]
    rise, fall = caps["rise_capacitance"], caps["fall_capacitance"]
    return [f"    pin ({pin}) {{", "      direction : input;",
            f"      related_power_pin : {rail};", "      related_ground_pin : VSS;",
            f"      capacitance : {max(rise, fall):.6g};",
            f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};",
            f"      max_transition : {result['slews_ns'][-1]:g};"]


def latch_lines(cell, result):
    """Pins, arcs, constraints and the latch group of a latch whose Q follows data_in while enable is high."""
    data, enable = cell.latch["data_in"], cell.latch["enable"]
    slews, loads = result["slews_ns"], result["loads_pf"]
    constraint_slews = result["constraint_slews_ns"]
    quiet_when = {data: f"!{enable}", enable: f"{data} & Q | !{data} & !Q"}
    lines = []
    for pin, rail in cell.inputs.items():
        lines += input_pin(pin, rail, result)
        if pin == enable:
            lines += ["      clock : true;", "      timing () {", f'        related_pin : "{enable}";',
                      "        timing_type : min_pulse_width;"]
            lines += vector("rise_constraint", PULSE_TEMPLATE, constraint_slews, result["constraints"]["pulse"], 8)
            lines.append("      }")
        else:
            for kind in ("setup", "hold"):
                lines += ["      timing () {", f'        related_pin : "{enable}";', f"        timing_type : {kind}_falling;"]
                for edge in ("rise", "fall"):
                    lines += table(f"{edge}_constraint", CONSTRAINT_TEMPLATE, constraint_slews, constraint_slews,
                                   result["constraints"][kind][edge], 8)
                lines.append("      }")
        lines += ["      internal_power () {", f'        when : "{quiet_when[pin]}";']
        for edge in ("rise", "fall"):
            lines += vector(f"{edge}_power", PASSIVE_TEMPLATE, slews, result["quiet"][pin][edge], 8)
        lines += ["      }", "    }"]

    output = "Q"
    rail, function = cell.outputs[output]
    lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{function}";',
              f"      related_power_pin : {rail};", "      related_ground_pin : VSS;",
              f"      max_capacitance : {loads[-1]:g};"]
    for arc in result["arcs"]:
        lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                  f"        timing_sense : {arc['sense']};", f"        timing_type : {arc['timing_type']};"]
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += table(name, TEMPLATE, slews, loads, arc[name], 8)
        lines += ["      }", "      internal_power () {", f'        related_pin : "{arc["pin"]}";']
        for name in ("rise_power", "fall_power"):
            lines += table(name, POWER_TEMPLATE, slews, loads, arc[name], 8)
        lines.append("      }")
    lines += ["    }", f"    latch (I{output}, I{output}N) {{", f'      enable : "{enable}";',
              f'      data_in : "{data}";', "    }"]
    return lines


def write(corner, cells, results, areas, kit=tech.KIT, generator="imshift characterise"):
    """Text of the Liberty library of one corner; cells and results in the same order."""
    if kit != tech.KIT:
        raise tech.KitError(f"kit {kit!r} is not supported: imshift writes Liberty for {tech.KIT} only")
    if not cells:
        raise CharError("no cell to write")
    # a cell with a grid of its own gives it in each table's index
    slews, loads = SLEWS_NS, LOADS_PF
    name = library_name(corner)
    lines = [
        f"/* Generated by {generator} from ngspice runs on the netlists of signoff extract; do not edit. */",
        f"library ({name}) {{",
        '  comment : "imshift level-up shifter slices for IHP SG13G2";',
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  capacitive_load_unit (1, pf);",
        f'  leakage_power_unit : "{LEAKAGE_UNIT}";',
        "  pulling_resistance_unit : \"1kohm\";",
        f"  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        f"  voltage_map (VDDH, {corner.vddh:g});",
        "  voltage_map (VSS, 0);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOW * 100:g};",
        f"  slew_lower_threshold_pct_fall : {SLEW_LOW * 100:g};",
        f"  slew_upper_threshold_pct_rise : {SLEW_HIGH * 100:g};",
        f"  slew_upper_threshold_pct_fall : {SLEW_HIGH * 100:g};",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {slews[-1]:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{numbers(slews)}");',
        f'    index_2 ("{numbers(loads)}");',
        "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{numbers(slews)}");',
        f'    index_2 ("{numbers(loads)}");',
        "  }",
    ]
    latches = [result for cell, result in zip(cells, results, strict=True) if cell.latch]
    if latches:
        constraint_slews = latches[0]["constraint_slews_ns"]
        if any(result["constraint_slews_ns"] != constraint_slews for result in latches):
            raise CharError("the latches' constraints were searched at different transitions")
        lines += [
            f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{numbers(constraint_slews)}");',
            f'    index_2 ("{numbers(constraint_slews)}");',
            "  }",
            f"  lu_table_template ({PULSE_TEMPLATE}) {{",
            "    variable_1 : constrained_pin_transition;",
            f'    index_1 ("{numbers(constraint_slews)}");',
            "  }",
            f"  power_lut_template ({PASSIVE_TEMPLATE}) {{",
            "    variable_1 : input_transition_time;",
            f'    index_1 ("{numbers(slews)}");',
            "  }",
        ]
    for cell, result in zip(cells, results, strict=True):
        lines += cell_lines(cell, corner, result, areas[cell.name])
    lines.append("}")
    return "\n".join(lines) + "\n"


# reader: enough of the Liberty syntax for the files this module writes and for the kit's

LEXEME = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|~\[\]]+)|([{}():;,])|(\\\n))', re.DOTALL)


class Group:
    """A Liberty group: its name, arguments, simple attributes and subgroups in order."""

    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.args and group.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise CharError(f"{self.kind} ({', '.join(self.args)}) has {len(found)} {label}, not one")
        return found[0]

    def attribute(self, name):
        if name not in self.attributes:
            raise CharError(f"{self.kind} ({', '.join(self.args)}) has no {name}")
        return self.attributes[name]


def _tokens(text):
    position = 0
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            line = text.count("\n", 0, position) + 1
            raise CharError(f"Liberty line {line} cannot be read at {text[position:position + 20]!r}")
        _, string, word, mark, _ = match.groups()  # comments and line continuations are dropped
        position = match.end()
        if string is not None:
            yield ("string", string[1:-1])
        elif word is not None:
            yield ("word", word)
        elif mark is not None:
            yield ("mark", mark)


def read(text):
    """The top group (the library) of a Liberty text."""
    tokens = list(_tokens(text))
    position = 0

    def peek():
        if position >= len(tokens):
            raise CharError("Liberty text ends inside a group or statement")
        return tokens[position]

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise CharError("Liberty text ends inside a group or statement")
        token = tokens[position]
        if expected is not None and token != ("mark", expected):
            raise CharError(f"Liberty: expected {expected!r}, found {token[1]!r}")
        position += 1
        return token

    def statement(parent):
        kind, name = take()
        if kind != "word":
            raise CharError(f"Liberty: a statement starts with {name!r}")
        mark = take()
        if mark == ("mark", ":"):
            value = take()
            take(";")
            parent.attributes[name] = value[1]
            return
        if mark != ("mark", "("):
            raise CharError(f"Liberty: {name} is followed by {mark[1]!r}")
        args = []
        while peek() != ("mark", ")"):
            token = take()
            if token != ("mark", ","):
                args.append(token[1])
        take(")")
        if position < len(tokens) and tokens[position] == ("mark", "{"):
            take("{")
            group = Group(name, args)
            while peek() != ("mark", "}"):
                statement(group)
            take("}")
            parent.groups.append(group)
        else:
            if position < len(tokens) and tokens[position] == ("mark", ";"):
                take(";")
            parent.complex.setdefault(name, []).append(args)

    root = Group("file", [])
    while position < len(tokens):
        statement(root)
    return root.one("library")


def floats(text, what):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError:
        raise CharError(f"{what}: {text!r} is not a list of numbers") from None


def lookup(timing, name, slew, load):
    """The value of one table at a grid point; a point off the grid is refused."""
    group = timing.one(name)
    slews = floats(group.complex["index_1"][0][0], f"{name} index_1")
    loads = floats(group.complex["index_2"][0][0], f"{name} index_2")
    rows = [floats(row, f"{name} values") for row in group.complex["values"][0]]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CharError(f"{name}: values are not {len(slews)} x {len(loads)}")
    matches = [i for i, value in enumerate(slews) if abs(value - slew) < 1e-9]
    columns = [j for j, value in enumerate(loads) if abs(value - load) < 1e-12]
    if not matches or not columns:
        raise CharError(f"{name}: {slew} ns, {load} pF is no grid point")
    return rows[matches[0]][columns[0]]
