import argparse
import json
import re
import sys
from pathlib import Path

from resolve_row import cdl
from resolve_row.char import spice, timing
from resolve_row.char.spice import SimulationError

# the state of a one-stage flip-flop, as the kit names it
FLIP_FLOP = {"state": "IQ", "state_n": "IQ_N", "clocked_on": "CLK", "next_state": "D"}
# the constraint tables end at 0.5 ns, so STA must not take a slower input past them
INPUT_MAX_TRANSITION = 0.5
OUTPUT_MAX_TRANSITION = 1.5
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)
STAGE_NODE = re.compile(r"stage(\d+)_q", re.IGNORECASE)


def read_schematic(path, cell):
    """Ports and stage count of a cell from its CDL.

    A cell of several stages names the slave latch node of each stage ahead of
    the last stage1_q, stage2_q and so on, so its stage count is one more than
    the count of such nodes, which must run from 1 without a gap.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"schematic {path} not found")
    try:
        subcircuits = cdl.read(path)
    except ValueError as error:
        raise SimulationError(f"schematic {error}") from None
    if cell not in subcircuits:
        raise SimulationError(f"{path} has no subcircuit {cell}")
    subcircuit = subcircuits[cell]
    nets = set(subcircuit["ports"]) | {device[terminal] for device in subcircuit["devices"] for terminal in cdl.TERMINALS}
    numbers = sorted(int(match.group(1)) for match in map(STAGE_NODE.fullmatch, nets) if match)
    if numbers != list(range(1, len(numbers) + 1)):
        found = " ".join(f"stage{number}_q" for number in numbers)
        raise SimulationError(f"{path}: {cell} names the stage nodes {found}, not stage1_q onwards without a gap")
    if any(STAGE_NODE.fullmatch(port) for port in subcircuit["ports"]):
        raise SimulationError(f"{path}: {cell} has a stage node among its ports")
    return tuple(subcircuit["ports"]), len(numbers) + 1


def has_node(netlist, cell, node):
    """Whether the subcircuit of cell in a SPICE netlist names node, ignoring case as ngspice does."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell.lower()
        elif words[0] == ".ends":
            inside = False
        elif inside and node.lower() in words:
            return True
    return False


def flip_flops(cell):
    """ff groups of a cell: the kit's IQ for one stage, else a chain IQ1, IQ2 and so on from D."""
    if cell.stages == 1:
        return [FLIP_FLOP]
    return [
        {
            "state": f"IQ{stage}",
            "state_n": f"IQ{stage}_N",
            "clocked_on": cell.clock,
            "next_state": cell.data if stage == 1 else f"IQ{stage - 1}",
        }
        for stage in range(1, cell.stages + 1)
    ]


def area(lef, cell):
    path = Path(lef)
    if not path.is_file():
        raise SimulationError(f"LEF {path} not found")
    text = path.read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.MULTILINE | re.DOTALL)
    size = SIZE.search(match.group(1)) if match else None
    if size is None:
        raise SimulationError(f"{path} gives no SIZE for {cell}")
    return round(float(size.group(1)) * float(size.group(2)), 4)


def picojoules(values):
    return [value * 1e-3 for value in values]


def max_capacitance(delays, loads, limit):
    """Load at which the slower output edge, at the fastest clock, reaches limit (pF).

    The load is interpolated between grid points, and is the largest load of
    the table where no edge reaches the limit.
    """
    slowest = [max(rise, fall) for rise, fall in zip(delays["rise_transition"][0], delays["fall_transition"][0])]
    if slowest[0] >= limit:
        raise SimulationError(f"the output transition at the least load already reaches {limit} ns")
    if len(slowest) != len(loads):
        raise SimulationError("the transition tables do not match the loads")
    for j in range(1, len(loads)):
        if slowest[j] >= limit:
            share = (limit - slowest[j - 1]) / (slowest[j] - slowest[j - 1])
            return loads[j - 1] + share * (loads[j] - loads[j - 1])
    return loads[-1]


def input_pin(clock, capacitance, rise_energy, fall_energy):
    return {
        "direction": "input",
        "clock": clock,
        **capacitance,
        "max_transition": INPUT_MAX_TRANSITION,
        "internal_power": {
            "index_1": timing.SLEWS,
            "rise_power": picojoules(rise_energy),
            "fall_power": picojoules(fall_energy),
        },
    }


def liberty_record(cell, corner, figures, cell_area):
    delays, energy = figures["delays"], figures["energy"]
    clock_rise = energy["clkr"]

    # output energy beyond what the same clock edge costs with Q still
    rise_power = [[(value - clock_rise[i]) * 1e-3 for value in row] for i, row in enumerate(delays["energy_rise"])]
    fall_power = [[(value - clock_rise[i]) * 1e-3 for value in row] for i, row in enumerate(delays["energy_fall"])]

    constraints = figures["constraints"]
    widths = figures["widths"]
    chain = flip_flops(cell)
    return {
        "cell": cell.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "stages": cell.stages,
        "constraint_node": (cell.internal_nodes() or [cell.output])[0],
        "area": cell_area,
        "pins": {
            cell.clock: input_pin(True, figures["capacitance"]["clock"], energy["clkr"], energy["clkf"]),
            cell.data: input_pin(False, figures["capacitance"]["data"], energy["dr"], energy["df"]),
            cell.output: {
                "direction": "output",
                "function": chain[-1]["state"],
                "max_capacitance": max_capacitance(delays, timing.LOADS, OUTPUT_MAX_TRANSITION),
                "max_transition": OUTPUT_MAX_TRANSITION,
            },
        },
        "ff": chain,
        "arcs": [
            {
                "pin": cell.output,
                "related_pin": cell.clock,
                "timing_type": "rising_edge",
                "timing_sense": "non_unate",
                "index_1": timing.SLEWS,
                "index_2": timing.LOADS,
                "cell_rise": delays["cell_rise"],
                "cell_fall": delays["cell_fall"],
                "rise_transition": delays["rise_transition"],
                "fall_transition": delays["fall_transition"],
                "rise_power": rise_power,
                "fall_power": fall_power,
            }
        ],
        "constraints": [
            {
                "pin": cell.data,
                "related_pin": cell.clock,
                "timing_type": f"{kind}_rising",
                "index_1": timing.CONSTRAINT_CLOCK_SLEWS,
                "index_2": timing.CONSTRAINT_DATA_SLEWS,
                "rise_constraint": constraints[f"{kind}_rise"],
                "fall_constraint": constraints[f"{kind}_fall"],
            }
            for kind in ("setup", "hold")
        ]
        + [
            {
                "pin": cell.clock,
                "related_pin": cell.clock,
                "timing_type": "min_pulse_width",
                "index_1": timing.PULSE_SLEWS,
                "rise_constraint": widths["high"],
                "fall_constraint": widths["low"],
            }
        ],
        "leakage": figures["leakage"],
        "cpu_seconds": round(figures["cpu_seconds"], 1),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resolve_row.char")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", required=True, help="extracted netlist of the cell")
    parser.add_argument("--schematic", required=True, help="CDL, for the port order")
    parser.add_argument("--lef", required=True, help="LEF, for the area")
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        corner = spice.corner(args.corner)
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise SimulationError(f"netlist {netlist} not found")
        ports, stages = read_schematic(args.schematic, args.cell)
        cell = timing.Cell(args.cell, netlist, ports, stages=stages)
        missing = [port for port in (cell.clock, cell.data, cell.output) if port not in ports]
        if missing:
            raise SimulationError(f"{args.cell} has no port {' '.join(missing)}")
        absent = [node for node in cell.internal_nodes() if not has_node(netlist, args.cell, node)]
        if absent:
            raise SimulationError(f"{netlist} has no node {' '.join(absent)} in {args.cell}")
        cell_area = area(args.lef, args.cell)
        figures = timing.characterise(cell, corner, args.run_dir, workers=args.workers)
    except (SimulationError, OSError, ValueError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1

    record = liberty_record(cell, corner, figures, cell_area)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    runs = ", ".join(f"{name} {seconds:.1f}" for name, seconds in figures["cpu_seconds_by_run"].items())
    print(f"char {args.cell} {corner.name}: {figures['cpu_seconds']:.1f} CPU s ({runs})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
