import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")

# pg pin, type, related bias pin
PG_PINS = (
    ("VGND", "primary_ground", "VNB"),
    ("VNB", "pwell", None),
    ("VPB", "nwell", None),
    ("VPWR", "primary_power", "VPB"),
)

ATTRIBUTE_TYPES = {
    "synchronizer_stages": "integer",
    "metastability_tau": "float",
    "metastability_window": "float",
    "resolution_time": "float",
}

# standard cell attributes, which a define must not shadow
CELL_ATTRIBUTES = {"area", "cell_leakage_power", "cell_footprint", "dont_touch", "dont_use"}

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")

# tables an arc must carry, by timing type
ARC_TABLES = {
    "rising_edge": DELAY_TABLES + POWER_TABLES,
    "falling_edge": DELAY_TABLES + POWER_TABLES,
    "combinational": DELAY_TABLES,
    "clear": ("cell_fall", "fall_transition"),
    "preset": ("cell_rise", "rise_transition"),
}

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")

# constraint timing type, tables in two dimensions
CONSTRAINT_TYPES = {
    "setup_rising": True,
    "setup_falling": True,
    "hold_rising": True,
    "hold_falling": True,
    "recovery_rising": True,
    "recovery_falling": True,
    "removal_rising": True,
    "removal_falling": True,
    "min_pulse_width": False,
    "minimum_period": False,
}

FF_KEYS = ("state", "state_n", "clocked_on", "next_state")
FF_OPTIONAL = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")

# template kind, name pattern, variables
TEMPLATES = {
    "delay": ("lu_table_template", "del_1_{0}_{1}", ("input_net_transition", "total_output_net_capacitance")),
    "check": ("lu_table_template", "vio_{0}_{1}_1", ("related_pin_transition", "constrained_pin_transition")),
    "width": ("lu_table_template", "constraint_{0}_0_1", ("related_pin_transition",)),
    "power_inputs": ("power_lut_template", "power_inputs_{serial}", ("input_transition_time",)),
    "power_outputs": ("power_lut_template", "power_outputs_{serial}",
                      ("input_transition_time", "total_output_net_capacitance")),
}


class LibertyError(ValueError):
    pass


def read(path):
    """Return the library group of a Liberty file, parsed by liberty-parser."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from None
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise LibertyError(f"{path}: not a Liberty file ({error})") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: top-level group is {library.group_name}, not library")
    return library


def number(value):
    # adding 0.0 turns -0.0 into 0.0, so a zero always prints alike
    text = f"{value + 0.0:.10g}"
    if text.lstrip("-").isdigit():
        text += ".0"
    return text


class _Source:
    def __init__(self, path):
        self.path = path

    def fail(self, key, message):
        raise LibertyError(f"{self.path}: {key}: {message}")

    def need(self, mapping, key, where):
        if key not in mapping:
            self.fail(f"{where}{key}", "missing")
        return mapping[key]

    def mapping(self, value, key):
        if not isinstance(value, dict):
            self.fail(key, "must be an object")
        return value

    def sequence(self, value, key):
        if not isinstance(value, list):
            self.fail(key, "must be a list")
        return value

    def text(self, value, key):
        if not isinstance(value, str) or not value:
            self.fail(key, "must be a non-empty string")
        if any(character in value for character in '"\\\n'):
            self.fail(key, f"{value!r} holds a quote, backslash or line break")
        return value

    def name(self, value, key):
        self.text(value, key)
        if not NAME.match(value):
            self.fail(key, f"{value!r} is not a plain identifier")
        return value

    def choice(self, value, key, options):
        if not isinstance(value, str) or value not in options:
            self.fail(key, f"{value!r} is not one of {', '.join(options)}")
        return value

    def flag(self, value, key):
        if not isinstance(value, bool):
            self.fail(key, "must be true or false")
        return value

    def number(self, value, key):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, "must be a number")
        if not math.isfinite(value):
            self.fail(key, f"{value} is not finite")
        return float(value)

    def index(self, value, key):
        values = [self.number(item, f"{key}[{position}]")
                  for position, item in enumerate(self.sequence(value, key))]
        if not values:
            self.fail(key, "is empty")
        for position in range(1, len(values)):
            if values[position] <= values[position - 1]:
                self.fail(f"{key}[{position}]", f"{number(values[position])} does not increase on "
                                                f"{number(values[position - 1])}")
        return values

    def table(self, value, key, rows, columns=None):
        self.sequence(value, key)
        if columns is None:
            if len(value) != rows:
                self.fail(key, f"has {len(value)} values for {rows} index points")
            return [self.number(item, f"{key}[{position}]") for position, item in enumerate(value)]
        if len(value) != rows:
            self.fail(key, f"has {len(value)} rows for {rows} points of index_1")
        table = []
        for row_number, row in enumerate(value):
            where = f"{key}[{row_number}]"
            self.sequence(row, where)
            if len(row) != columns:
                self.fail(where, f"has {len(row)} values for {columns} points of index_2")
            table.append([self.number(item, f"{where}[{position}]") for position, item in enumerate(row)])
        return table


def load(path, corner):
    """Read and check one characterisation JSON for the named corner."""
    path = Path(path)
    source = _Source(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not JSON ({error})") from None
    source.mapping(data, "top level")

    cell = {"path": path, "name": source.name(source.need(data, "cell", ""), "cell")}

    # corner
    given = source.mapping(source.need(data, "corner", ""), "corner")
    name = source.text(source.need(given, "name", "corner."), "corner.name")
    if name != corner:
        source.fail("corner.name", f"{name} differs from the corner asked for, {corner}")
    cell["corner"] = {
        "name": name,
        "process": source.text(source.need(given, "process", "corner."), "corner.process"),
        "vdd": source.number(source.need(given, "vdd", "corner."), "corner.vdd"),
        "temp": source.number(source.need(given, "temp", "corner."), "corner.temp"),
    }

    cell["area"] = source.number(source.need(data, "area", ""), "area")

    # pins
    pins = source.mapping(source.need(data, "pins", ""), "pins")
    if not pins:
        source.fail("pins", "is empty")
    cell["pins"] = {}
    for pin_name, pin in pins.items():
        where = f"pins.{pin_name}"
        source.name(pin_name, where)
        if pin_name in {pg[0] for pg in PG_PINS}:
            source.fail(where, "is a power pin, which the writer adds itself")
        cell["pins"][pin_name] = _pin(source, source.mapping(pin, where), where)

    # state
    cell["ff"] = []
    states = set()
    for position, ff in enumerate(source.sequence(source.need(data, "ff", ""), "ff")):
        where = f"ff[{position}]"
        source.mapping(ff, where)
        group = {key: source.text(source.need(ff, key, f"{where}."), f"{where}.{key}") for key in FF_KEYS}
        for key in ff:
            if key in FF_OPTIONAL:
                group[key] = source.text(ff[key], f"{where}.{key}")
            elif key not in FF_KEYS:
                source.fail(f"{where}.{key}", "is not an ff attribute")
        for key in ("state", "state_n"):
            source.name(group[key], f"{where}.{key}")
            if group[key] in states or group[key] in cell["pins"]:
                source.fail(f"{where}.{key}", f"{group[key]} is already a state or pin name")
            states.add(group[key])
        cell["ff"].append(group)
    if len(cell["ff"]) > 1:
        _chain(source, cell)

    # timing
    cell["arcs"] = []
    seen = set()
    for position, arc in enumerate(source.sequence(source.need(data, "arcs", ""), "arcs")):
        where = f"arcs[{position}]"
        arc = _arc(source, source.mapping(arc, where), where, cell["pins"])
        key = (arc["pin"], arc["related_pin"], arc["timing_type"])
        if key in seen:
            source.fail(where, f"a second {arc['timing_type']} arc from {arc['related_pin']} to {arc['pin']}")
        seen.add(key)
        cell["arcs"].append(arc)

    cell["constraints"] = []
    seen = set()
    for position, check in enumerate(source.sequence(source.need(data, "constraints", ""), "constraints")):
        where = f"constraints[{position}]"
        check = _constraint(source, source.mapping(check, where), where, cell["pins"])
        key = (check["pin"], check["related_pin"], check["timing_type"])
        if key in seen:
            source.fail(where, f"a second {check['timing_type']} of {check['pin']} against {check['related_pin']}")
        seen.add(key)
        cell["constraints"].append(check)

    # leakage, each state with the levels of any internal nodes that its pins leave open
    cell["leakage"] = []
    for position, entry in enumerate(source.sequence(source.need(data, "leakage", ""), "leakage")):
        where = f"leakage[{position}]"
        source.mapping(entry, where)
        when = source.text(source.need(entry, "when", f"{where}."), f"{where}.when")
        internal = source.mapping(entry.get("internal", {}), f"{where}.internal")
        for node, level in internal.items():
            source.name(node, f"{where}.internal")
            if isinstance(level, bool) or level not in (0, 1):
                source.fail(f"{where}.internal.{node}", f"{level!r} is not 0 or 1")
        if cell["leakage"] and sorted(internal) != sorted(cell["leakage"][0]["internal"]):
            source.fail(f"{where}.internal", "names other nodes than leakage[0]")
        if any(when == other["when"] and internal == other["internal"] for other in cell["leakage"]):
            levels = "".join(f" {node}={level}" for node, level in sorted(internal.items()))
            source.fail(f"{where}.when", f"{when}{' with' + levels if levels else ''} is given twice")
        value = source.number(source.need(entry, "value", f"{where}."), f"{where}.value")
        cell["leakage"].append({"when": when, "internal": dict(internal), "value": value})
    if not cell["leakage"]:
        source.fail("leakage", "is empty")
    groups = {}
    for entry in cell["leakage"]:
        groups.setdefault(entry["when"], set()).add(tuple(sorted(entry["internal"].items())))
    first = next(iter(groups))
    for when, levels in groups.items():
        if levels != groups[first]:
            source.fail("leakage", f"{when} holds other internal levels than {first}")

    # user attributes
    cell["attributes"] = {}
    attributes = source.mapping(data.get("attributes", {}), "attributes")
    for attribute, value in sorted(attributes.items()):
        where = f"attributes.{attribute}"
        source.name(attribute, where)
        if attribute in CELL_ATTRIBUTES:
            source.fail(where, "is a standard cell attribute")
        kind = ATTRIBUTE_TYPES.get(attribute) or _kind(value)
        if kind == "integer":
            if isinstance(value, bool) or not isinstance(value, int):
                source.fail(where, f"{value!r} is not an integer")
        elif kind == "float":
            value = source.number(value, where)
        elif kind == "string":
            source.text(value, where)
        else:
            source.fail(where, f"{value!r} is neither a number nor a string")
        cell["attributes"][attribute] = (kind, value)

    return cell


def _chain(source, cell):
    """ff groups of a synchroniser: the first takes an input, each later one the state before it, on one clock."""
    flops = cell["ff"]
    inputs = [name for name, pin in cell["pins"].items() if pin["direction"] == "input"]
    if flops[0]["next_state"] not in inputs:
        source.fail("ff[0].next_state", f"{flops[0]['next_state']} is not an input pin, so the chain does not start at one")
    for position in range(1, len(flops)):
        before, ff = flops[position - 1], flops[position]
        if ff["next_state"] != before["state"]:
            source.fail(f"ff[{position}].next_state", f"{ff['next_state']} is not {before['state']}, the state before it")
        if ff["clocked_on"] != flops[0]["clocked_on"]:
            source.fail(f"ff[{position}].clocked_on", f"{ff['clocked_on']} is not {flops[0]['clocked_on']}, the clock of ff[0]")
    last = flops[-1]
    for name, pin in cell["pins"].items():
        if pin["direction"] == "output" and pin["function"] not in (last["state"], last["state_n"]):
            source.fail(f"pins.{name}.function", f"{pin['function']} is not the last stage's {last['state']} or {last['state_n']}")


def _kind(value):
    if isinstance(value, bool):
        return None
    if isinstance(value, int):
        return "integer"
    if isinstance(value, float):
        return "float"
    if isinstance(value, str):
        return "string"
    return None


def _pin(source, pin, where):
    direction = source.choice(source.need(pin, "direction", f"{where}."), f"{where}.direction", ("input", "output"))
    result = {"direction": direction}

    if direction == "input":
        result["clock"] = source.flag(source.need(pin, "clock", f"{where}."), f"{where}.clock")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition"):
            result[key] = source.number(source.need(pin, key, f"{where}."), f"{where}.{key}")
        power_where = f"{where}.internal_power"
        power = source.mapping(source.need(pin, "internal_power", f"{where}."), power_where)
        index = source.index(source.need(power, "index_1", f"{power_where}."), f"{power_where}.index_1")
        result["internal_power"] = {"index_1": index}
        for key in POWER_TABLES:
            values = source.need(power, key, f"{power_where}.")
            result["internal_power"][key] = source.table(values, f"{power_where}.{key}", len(index))

    elif direction == "output":
        result["function"] = source.text(source.need(pin, "function", f"{where}."), f"{where}.function")
        for key in ("max_capacitance", "max_transition"):
            result[key] = source.number(source.need(pin, key, f"{where}."), f"{where}.{key}")

    return result


def _ends(source, entry, where, pins, direction):
    pin = source.need(entry, "pin", f"{where}.")
    related = source.need(entry, "related_pin", f"{where}.")
    for key, value in (("pin", pin), ("related_pin", related)):
        if not isinstance(value, str) or value not in pins:
            source.fail(f"{where}.{key}", f"{value!r} is not a pin of the cell")
    if pins[pin]["direction"] != direction:
        source.fail(f"{where}.pin", f"{pin} is not an {direction}")
    if pins[related]["direction"] != "input":
        source.fail(f"{where}.related_pin", f"{related} is not an input")
    return pin, related


def _arc(source, arc, where, pins):
    pin, related = _ends(source, arc, where, pins, "output")
    timing_type = source.choice(source.need(arc, "timing_type", f"{where}."), f"{where}.timing_type", ARC_TABLES)
    sense = source.choice(source.need(arc, "timing_sense", f"{where}."), f"{where}.timing_sense", TIMING_SENSES)

    first = source.index(source.need(arc, "index_1", f"{where}."), f"{where}.index_1")
    second = source.index(source.need(arc, "index_2", f"{where}."), f"{where}.index_2")
    result = {"pin": pin, "related_pin": related, "timing_type": timing_type, "timing_sense": sense,
              "index_1": first, "index_2": second}
    for key in DELAY_TABLES + POWER_TABLES:
        if key in ARC_TABLES[timing_type]:
            source.need(arc, key, f"{where}.")
        if key in arc:
            result[key] = source.table(arc[key], f"{where}.{key}", len(first), len(second))
    return result


def _constraint(source, check, where, pins):
    pin, related = _ends(source, check, where, pins, "input")
    timing_type = source.choice(source.need(check, "timing_type", f"{where}."), f"{where}.timing_type",
                                CONSTRAINT_TYPES)

    first = source.index(source.need(check, "index_1", f"{where}."), f"{where}.index_1")
    second = None
    if CONSTRAINT_TYPES[timing_type]:
        second = source.index(source.need(check, "index_2", f"{where}."), f"{where}.index_2")
    result = {"pin": pin, "related_pin": related, "timing_type": timing_type, "index_1": first, "index_2": second}

    # a reset or set pin is constrained on one edge only
    both = timing_type.startswith(("setup", "hold")) or (timing_type == "min_pulse_width" and pins[pin]["clock"])
    for key in ("rise_constraint", "fall_constraint"):
        if both:
            source.need(check, key, f"{where}.")
        if key in check:
            result[key] = source.table(check[key], f"{where}.{key}", len(first),
                                       None if second is None else len(second))
    if not both and "rise_constraint" not in result and "fall_constraint" not in result:
        source.fail(f"{where}.rise_constraint", "missing, and so is fall_constraint")
    return result


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text)

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attribute(self, key, value):
        self.line(f"{key} : {value};")

    def string(self, key, value):
        self.line(f'{key} : "{value}";')

    def vector(self, key, values):
        self.line(f'{key}("{", ".join(number(value) for value in values)}");')

    def positions(self, key, size):
        self.line(f'{key}("{", ".join(str(position) for position in range(1, size + 1))}");')

    def table(self, key, template, first, values, second=None):
        self.open(f'{key} ("{template}")')
        self.vector("index_1", first)
        if second is None:
            self.vector("values", values)
        else:
            self.vector("index_2", second)
            rows = ['"' + ", ".join(number(value) for value in row) + '"' for row in values]
            self.line("values(" + rows[0] + (", \\" if len(rows) > 1 else ");"))
            for position, row in enumerate(rows[1:], start=2):
                self.line("    " + row + (", \\" if position < len(rows) else ");"))
        self.close()


def _templates(cells):
    """Name one template per kind and table shape."""
    shapes = {kind: set() for kind in TEMPLATES}
    for cell in cells:
        for pin in cell["pins"].values():
            if pin["direction"] == "input":
                shapes["power_inputs"].add((len(pin["internal_power"]["index_1"]),))
        for arc in cell["arcs"]:
            shape = (len(arc["index_1"]), len(arc["index_2"]))
            shapes["delay"].add(shape)
            if any(key in arc for key in POWER_TABLES):
                shapes["power_outputs"].add(shape)
        for check in cell["constraints"]:
            if check["index_2"] is None:
                shapes["width"].add((len(check["index_1"]),))
            else:
                shapes["check"].add((len(check["index_1"]), len(check["index_2"])))

    names = {}
    for kind, (_, pattern, _) in TEMPLATES.items():
        for serial, shape in enumerate(sorted(shapes[kind]), start=1):
            names[kind, shape] = pattern.format(*shape, serial=serial)
    return names


def render(cells, corner, sources):
    """Return the text of the library holding the given checked cells."""
    cells = sorted(cells, key=lambda cell: cell["name"])
    conditions = cells[0]["corner"]
    templates = _templates(cells)
    out = _Writer()

    out.line(f"/* generated by resolve_row.liberty from {' '.join(str(source) for source in sources)} */")
    out.open(f'library ("resolve_row__{corner}")')

    # user attributes
    kinds = {}
    for cell in cells:
        for attribute, (kind, _) in cell["attributes"].items():
            if kinds.setdefault(attribute, kind) != kind:
                raise LibertyError(f"{cell['path']}: attributes.{attribute}: {kind} here, "
                                   f"{kinds[attribute]} in another cell")
    for attribute in sorted(kinds):
        out.line(f"define({attribute},cell,{kinds[attribute]});")

    # units and defaults
    out.line('technology("cmos");')
    out.string("delay_model", "table_lookup")
    out.string("time_unit", "1ns")
    out.string("voltage_unit", "1V")
    out.string("current_unit", "1mA")
    out.string("leakage_power_unit", "1nW")
    out.string("pulling_resistance_unit", "1kohm")
    out.line('capacitive_load_unit(1, "pf");')
    out.attribute("default_cell_leakage_power", number(0))
    out.attribute("default_fanout_load", number(1))
    out.attribute("default_inout_pin_cap", number(0))
    out.attribute("default_input_pin_cap", number(0))
    out.attribute("default_output_pin_cap", number(0))

    # corner
    # process is the derating factor, which the kit leaves at 1 for every corner
    out.attribute("nom_process", number(1))
    out.attribute("nom_temperature", number(conditions["temp"]))
    out.attribute("nom_voltage", number(conditions["vdd"]))
    out.open(f'operating_conditions ("{corner}")')
    out.attribute("process", number(1))
    out.attribute("temperature", number(conditions["temp"]))
    out.string("tree_type", "balanced_tree")
    out.attribute("voltage", number(conditions["vdd"]))
    out.close()
    out.string("default_operating_conditions", corner)
    for name, _, _ in PG_PINS:
        level = conditions["vdd"] if name in ("VPWR", "VPB") else 0
        out.line(f'voltage_map("{name}", {number(level)});')

    # thresholds
    for threshold, percent in (("input_threshold", 50), ("output_threshold", 50),
                               ("slew_lower_threshold", 20), ("slew_upper_threshold", 80)):
        for edge in ("fall", "rise"):
            out.attribute(f"{threshold}_pct_{edge}", number(percent))
    out.attribute("slew_derate_from_library", number(1))

    # templates
    for (kind, shape), name in sorted(templates.items(), key=lambda item: (TEMPLATES[item[0][0]][0], item[1])):
        group, _, variables = TEMPLATES[kind]
        out.open(f'{group} ("{name}")')
        for position, variable in enumerate(variables, start=1):
            out.attribute(f"variable_{position}", variable)
        for position, size in enumerate(shape, start=1):
            out.positions(f"index_{position}", size)
        out.close()

    for cell in cells:
        _cell(out, cell, templates)

    out.close()
    return "\n".join(out.lines) + "\n"


def _cell(out, cell, templates):
    out.open(f'cell ("{cell["name"]}")')

    # a when names pins only, so states that differ in internal levels alone are written as their mean
    states = {}
    for entry in cell["leakage"]:
        states.setdefault(entry["when"], []).append(entry["value"])
    for when, values in states.items():
        out.open("leakage_power ()")
        out.attribute("value", number(sum(values) / len(values)))
        out.string("when", when)
        out.close()
    out.attribute("area", number(cell["area"]))
    values = [entry["value"] for entry in cell["leakage"]]
    out.attribute("cell_leakage_power", number(sum(values) / len(values)))
    for attribute, (kind, value) in cell["attributes"].items():
        if kind == "integer":
            out.attribute(attribute, str(value))
        elif kind == "float":
            out.attribute(attribute, number(value))
        else:
            out.string(attribute, value)

    for ff in cell["ff"]:
        out.open(f'ff ("{ff["state"]}","{ff["state_n"]}")')
        for key in sorted(set(ff) - {"state", "state_n"}):
            out.string(key, ff[key])
        out.close()

    for name, kind, bias in PG_PINS:
        out.open(f'pg_pin ("{name}")')
        out.string("pg_type", kind)
        if bias is None:
            out.string("physical_connection", "device_layer")
        else:
            out.string("related_bias_pin", bias)
        out.string("voltage_name", name)
        out.close()

    for name in sorted(cell["pins"]):
        pin = cell["pins"][name]
        out.open(f'pin ("{name}")')
        if pin["direction"] == "input":
            _input(out, name, pin, cell, templates)
        else:
            _output(out, name, pin, cell, templates)
        out.close()

    out.close()


def _input(out, name, pin, cell, templates):
    out.attribute("capacitance", number(pin["capacitance"]))
    out.string("clock", "true" if pin["clock"] else "false")
    out.string("direction", "input")
    out.attribute("fall_capacitance", number(pin["fall_capacitance"]))

    power = pin["internal_power"]
    template = templates["power_inputs", (len(power["index_1"]),)]
    out.open("internal_power ()")
    out.table("fall_power", template, power["index_1"], power["fall_power"])
    out.table("rise_power", template, power["index_1"], power["rise_power"])
    out.close()

    out.attribute("max_transition", number(pin["max_transition"]))
    out.string("related_ground_pin", "VGND")
    out.string("related_power_pin", "VPWR")
    out.attribute("rise_capacitance", number(pin["rise_capacitance"]))

    for check in cell["constraints"]:
        if check["pin"] != name:
            continue
        if check["index_2"] is None:
            template = templates["width", (len(check["index_1"]),)]
        else:
            template = templates["check", (len(check["index_1"]), len(check["index_2"]))]
        out.open("timing ()")
        if "fall_constraint" in check:
            out.table("fall_constraint", template, check["index_1"], check["fall_constraint"], check["index_2"])
        out.string("related_pin", check["related_pin"])
        if "rise_constraint" in check:
            out.table("rise_constraint", template, check["index_1"], check["rise_constraint"], check["index_2"])
        out.string("timing_type", check["timing_type"])
        out.close()


def _output(out, name, pin, cell, templates):
    arcs = [arc for arc in cell["arcs"] if arc["pin"] == name]
    out.string("direction", "output")
    out.string("function", pin["function"])

    for arc in arcs:
        if not any(key in arc for key in POWER_TABLES):
            continue
        template = templates["power_outputs", (len(arc["index_1"]), len(arc["index_2"]))]
        out.open("internal_power ()")
        if "fall_power" in arc:
            out.table("fall_power", template, arc["index_1"], arc["fall_power"], arc["index_2"])
        out.string("related_pin", arc["related_pin"])
        if "rise_power" in arc:
            out.table("rise_power", template, arc["index_1"], arc["rise_power"], arc["index_2"])
        out.close()

    out.attribute("max_capacitance", number(pin["max_capacitance"]))
    out.attribute("max_transition", number(pin["max_transition"]))
    out.string("power_down_function", "(!VPWR + VGND)")
    out.string("related_ground_pin", "VGND")
    out.string("related_power_pin", "VPWR")

    for arc in arcs:
        template = templates["delay", (len(arc["index_1"]), len(arc["index_2"]))]
        out.open("timing ()")
        for key in ("cell_fall", "cell_rise", "fall_transition"):
            if key in arc:
                out.table(key, template, arc["index_1"], arc[key], arc["index_2"])
        out.string("related_pin", arc["related_pin"])
        if "rise_transition" in arc:
            out.table("rise_transition", template, arc["index_1"], arc["rise_transition"], arc["index_2"])
        out.string("timing_sense", arc["timing_sense"])
        out.string("timing_type", arc["timing_type"])
        out.close()


def metastability(path, cell):
    """Failure-model attributes of a cell from the tau record of its first stage at the same corner.

    synchronizer_stages is the count of its ff groups. resolution_time is the
    setup of D at the sharpest clock and data, the larger of its two edges,
    which an identical cell placed after this one asks for.
    """
    path = Path(path)
    source = _Source(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from None
    source.mapping(data, "top level")
    if source.text(source.need(data, "cell", ""), "cell") != cell["name"]:
        source.fail("cell", f"{data['cell']} is not {cell['name']}")
    given = source.mapping(source.need(data, "corner", ""), "corner")
    if source.text(source.need(given, "name", "corner."), "corner.name") != cell["corner"]["name"]:
        source.fail("corner.name", f"{given['name']} is not {cell['corner']['name']}")
    tau = source.number(source.need(data, "tau_ps", ""), "tau_ps")
    window = source.need(data, "window_ns", "")
    if window is not None:
        window = source.number(window, "window_ns")
    for key, value in (("tau_ps", tau), ("window_ns", window)):
        if value is not None and value <= 0:
            source.fail(key, f"{value} is not positive")

    setups = [
        check[key][0][0]
        for check in cell["constraints"]
        if check["timing_type"] == "setup_rising" and check["pin"] == "D" and check["related_pin"] == "CLK"
        for key in ("rise_constraint", "fall_constraint")
    ]
    if not setups:
        raise LibertyError(f"{cell['path']}: no setup of D against CLK for resolution_time")
    attributes = {
        "synchronizer_stages": ("integer", len(cell["ff"])),
        "metastability_tau": ("float", tau * 1e-3),
        "resolution_time": ("float", max(setups)),
    }
    # a master loop whose bisection slope has no deep region gives no window
    if window is None:
        print(f"liberty: {path}: no metastability_window for {cell['name']}, its record has none", file=sys.stderr)
    else:
        attributes["metastability_window"] = ("float", window)
    return attributes


def write(paths, corner, out, tau_paths=()):
    """Write the Liberty library of the given characterisation files to out."""
    if not NAME.match(corner):
        raise LibertyError(f"corner {corner!r} is not a plain identifier")
    if not paths:
        raise LibertyError("no characterisation files given")

    cells = []
    for path in paths:
        cell = load(path, corner)
        for other in cells:
            if other["name"] == cell["name"]:
                raise LibertyError(f"{cell['path']}: cell: {cell['name']} is also given by {other['path']}")
            for key in ("process", "vdd", "temp"):
                if other["corner"][key] != cell["corner"][key]:
                    raise LibertyError(f"{cell['path']}: corner.{key}: {cell['corner'][key]} differs from "
                                       f"{other['corner'][key]} in {other['path']}")
        cells.append(cell)

    named = {cell["name"]: cell for cell in cells}
    for tau_path in tau_paths:
        try:
            name = json.loads(Path(tau_path).read_text(encoding="utf-8"))["cell"]
        except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
            raise LibertyError(f"{tau_path}: cannot read its cell ({error})") from None
        if name not in named:
            raise LibertyError(f"{tau_path}: cell {name} is not in the library")
        clash = set(named[name]["attributes"]) & set(ATTRIBUTE_TYPES)
        if clash:
            raise LibertyError(f"{tau_path}: {name} already has {' '.join(sorted(clash))}")
        named[name]["attributes"].update(metastability(tau_path, named[name]))
        named[name]["attributes"] = dict(sorted(named[name]["attributes"].items()))

    cells.sort(key=lambda cell: cell["name"])
    text = render(cells, corner, [cell["path"] for cell in cells])

    # a failed run leaves the previous library in place
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, "w", encoding="utf-8", newline="\n") as handle:
            handle.write(text)
        os.replace(temporary, out)
    finally:
        temporary.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resolve_row.liberty",
                                     description="Write the Liberty library of one corner from characterisation results.")
    parser.add_argument("--corner", required=True, help="corner name, e.g. tt_025C_1v80")
    parser.add_argument("--out", required=True, help="Liberty file to write")
    parser.add_argument("json", nargs="+", help="characterisation result of one cell")
    parser.add_argument("--tau", nargs="*", default=[], help="tau record of a cell, for its metastability attributes")
    args = parser.parse_args(argv)
    try:
        write(args.json, args.corner, args.out, args.tau)
    except (LibertyError, OSError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
