import argparse
import math
import os
import sys
from pathlib import Path

from lark.exceptions import LarkError
from liberty.boolean_functions import parse_boolean_function
from liberty.types import EscapedString
import sympy
from sympy.logic import boolalg

from resolve_row import liberty

CLOCK_SLEW = 0.1
LOAD = 0.005
DATA_SLEW = 0.1

POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")


class ModelError(ValueError):
    pass


def nearest(index, target):
    """Position of the index value nearest target, the lower one on a tie."""
    return min(range(len(index)), key=lambda position: (abs(index[position] - target), position))


def _text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def _group_name(group):
    return _text(group.args[0]) if group.args else ""


class _Cell:
    def __init__(self, library, group, source):
        self.library = library
        self.group = group
        self.name = _group_name(group)
        self.source = source

    def fail(self, message):
        raise ModelError(f"{self.source}: cell {self.name}: {message}")

    def expression(self, text, where):
        try:
            return parse_boolean_function(text)
        except LarkError as error:
            self.fail(f"{where} {text!r} is not a boolean function ({type(error).__name__})")

    def numbers(self, group, key, where):
        """Rows of numbers of a complex attribute such as values or index_1."""
        found = group.get_attributes(key)
        if len(found) != 1:
            self.fail(f"{where} has {len(found)} {key}, not one")
        try:
            rows = [[float(item) for item in _text(text).replace("\\\n", "").split(",")] for text in found[0]]
        except (TypeError, ValueError):
            self.fail(f"{where} {key} is not a list of numbers")
        if not all(math.isfinite(value) for row in rows for value in row):
            self.fail(f"{where} {key} holds a value that is not finite")
        return rows

    def table(self, timing, key, where):
        """Return (variables, indices, values) of one table of a timing group."""
        tables = timing.get_groups(key)
        if len(tables) != 1:
            self.fail(f"{where} has {len(tables)} {key} tables, not one")
        table = tables[0]
        where = f"{where} {key}"
        template_name = _group_name(table)
        templates = self.library.get_groups("lu_table_template", template_name)
        if len(templates) != 1:
            self.fail(f"{where} uses template {template_name!r}, which the library does not define once")
        template = templates[0]

        variables = []
        indices = []
        for position in (1, 2, 3):
            variable = template.get(f"variable_{position}")
            if variable is None:
                break
            variables.append(_text(variable))
            index = f"index_{position}"
            rows = self.numbers(table if index in table else template, index, where)
            indices.append([value for row in rows for value in row])
        if not variables:
            self.fail(f"{where} uses template {template_name}, which has no variables")

        rows = self.numbers(table, "values", where)
        shape = tuple(len(index) for index in indices)
        if len(shape) == 1 and sum(len(row) for row in rows) == shape[0]:
            return variables, indices, [value for row in rows for value in row]
        if len(shape) == 2 and len(rows) == shape[0] and all(len(row) == shape[1] for row in rows):
            return variables, indices, rows
        self.fail(f"{where} values do not fit its {'x'.join(map(str, shape))} index")

    def pick(self, timing, key, where, targets):
        """Value of a table at the index points nearest the targets, and those points."""
        variables, indices, value = self.table(timing, key, where)
        if set(variables) != set(targets):
            self.fail(f"{where} {key} is indexed by {' and '.join(variables)}, not by {' and '.join(targets)}")
        chosen = {}
        for variable, index in zip(variables, indices):
            position = nearest(index, targets[variable])
            chosen[variable] = index[position]
            value = value[position]
        return value, chosen


def _timing_groups(pin, related, timing_type):
    return [timing for timing in pin.get_groups("timing")
            if _text(timing.get("related_pin", "")) == related and _text(timing.get("timing_type", "")) == timing_type]


def model(library, cell_name, source):
    """Return the text of the Verilog model of one cell."""
    groups = library.get_groups("cell", cell_name)
    if not groups:
        raise ModelError(f"{source}: no cell {cell_name}")
    if len(groups) > 1:
        raise ModelError(f"{source}: cell {cell_name} is defined {len(groups)} times")
    cell = _Cell(library, groups[0], source)

    # pins
    pins = {}
    for pin in cell.group.get_groups("pin"):
        name = _group_name(pin)
        if not liberty.NAME.match(name):
            cell.fail(f"pin {name!r} is not a plain identifier")
        direction = _text(pin.get("direction", ""))
        if direction not in ("input", "output"):
            cell.fail(f"pin {name} has direction {direction!r}, not input or output")
        pins[name] = pin
    power = sorted(_group_name(pg) for pg in cell.group.get_groups("pg_pin"))
    if tuple(power) != POWER_PINS:
        cell.fail(f"pg_pins {' '.join(power) or 'none'}, not {' '.join(POWER_PINS)}")
    inputs = [name for name in pins if _text(pins[name]["direction"]) == "input"]
    outputs = sorted(name for name in pins if _text(pins[name]["direction"]) == "output")
    clocks = sorted(name for name in inputs if _text(pins[name].get("clock", "false")) == "true")
    inputs = clocks + sorted(name for name in inputs if name not in clocks)
    if not outputs:
        cell.fail("no output pin")

    # state
    flops = cell.group.get_groups("ff")
    if not flops:
        cell.fail("no ff group")
    states = []
    names = {name: name for name in inputs}
    for ff in flops:
        if len(ff.args) != 2:
            cell.fail(f"ff group with {len(ff.args)} names, not two")
        state, inverse = (_text(arg) for arg in ff.args)
        for name in (state, inverse):
            if not liberty.NAME.match(name) or name in names:
                cell.fail(f"ff name {name!r} is not a plain identifier or is used twice")
        names[state] = state
        names[inverse] = f"~{state}"
        states.append({"state": state, "group": ff})

    clock_edges = set()
    for flop in states:
        ff = flop["group"]
        where = f"ff {flop['state']}"
        for key in ("clocked_on", "next_state"):
            if key not in ff:
                cell.fail(f"{where} has no {key}")
        edge, clock = _edge(cell, _text(ff["clocked_on"]), f"{where} clocked_on", inputs)
        clock_edges.add((edge, clock))
        next_state = cell.expression(_text(ff["next_state"]), f"{where} next_state")
        flop["next_state"] = _verilog(cell, next_state, names, f"{where} next_state")
        flop["reads"] = {symbol.name for symbol in next_state.free_symbols}
        flop["asynchronous"] = []
        for key, level in (("clear", "1'b0"), ("preset", "1'b1")):
            if key in ff:
                signal_edge, signal = _edge(cell, _text(ff[key]), f"{where} {key}", inputs)
                condition = signal if signal_edge == "posedge" else f"!{signal}"
                flop["asynchronous"].append((f"{signal_edge} {signal}", condition, level))
        if len(flop["asynchronous"]) == 2:
            both = _text(ff.get("clear_preset_var1", "X"))
            levels = {"L": "1'b0", "H": "1'b1", "X": "1'bx"}
            if both not in levels:
                cell.fail(f"{where} clear_preset_var1 {both!r} is not L, H or X")
            flop["both"] = levels[both]
    if len(clock_edges) != 1:
        cell.fail("the ff groups are not clocked on one edge of one pin")

    # the stages of a synchroniser form one chain from an input, in the order of their groups
    if len(states) > 1:
        for position, flop in enumerate(states):
            taken = _text(flop["group"]["next_state"])
            expected = states[position - 1]["state"] if position else None
            if position == 0 and taken not in inputs:
                cell.fail(f"ff {flop['state']} next_state {taken} is not an input pin, so the chain does not start at one")
            if position and taken != expected:
                cell.fail(f"ff {flop['state']} next_state {taken} is not {expected}, the state before it")
    edge, clock = clock_edges.pop()
    data = sorted({name for flop in states for name in flop["reads"]} & set(inputs))
    if len(data) != 1:
        cell.fail(f"the ff groups read {len(data)} data pins ({' '.join(data)}), not one")
    data = data[0]

    # outputs
    direct = {flop["state"] for flop in states}
    inverse = {name for name, text in names.items() if text.startswith("~")}
    functions = {}
    for name in outputs:
        if "function" not in pins[name]:
            cell.fail(f"output {name} has no function")
        function = cell.expression(_text(pins[name]["function"]), f"output {name} function")
        text = _verilog(cell, function, names, f"output {name} function")
        last = {states[-1]["state"]}
        if len(states) > 1 and {symbol.name for symbol in function.free_symbols} != last:
            cell.fail(f"output {name} function {_text(pins[name]['function'])} does not read the last stage {states[-1]['state']}")
        if isinstance(function, sympy.Symbol) and function.name in direct:
            functions[name] = (text, "+")
        elif isinstance(function, sympy.Symbol) and function.name in inverse:
            functions[name] = (text, "-")
        elif isinstance(function, boolalg.Not) and function.args[0] in map(sympy.Symbol, direct):
            functions[name] = (text, "-")
        else:
            cell.fail(f"output {name} function {_text(pins[name]['function'])} is not one ff state or its inverse")

    specify, comment = _specify(cell, pins, clock, edge, data, outputs, functions)

    return _module(cell, source, inputs, outputs, states, functions, clock, edge, data, specify, comment)


def _edge(cell, text, where, inputs):
    expression = cell.expression(text, where)
    if isinstance(expression, sympy.Symbol) and expression.name in inputs:
        return "posedge", expression.name
    if isinstance(expression, boolalg.Not) and isinstance(expression.args[0], sympy.Symbol) \
            and expression.args[0].name in inputs:
        return "negedge", expression.args[0].name
    cell.fail(f"{where} {text!r} is not one input pin or its inverse")


def _verilog(cell, expression, names, where):
    if expression is sympy.true:
        return "1'b1"
    if expression is sympy.false:
        return "1'b0"
    if isinstance(expression, sympy.Symbol):
        if expression.name not in names:
            cell.fail(f"{where} reads {expression.name}, which is neither an input nor a state")
        return names[expression.name]
    if isinstance(expression, boolalg.Not):
        return "~" + _operand(cell, expression.args[0], names, where)
    operators = {boolalg.And: " & ", boolalg.Or: " | ", boolalg.Xor: " ^ "}
    for kind, operator in operators.items():
        if isinstance(expression, kind):
            return operator.join(_operand(cell, arg, names, where) for arg in expression.args)
    cell.fail(f"{where} uses {type(expression).__name__}, which the model writer does not translate")


def _operand(cell, expression, names, where):
    text = _verilog(cell, expression, names, where)
    return text if isinstance(expression, sympy.Symbol) and not text.startswith("~") else f"({text})"


def _number(value):
    # repr keeps every digit, so the number is the one in the table
    return repr(float(value) + 0.0)


def _specify(cell, pins, clock, edge, data, outputs, functions):
    rising = edge == "posedge"
    direction = "rising" if rising else "falling"
    lines = []
    clock_slews, loads, data_slews = set(), set(), set()

    # clock to output
    clock_slew = None
    for name in outputs:
        arcs = _timing_groups(pins[name], clock, f"{direction}_edge")
        where = f"{direction}_edge arc {clock} to {name}"
        if len(arcs) != 1:
            cell.fail(f"has {len(arcs)} {where} groups, not one")
        targets = {"input_net_transition": CLOCK_SLEW, "total_output_net_capacitance": LOAD}
        rise, chosen = cell.pick(arcs[0], "cell_rise", where, targets)
        fall, fall_chosen = cell.pick(arcs[0], "cell_fall", where, targets)
        for point in (chosen, fall_chosen):
            clock_slews.add(point["input_net_transition"])
            loads.add(point["total_output_net_capacitance"])
        if clock_slew is None:
            clock_slew = chosen["input_net_transition"]
        _, polarity = functions[name]
        lines.append(f"({edge} {clock} => ({name} {polarity}: {data})) = ({_number(rise)}, {_number(fall)});")

    # setup and hold, a check for each edge of the data so that each keeps its own limits
    limits = {}
    for check in ("setup", "hold"):
        groups = _timing_groups(pins[data], clock, f"{check}_{direction}")
        where = f"{check}_{direction} of {data} against {clock}"
        if len(groups) != 1:
            cell.fail(f"has {len(groups)} {where} groups, not one")
        targets = {"related_pin_transition": clock_slew, "constrained_pin_transition": DATA_SLEW}
        for key in ("rise_constraint", "fall_constraint"):
            value, chosen = cell.pick(groups[0], key, where, targets)
            clock_slews.add(chosen["related_pin_transition"])
            data_slews.add(chosen["constrained_pin_transition"])
            limits[check, key] = value
    for key, data_edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
        setup, hold = limits["setup", key], limits["hold", key]
        lines.append(f"$setuphold({edge} {clock}, {data_edge} {data}, {_number(setup)}, {_number(hold)}, notifier);")

    # pulse widths
    groups = _timing_groups(pins[clock], clock, "min_pulse_width")
    where = f"min_pulse_width of {clock}"
    if len(groups) != 1:
        cell.fail(f"has {len(groups)} {where} groups, not one")
    for key, pulse in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
        value, chosen = cell.pick(groups[0], key, where, {"related_pin_transition": clock_slew})
        clock_slews.add(chosen["related_pin_transition"])
        lines.append(f"$width({pulse} {clock}, {_number(value)}, 0, clock_notifier);")

    def listed(values, unit):
        return " or ".join(_number(value) for value in sorted(values)) + f" {unit}"

    comment = (f"// specify values at the table points nearest clock slew {CLOCK_SLEW} ns, load {LOAD} pF "
               f"and data slew {DATA_SLEW} ns: clock slew {listed(clock_slews, 'ns')}, "
               f"load {listed(loads, 'pF')}, data slew {listed(data_slews, 'ns')}")
    return lines, comment


def _module(cell, source, inputs, outputs, states, functions, clock, edge, data, specify, comment):
    guard = f"{cell.name.upper()}_V"
    lines = [
        f"// generated by resolve_row.verilog from {source}",
        f"`ifndef {guard}",
        f"`define {guard}",
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "`celldefine",
        f"module {cell.name} (",
    ]
    lines += [f"    {name}," for name in inputs]
    lines.append("`ifdef USE_POWER_PINS")
    lines += [f"    {name}," for name in POWER_PINS]
    lines.append("`endif")
    lines += [f"    {name}," for name in outputs[:-1]] + [f"    {outputs[-1]}", ");", ""]

    lines += [f"    input  wire {name};" for name in inputs]
    lines += [f"    output wire {name};" for name in outputs]
    lines += ["", "`ifdef USE_POWER_PINS"]
    lines += [f"    input  wire {name};" for name in POWER_PINS]
    lines.append("`else")
    lines += [f"    {'supply1' if name in ('VPB', 'VPWR') else 'supply0'} {name};" for name in POWER_PINS]
    lines += ["`endif", ""]

    lines += [f"    reg {flop['state']};" for flop in states]
    lines += ["    reg notifier;", "    reg clock_notifier;", ""]

    # state
    for flop in states:
        events = [f"{edge} {clock}"] + [event for event, _, _ in flop["asynchronous"]]
        lines.append(f"    always @({' or '.join(events)})")
        state = flop["state"]
        branches = []
        if len(flop["asynchronous"]) == 2:
            conditions = " && ".join(condition for _, condition, _ in flop["asynchronous"])
            branches.append((conditions, flop["both"]))
        branches += [(condition, level) for _, condition, level in flop["asynchronous"]]
        if not branches:
            lines += [f"        {state} <= {flop['next_state']};", ""]
            continue
        for position, (condition, level) in enumerate(branches):
            keyword = "if" if position == 0 else "else if"
            lines += [f"        {keyword} ({condition})", f"            {state} <= {level};"]
        lines += ["        else", f"            {state} <= {flop['next_state']};", ""]

    # timing violations
    lines.append("    // a timing violation leaves the state unknown")
    lines.append("    // #0 orders the x after a value clocked in at the same edge")
    for notifier, affected in (("notifier", [flop for flop in states if data in flop["reads"]]),
                               ("clock_notifier", states)):
        lines.append(f"    always @({notifier}) begin")
        lines.append("        #0;")
        lines += [f"        {flop['state']} <= 1'bx;" for flop in affected]
        lines += ["    end", ""]

    # outputs
    lines.append("    // an unpowered cell reads x, as the kit's power-aware models do")
    lines.append("`ifdef USE_POWER_PINS")
    for name in outputs:
        lines.append(f"    assign {name} = (VPWR === 1'b1 && VGND === 1'b0) ? {functions[name][0]} : 1'bx;")
    lines.append("`else")
    lines += [f"    assign {name} = {functions[name][0]};" for name in outputs]
    lines += ["`endif", ""]

    lines += [f"    {comment}", "    specify"]
    lines += [f"        {line}" for line in specify]
    lines += ["    endspecify", "", "endmodule", "`endcelldefine", "", "`default_nettype wire", "`endif"]
    return "\n".join(lines) + "\n"


def write(lib, out_dir, cells=None):
    """Write one model per cell of the Liberty file and return the paths written."""
    library = liberty.read(lib)

    # the specify numbers are written as they stand, in ns under a 1ns timescale
    time_unit = _text(library.get("time_unit", ""))
    if time_unit != "1ns":
        raise ModelError(f"{lib}: time_unit is {time_unit!r}, not 1ns")
    loads = library.get_attributes("capacitive_load_unit")
    if [[_text(item).lower() for item in load] for load in loads] not in ([["1", "pf"]], [["1.0", "pf"]]):
        raise ModelError(f"{lib}: capacitive_load_unit is not (1, pf)")

    names = [_group_name(group) for group in library.get_groups("cell")]
    if cells:
        for name in cells:
            if name not in names:
                raise ModelError(f"{lib}: no cell {name}")
        names = list(dict.fromkeys(cells))
    if not names:
        raise ModelError(f"{lib}: no cells")

    # every model is made before any is written, to avoid a mix of old and new files after a failure
    texts = {name: model(library, name, lib) for name in names}

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = out_dir / f"{name}.v"
        temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
        try:
            with open(temporary, "w", encoding="utf-8", newline="\n") as handle:
                handle.write(text)
            os.replace(temporary, path)
        finally:
            temporary.unlink(missing_ok=True)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resolve_row.verilog",
                                     description="Write Verilog models of the cells of a Liberty file.")
    parser.add_argument("--lib", required=True, help="Liberty file to read")
    parser.add_argument("--out-dir", required=True, help="directory for CELL.v")
    parser.add_argument("--cell", action="append", help="cell to write (default: every cell)")
    args = parser.parse_args(argv)
    try:
        write(args.lib, args.out_dir, args.cell)
    except (ModelError, liberty.LibertyError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
