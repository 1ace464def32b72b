import argparse
import json
import math
import sys
from pathlib import Path

from resolve_row.char import spice
from resolve_row.char.spice import SimulationError

CELL = "rr_dfxtp_tg_1"
KIT = "sky130_fd_sc_hd__dfxtp_1"
CELLS = (CELL, KIT)
TABLE_LOAD = "4"
TABLE_PATTERN = "random"
PATTERN_ORDER = ("alpha1", "random", "ones", "zeros")
SOURCE = "Design of Memory Elements for High-Speed Applications, section 3c"


class DatasheetError(Exception):
    pass


def figure(report, *keys):
    value = report
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise DatasheetError(f"{report.get('cell', '?')}: no figure {'.'.join(keys)}")
        value = value[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise DatasheetError(f"{report.get('cell', '?')}: figure {'.'.join(keys)} is not a number")
    return value


def read(paths, corner_order):
    reports = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"{path} not found")
        try:
            report = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        if not isinstance(report, dict):
            raise DatasheetError(f"{path}: not a reference report")
        key = (report.get("cell"), (report.get("corner") or {}).get("name"))
        if key[0] not in CELLS or key[1] not in corner_order:
            raise DatasheetError(f"{path}: cell {key[0]} at corner {key[1]} is not part of the datasheet")
        if key in reports:
            raise DatasheetError(f"{path}: a second report of {key[0]} at {key[1]}")
        reports[key] = report

    missing = [f"{cell} at {corner}" for cell in CELLS for corner in corner_order if (cell, corner) not in reports]
    if missing:
        raise DatasheetError("no report of " + ", ".join(missing))
    periods = {report.get("period_ps") for report in reports.values()}
    if len(periods) != 1:
        raise DatasheetError("the reports were run at different clock periods")
    return reports


# the Liberty point quoted on the page is the grid point nearest a 40 ps clock and about four
# inverter inputs on Q
LIBERTY_SLEW = 0.04
LIBERTY_LOAD = 0.008


def read_liberty(paths, corner_order):
    """The characterisation records of CELL, one for each corner."""
    records = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"{path} not found")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        corner = (record.get("corner") or {}).get("name") if isinstance(record, dict) else None
        if not isinstance(record, dict) or record.get("cell") != CELL or corner not in corner_order:
            raise DatasheetError(f"{path}: not a characterisation record of {CELL} at a corner of the datasheet")
        if corner in records:
            raise DatasheetError(f"{path}: a second characterisation record of {CELL} at {corner}")
        records[corner] = record
    missing = [corner for corner in corner_order if corner not in records]
    if missing:
        raise DatasheetError(f"no characterisation record of {CELL} at " + ", ".join(missing))
    return records


def grid_value(record, group, key, first, second=None):
    """A table entry at the index values given, which must be grid points."""
    try:
        index_1 = group["index_1"].index(first)
        index_2 = None if second is None else group["index_2"].index(second)
        value = group[key][index_1] if index_2 is None else group[key][index_1][index_2]
    except (KeyError, ValueError, IndexError, TypeError):
        raise DatasheetError(f"{CELL} at {record['corner']['name']}: no {key} at {first}, {second}") from None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{CELL} at {record['corner']['name']}: {key} is not a number")
    return value


def liberty_rows(records, corner_order):
    def nearest(values, target):
        return min(values, key=lambda value: (abs(value - target), value))

    arcs = [records[corner]["arcs"][0] for corner in corner_order]
    points = {(nearest(arc["index_1"], LIBERTY_SLEW), nearest(arc["index_2"], LIBERTY_LOAD)) for arc in arcs}
    if len(points) != 1:
        raise DatasheetError(f"the corners of {CELL} have different delay grids")
    slew, load = points.pop()

    def column(record):
        arc = record["arcs"][0]
        checks = {check["timing_type"]: check for check in record["constraints"]}
        if not {"setup_rising", "hold_rising", "min_pulse_width"} <= set(checks):
            raise DatasheetError(f"{CELL} at {record['corner']['name']}: a constraint table is missing")
        setup, hold, pulse = checks["setup_rising"], checks["hold_rising"], checks["min_pulse_width"]
        low_clock, low_data = setup["index_1"][0], setup["index_2"][0]
        leakage = [entry["value"] for entry in record["leakage"]]
        picoseconds = lambda group, key, *point: time(grid_value(record, group, key, *point) * 1e3)
        return [
            picoseconds(arc, "cell_rise", slew, load),
            picoseconds(arc, "cell_fall", slew, load),
            picoseconds(arc, "rise_transition", slew, load),
            picoseconds(arc, "fall_transition", slew, load),
            picoseconds(setup, "rise_constraint", low_clock, low_data),
            picoseconds(setup, "fall_constraint", low_clock, low_data),
            picoseconds(hold, "rise_constraint", low_clock, low_data),
            picoseconds(hold, "fall_constraint", low_clock, low_data),
            picoseconds(pulse, "rise_constraint", pulse["index_1"][0]),
            picoseconds(pulse, "fall_constraint", pulse["index_1"][0]),
            f"{record['pins']['CLK']['capacitance'] * 1e3:.2f}",
            f"{record['pins']['D']['capacitance'] * 1e3:.2f}",
            f"{sum(leakage) / len(leakage) * 1e3:.1f}",
        ]

    names = [
        f"CLK to Q rising (ps), CLK slew {slew * 1e3:g} ps, load {load * 1e3:g} fF",
        "CLK to Q falling (ps), same point",
        "Q rise transition (ps), same point",
        "Q fall transition (ps), same point",
        "setup, D rising (ps), CLK and D slews 10 ps",
        "setup, D falling (ps), same slews",
        "hold, D rising (ps), same slews",
        "hold, D falling (ps), same slews",
        "CLK high pulse (ps), CLK slew 10 ps",
        "CLK low pulse (ps), same slew",
        "CLK capacitance (fF)",
        "D capacitance (fF)",
        "leakage, mean of the 8 states (pW)",
    ]
    columns = [column(records[corner]) for corner in corner_order]
    return [[name, *values] for name, *values in zip(names, *columns)]


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def power(value):
    return f"{value:.2f}"


def time(value):
    return f"{value:.1f}"


def render(reports, corner_order, records):
    first = reports[(CELL, corner_order[0])]
    period_ns = figure(first, "period_ps") / 1000
    loads = first["loads"]
    patterns = first["patterns"]
    order = [(cell, corner) for cell in CELLS for corner in corner_order]

    lines = [
        f"{CELL} against the kit flip-flop",
        "=" * len(f"{CELL} against the kit flip-flop"),
        "",
        f"{CELL} and {KIT} are compared on the bench of {SOURCE}. Both cells are simulated from their "
        "extracted netlists. CLK and D are each driven by a sky130_fd_sc_hd__inv_1, which an ideal "
        f"ramp of {figure(first, 'ramp_ps'):g} ps drives, so the inputs have real transition times. D also "
        f"carries {first['data_load']} inv_1 inputs, and Q carries 4, 8, 12, 16 or 32, whose outputs are left free. "
        "The load inverters on a node are simulated as one inv_1 whose input current is copied by a "
        "current-controlled source, which is exact because their free outputs follow the same waveform. "
        "The clock driver, the data driver, the cell and the load inverters each have a supply of their own, "
        f"and the clock runs at a period of {period_ns:g} ns at every corner.",
        "",
        "Clock power and data power are drawn from the supplies of the two drivers. A zero-volt source in "
        "series with the Q load measures the charge that flows into the load while Q rises. That charge "
        "times VDD is subtracted from the energy of the cell's supply, and the rest is reported as internal "
        "power, so internal power excludes the switching of the external load. Total power is the sum of "
        "clock, data and internal power.",
        "",
        "Setup and hold are the offsets between the 50 percent points of D and CLK at which clock-to-Q is "
        "pushed out by 10 percent, found by bisection against the rising edge of CLK for D rising and for D "
        "falling. The larger of the two is given. Clock-to-Q runs from 50 percent of CLK to 50 percent of Q "
        "and is the larger of Q rising and Q falling. PDP is total power times clock-to-Q. The timing searches "
        "run at the 4-inverter load.",
        "",
        "Patterns",
        "--------",
        "",
        "Each pattern is repeated end to end, and its energy is taken over one repetition. One clock edge "
        "ahead of that window sets the state, and two for a pattern without toggles, because Q may still be "
        "settling from the operating point. D takes its next bit a quarter period after each rising edge of CLK.",
        "",
    ]
    rows = []
    for name in PATTERN_ORDER:
        pattern = patterns[name]
        rows.append([name, f"``{pattern['bits']}``", f"{pattern['activity']:g}", pattern["about"]])
    lines += table(["pattern", "bits", "activity", "definition"], rows, (10, 10, 10, 70))

    lines += [
        "Reference table",
        "---------------",
        "",
        f"The table has the layout of Table 1 of {SOURCE}, at the 4-inverter load and the pseudo-random "
        "pattern (activity 0.5). Note that the product that Table 1 names EDP is the PDP here.",
        "",
    ]
    rows = []
    for cell, corner in order:
        report = reports[(cell, corner)]
        result = report["results"][TABLE_PATTERN][TABLE_LOAD]
        rows.append([
            cell, corner,
            time(figure(report, "timing", "setup_ps")),
            time(figure(report, "timing", "hold_ps")),
            time(figure(result, "clock_to_q_ps")),
            power(figure(result, "data_uw")),
            power(figure(result, "clock_uw")),
            power(figure(result, "internal_uw")),
            power(figure(result, "total_uw")),
            power(figure(result, "pdp_fj")),
        ])
    lines += table(
        ["cell", "corner", "setup (ps)", "hold (ps)", "clock-to-Q (ps)", "data (uW)", "clock (uW)",
         "internal (uW)", "total (uW)", "PDP (fJ)"],
        rows,
    )

    lines += [
        "Timing",
        "------",
        "",
        "Setup and hold are given for each direction of D at the 4-inverter load. The optimum setup is the "
        "offset of least D-to-Q delay, found by a golden-section search around the setup of the same direction.",
        "",
    ]
    rows = []
    for cell, corner in order:
        timing = reports[(cell, corner)]["timing"]
        rows.append([
            cell, corner,
            time(figure(timing, "setup_rise_ps")), time(figure(timing, "setup_fall_ps")),
            time(figure(timing, "hold_rise_ps")), time(figure(timing, "hold_fall_ps")),
            time(figure(timing, "optimum_rise_ps")), time(figure(timing, "optimum_fall_ps")),
            time(figure(timing, "optimum_d_to_q_ps")),
        ])
    lines += table(
        ["cell", "corner", "setup, D rising (ps)", "setup, D falling (ps)", "hold, D rising (ps)",
         "hold, D falling (ps)", "optimum setup, D rising (ps)", "optimum setup, D falling (ps)",
         "least D-to-Q, worse direction (ps)"],
        rows,
    )

    lines += [
        "Power against pattern",
        "---------------------",
        "",
        "Total power in uW at the 4-inverter load.",
        "",
    ]
    rows = []
    for cell, corner in order:
        results = reports[(cell, corner)]["results"]
        rows.append([cell, corner] + [power(figure(results, name, TABLE_LOAD, "total_uw")) for name in PATTERN_ORDER])
    lines += table(["cell", "corner"] + [f"{name} (activity {patterns[name]['activity']:g})" for name in PATTERN_ORDER], rows)

    lines += [
        "PDP against load",
        "----------------",
        "",
        "PDP in fJ with the pseudo-random pattern, against the count of inv_1 inputs on Q. Clock-to-Q at "
        "each load is given in ps in brackets.",
        "",
    ]
    rows = []
    for cell, corner in order:
        results = reports[(cell, corner)]["results"][TABLE_PATTERN]
        row = [cell, corner]
        for load in loads:
            result = results[str(load)]
            row.append(f"{power(figure(result, 'pdp_fj'))} ({time(figure(result, 'clock_to_q_ps'))})")
        rows.append(row)
    lines += table(["cell", "corner"] + [f"{load} loads" for load in loads], rows)

    lines += [
        "Liberty views",
        "-------------",
        "",
        f"The Liberty files views/lib/resolve_row__CORNER.lib hold {CELL} characterised with straight input "
        "ramps at its pins, on the same extracted netlist. The table quotes them at one grid point of each table.",
        "",
    ]
    lines += table(["figure", *corner_order], liberty_rows(records, corner_order))

    lines += [
        "Runs",
        "----",
        "",
        "The figures come from ``make docs``, which extracts the netlists with ``signoff extract``, runs "
        "each cell at each corner by ``python3 -m resolve_row.char.reference CELL --corner CORNER --netlist "
        "build/extracted/CELL.spice --inverter build/extracted/sky130_fd_sc_hd__inv_1.spice --run-dir "
        "build/char/CORNER/CELL.reference --out build/char/CORNER/CELL.reference.json`` in one ngspice process, "
        "and generates this page from those reports and from the characterisation records "
        "build/char/CORNER/CELL.json of ``python3 -m resolve_row.char`` with resolve_row.char.datasheet. "
        "``make update`` copies it to doc/.",
        "",
        f"Note that ``signoff extract`` gives {CELL} its wiring resistance as well as its capacitance, while "
        f"{KIT} carries capacitance only, so the comparison favours the kit's cell in delay.",
        "",
    ]
    rows = [[cell, corner, f"``build/char/{corner}/{cell}.reference.json``"] for cell, corner in order]
    lines += table(["cell", "corner", "report"], rows)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resolve_row.char.datasheet")
    parser.add_argument("--out", required=True)
    parser.add_argument("--liberty", nargs="+", required=True, help=f"characterisation records of {CELL}")
    parser.add_argument("reports", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        corner_order = [corner.name for corner in spice.corners()]
        records = read_liberty(arguments.liberty, corner_order)
        text = render(read(arguments.reports, corner_order), corner_order, records)
    except (DatasheetError, SimulationError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"datasheet: a report lacks {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
