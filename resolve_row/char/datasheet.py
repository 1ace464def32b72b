import argparse
import html
import json
import math
import os
import sys
from pathlib import Path

from resolve_row.char import spice
from resolve_row.char.__main__ import area as lef_area
from resolve_row.char.spice import SimulationError
from resolve_row.tau import bench, fit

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


# metastability

LOOPS = ("master", "slave")
METHODS = {"bisect": "bisection slope", "ic": "divergence"}
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
PREFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: ""}
PLOT_WIDEST = 1e-11
PLOT_DEEPEST = 1e-15


def engineering(value, unit):
    exponent = 3 * math.floor(math.floor(math.log10(value) + 1e-9) / 3)
    return f"{value / 10.0 ** exponent:g} {PREFIXES[exponent]}{unit}"


def tau_summary(path, record):
    """The figures of one tau record that the page shows, checked against each other."""

    def entry(*keys):
        value = record
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise DatasheetError(f"{path}: no {'.'.join(keys)}")
            value = value[key]
        return value

    def positive(value, name):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise DatasheetError(f"{path}: {name} is not a positive number")
        return float(value)

    methods, reasons, loops = {}, {}, {}
    for loop in LOOPS:
        for kind in METHODS:
            found = entry("loops", loop, kind)
            if not isinstance(found, dict):
                raise DatasheetError(f"{path}: loops.{loop}.{kind} is not a table")
            if "tau_ps" in found:
                methods[loop, kind] = positive(found["tau_ps"], f"loops.{loop}.{kind}.tau_ps")
                continue
            reason = found.get("error")
            if not isinstance(reason, str) or not reason.strip():
                raise DatasheetError(f"{path}: loops.{loop}.{kind} has neither tau_ps nor error")
            methods[loop, kind] = None
            reasons[loop, kind] = " ".join(reason.split()).rstrip(".")
        loops[loop] = positive(entry("loops", loop, "tau_ps"), f"loops.{loop}.tau_ps")
        fitted = [methods[loop, kind] for kind in METHODS if methods[loop, kind] is not None]
        if not fitted or not math.isclose(loops[loop], sum(fitted) / len(fitted), rel_tol=1e-9):
            raise DatasheetError(f"{path}: loops.{loop}.tau_ps is not the mean of its fitted methods")

    tau = positive(entry("tau_ps"), "tau_ps")
    worse = entry("worse_loop")
    if worse not in LOOPS or not math.isclose(tau, loops[worse], rel_tol=1e-9) \
            or not math.isclose(tau, max(loops.values()), rel_tol=1e-9):
        raise DatasheetError(f"{path}: tau_ps is not that of the worse loop")
    per_period = positive(entry("per_period_tau_ps"), "per_period_tau_ps")
    if not math.isclose(per_period, 2.0 / (1.0 / loops["master"] + 1.0 / loops["slave"]), rel_tol=1e-6):
        raise DatasheetError(f"{path}: per_period_tau_ps does not follow from the tau of the two loops")

    # a bisection that failed to bracket the boundary, or whose every point resolved the other
    # way, leaves no clock-to-Q points, and the page then says that its curve is missing
    master = entry("loops", "master", "bisect")
    points = master.get("output_points", [])
    if not isinstance(points, list) or not points and ("master", "bisect") not in reasons:
        raise DatasheetError(f"{path}: loops.master.bisect.output_points holds no points")
    wrong = master.get("wrong_side", [])
    if not isinstance(wrong, list):
        raise DatasheetError(f"{path}: loops.master.bisect.wrong_side is not a list")
    wrong = sorted((positive(offset, "a wrong-side offset") for offset in wrong), reverse=True)
    outputs = []
    for point in points:
        if not isinstance(point, list) or len(point) != 2:
            raise DatasheetError(f"{path}: output point {point} is not an offset and a time")
        offset = positive(point[0], "an output point offset")
        delay = positive(point[1], "an output point clock-to-Q")
        if not PLOT_DEEPEST * (1 - 1e-9) <= offset <= PLOT_WIDEST * (1 + 1e-9):
            raise DatasheetError(f"{path}: output point offset {offset:g} s is off the plot")
        outputs.append((offset, delay))
    if len({offset for offset, _ in outputs}) != len(outputs):
        raise DatasheetError(f"{path}: two output points share an offset")

    return {"methods": methods, "reasons": reasons, "loops": loops, "tau": tau, "worse": worse,
            "per_period": per_period, "outputs": sorted(outputs, reverse=True), "wrong": wrong}


def read_tau(paths, corner_order):
    if not paths:
        raise DatasheetError("no --tau records, which the metastability section needs")
    taus = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise DatasheetError(f"{path} not found")
        try:
            record = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise DatasheetError(f"{path}: unreadable ({error})") from None
        if not isinstance(record, dict):
            raise DatasheetError(f"{path}: not a tau record")
        cell, corner = record.get("cell"), record.get("corner")
        corner = corner.get("name") if isinstance(corner, dict) else None
        if cell not in CELLS or corner not in corner_order:
            raise DatasheetError(f"{path}: tau of {cell} at corner {corner} is not part of the datasheet")
        if (cell, corner) in taus:
            raise DatasheetError(f"{path}: a second tau record of {cell} at {corner}")
        taus[cell, corner] = tau_summary(path, record)

    missing = [f"{cell} at {corner}" for corner in corner_order for cell in CELLS if (cell, corner) not in taus]
    if missing:
        raise DatasheetError("no tau record of " + ", ".join(missing))
    return taus


def kit_area():
    lef = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / KIT_LEF
    return lef_area(lef, KIT)


def metastability_rows(taus, records, corner_order, kit_cell_area):
    rows = []
    for corner in corner_order:
        kit = taus[KIT, corner]["per_period"]
        for cell in CELLS:
            summary = taus[cell, corner]
            methods = [summary["methods"][loop, kind] for loop in LOOPS for kind in METHODS]
            cell_area = figure(records[corner], "area") if cell == CELL else kit_cell_area
            rows.append([
                corner, cell,
                *("no fit" if value is None else time(value) for value in methods),
                f"{time(summary['tau'])} ({summary['worse']})",
                time(summary["per_period"]),
                f"{summary['per_period'] / kit:.2f}",
                f"{summary['tau'] / kit:.2f}",
                f"{cell_area:.2f}",
            ])
    return rows


def metastability(taus, records, corner_order, kit_cell_area, plot_name):
    deepest, widest = min(bench.OFFSETS["bisect"]), max(bench.OFFSETS["bisect"])
    lowest, highest = min(bench.OFFSETS["ic"]), max(bench.OFFSETS["ic"])
    lines = [
        "Metastability",
        "-------------",
        "",
        "The resolution time constant tau is measured on the master loop and on the slave loop of both cells, "
        "from their extracted netlists, by two methods. The bisection slope method finds the lead of D over CLK "
        "at which the loop captures neither value, moves D earlier than that boundary by "
        f"{engineering(widest, 's')} down to {engineering(deepest, 's')}, and times the resolution of the loop "
        "from the clock edge. The divergence method starts the loop nodes at the level that balances the loop, "
        f"raised by {engineering(highest, 'V')} down to {engineering(lowest, 'V')}, and times the resolution "
        f"from the start. A loop has resolved when its two nodes stand {bench.RESOLVED * 100:g} percent of VDD "
        "apart. Tau is minus the slope of resolution time against ln(offset), fitted over the longest run of "
        f"decades whose slopes lie within {fit.AGREEMENT * 100:g} percent of the run's largest. The series ends "
        f"at the first decade whose slope is less than {fit.COLLAPSE * 100:g} percent of a wider one, where the "
        f"simulator's noise floor is reached, and a method with fewer than {fit.LEAST_POINTS} points in its run "
        "has no fit.",
        "",
        "A loop takes the mean of the methods that fit, and the tau of a cell is that of its worse loop, which "
        "is named in brackets. The per-period tau, 2 / (1/tau_master + 1/tau_slave), describes a flip-flop "
        f"whose loops resolve one after the other, and its ratio is taken to that of {KIT} at the same corner. "
        f"The ratio of the cell's tau to the per-period tau of {KIT} is the figure ratio_to_kit that the "
        "specification limits. "
        f"The area of {CELL} is that of its characterisation record, and the area of {KIT} is its SIZE in the "
        "LEF of the PDK.",
        "",
        "The figures come from ``make tau``, which runs resolve_row.tau on the extracted netlist of each cell at "
        f"each corner and writes the records build/tau/{CELL}_CORNER.json and, for {KIT}, "
        "build/tau/kit_CORNER.json.",
        "",
    ]
    lines += table(
        ["corner", "cell", "master, bisection (ps)", "master, divergence (ps)", "slave, bisection (ps)",
         "slave, divergence (ps)", "tau, worse loop (ps)", "per-period tau (ps)", f"per-period tau over {KIT}",
         f"tau over the per-period tau of {KIT} (ratio_to_kit)", "area (um^2)"],
        metastability_rows(taus, records, corner_order, kit_cell_area),
    )

    failures = [
        f"The {loop} loop of {cell} at {corner} has no fit by {METHODS[kind]}, and its record gives the "
        f"reason \"{taus[cell, corner]['reasons'][loop, kind]}\"."
        for corner in corner_order for cell in CELLS for loop in LOOPS for kind in METHODS
        if (loop, kind) in taus[cell, corner]["reasons"]
    ]
    if failures:
        lines += [" ".join(failures), ""]

    gaps = [
        "The plot gives clock-to-Q in the bisection runs of the master loop against the offset of D from the "
        f"boundary, with {engineering(bench.OUTPUT_LOAD, 'F')} on Q."
    ]
    for corner in corner_order:
        for cell in CELLS:
            summary = taus[cell, corner]
            if not summary["outputs"]:
                gaps.append(f"There is no curve of {cell} at {corner}, because the bisection of its master loop "
                            "gives no clock-to-Q points.")
            elif summary["wrong"]:
                offsets = [engineering(offset, "s") for offset in summary["wrong"]]
                offsets = " and ".join([", ".join(offsets[:-1]), offsets[-1]] if len(offsets) > 1 else offsets)
                gaps.append(f"The curve of {cell} at {corner} has no point at {offsets}, where the master loop "
                            "resolved to the other side of the boundary.")
    lines += [
        " ".join(gaps),
        "",
        f".. image:: {plot_name}",
        f"   :alt: clock-to-Q of {CELL} and {KIT} against the offset of D from the capture boundary",
        "",
    ]
    return lines


# plot of clock-to-Q against offset

PLOT_SIZE = (760, 420)
FRAME = (80, 20, 500, 360)
COLOURS = {CELL: "#1f5fa8", KIT: "#c0392b"}
DASHES = ("", "6 3", "2 3")
MARKERS = ("circle", "square", "triangle")


def coordinate(value):
    return f"{value:.2f}"


def ticks(low, high, count=8):
    span = high - low if high > low else max(abs(high), 1.0)
    raw = span / count
    power = 10.0 ** math.floor(math.log10(raw))
    step = next(multiple * power for multiple in (1, 2, 5, 10) if multiple * power >= raw * (1 - 1e-9))
    first = math.floor(low / step + 1e-9) * step
    last = max(math.ceil(high / step - 1e-9) * step, first + step)
    decimals = max(0, -math.floor(math.log10(step) + 1e-9))
    return [(first + index * step, f"{first + index * step:.{decimals}f}")
            for index in range(round((last - first) / step) + 1)]


def marker(shape, x, y, colour):
    if shape == "circle":
        return f'<circle cx="{coordinate(x)}" cy="{coordinate(y)}" r="3.5" fill="{colour}"/>'
    if shape == "square":
        return (f'<rect x="{coordinate(x - 3.5)}" y="{coordinate(y - 3.5)}" width="7.00" height="7.00" '
                f'fill="{colour}"/>')
    corners = [(x, y - 4.5), (x - 4.0, y + 3.0), (x + 4.0, y + 3.0)]
    return f'<polygon points="{" ".join(f"{coordinate(a)},{coordinate(b)}" for a, b in corners)}" fill="{colour}"/>'


def plot(taus, corner_order):
    width, height = PLOT_SIZE
    left, top, right, bottom = FRAME
    delays = [delay * 1e12 for summary in taus.values() for _, delay in summary["outputs"]]
    if not delays:
        raise DatasheetError("no record holds clock-to-Q points for the plot")
    y_ticks = ticks(min(delays), max(delays))
    low, high = y_ticks[0][0], y_ticks[-1][0]
    widest, deepest = math.log10(PLOT_WIDEST), math.log10(PLOT_DEEPEST)

    def x_of(offset):
        return left + (widest - math.log10(offset)) / (widest - deepest) * (right - left)

    def y_of(delay_ps):
        return bottom - (delay_ps - low) / (high - low) * (bottom - top)

    title = f"Clock-to-Q of {CELL} and {KIT} against the offset of D from the capture boundary"
    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
        f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="12">',
        f"<title>{html.escape(title)}</title>",
        f'<rect width="{width}" height="{height}" fill="white"/>',
    ]

    # grid and ticks
    for decade in range(round(widest), round(deepest) - 1, -1):
        x = coordinate(x_of(10.0 ** decade))
        lines.append(f'<line x1="{x}" y1="{top}" x2="{x}" y2="{bottom}" stroke="#dddddd"/>')
        lines.append(f'<text x="{x}" y="{bottom + 18}" text-anchor="middle">{engineering(10.0 ** decade, "s")}</text>')
    for value, label in y_ticks:
        y = coordinate(y_of(value))
        lines.append(f'<line x1="{left}" y1="{y}" x2="{right}" y2="{y}" stroke="#dddddd"/>')
        lines.append(f'<text x="{left - 6}" y="{y}" text-anchor="end" dominant-baseline="middle">{label}</text>')
    lines.append(f'<rect x="{left}" y="{top}" width="{right - left}" height="{bottom - top}" '
                 'fill="none" stroke="black"/>')

    # axis labels
    middle_x, middle_y = (left + right) / 2, (top + bottom) / 2
    lines.append(f'<text x="{coordinate(middle_x)}" y="{bottom + 44}" text-anchor="middle">'
                 "offset of D from the capture boundary (log scale)</text>")
    lines.append(f'<text x="{left - 56}" y="{coordinate(middle_y)}" text-anchor="middle" '
                 f'transform="rotate(-90 {left - 56} {coordinate(middle_y)})">clock-to-Q (ps)</text>')

    # curves and legend
    entry_y = top + 10
    for index, corner in enumerate(corner_order):
        dash, shape = DASHES[index % len(DASHES)], MARKERS[index % len(MARKERS)]
        dash = f' stroke-dasharray="{dash}"' if dash else ""
        for cell in CELLS:
            colour = COLOURS[cell]
            points = [(x_of(offset), y_of(delay * 1e12)) for offset, delay in taus[cell, corner]["outputs"]]
            if not points:
                continue
            lines.append(f'<polyline points="{" ".join(f"{coordinate(x)},{coordinate(y)}" for x, y in points)}" '
                         f'fill="none" stroke="{colour}" stroke-width="1.5"{dash}/>')
            lines += [marker(shape, x, y, colour) for x, y in points]

            start = right + 20
            lines.append(f'<line x1="{start}" y1="{entry_y}" x2="{start + 30}" y2="{entry_y}" stroke="{colour}" '
                         f'stroke-width="1.5"{dash}/>')
            lines.append(marker(shape, start + 15, entry_y, colour))
            lines.append(f'<text x="{start + 38}" y="{entry_y}" dominant-baseline="middle">{cell}</text>')
            lines.append(f'<text x="{start + 38}" y="{entry_y + 14}" dominant-baseline="middle">{corner}</text>')
            entry_y += 36
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def render(reports, corner_order, records, taus, kit_cell_area, plot_name):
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
    lines += metastability(taus, records, corner_order, kit_cell_area, plot_name)

    lines += [
        "Runs",
        "----",
        "",
        "The figures come from ``make docs``, which extracts the netlists with ``signoff extract``, runs "
        "each cell at each corner by ``python3 -m resolve_row.char.reference CELL --corner CORNER --netlist "
        "build/extracted/CELL.spice --inverter build/extracted/sky130_fd_sc_hd__inv_1.spice --run-dir "
        "build/char/CORNER/CELL.reference --out build/char/CORNER/CELL.reference.json`` in one ngspice process, "
        "and generates this page from those reports and from the characterisation records "
        "build/char/CORNER/CELL.json of ``python3 -m resolve_row.char`` and the tau records of ``make tau`` "
        "with resolve_row.char.datasheet. ``make update`` copies the page and its plot to doc/.",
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
    parser.add_argument("--tau", nargs="+", default=[], help="tau records of both cells at every corner")
    parser.add_argument("--plot", help="SVG of clock-to-Q against offset, written beside --out")
    parser.add_argument("reports", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        corner_order = [corner.name for corner in spice.corners()]
        records = read_liberty(arguments.liberty, corner_order)
        reports = read(arguments.reports, corner_order)
        taus = read_tau(arguments.tau, corner_order)
        # the page names the plot by file name alone
        if not arguments.plot:
            raise DatasheetError("no --plot, which the metastability section needs")
        plot_path = Path(arguments.plot)
        if plot_path.suffix != ".svg" or plot_path.resolve().parent != Path(arguments.out).resolve().parent:
            raise DatasheetError(f"--plot {plot_path} must be an .svg file in the folder of {arguments.out}")
        text = render(reports, corner_order, records, taus, kit_area(), plot_path.name)
        drawing = plot(taus, corner_order)
    except (DatasheetError, SimulationError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"datasheet: a report lacks {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    plot_path.write_text(drawing)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
