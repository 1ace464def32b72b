import argparse
import json
import shlex
import sys
from pathlib import Path

from resolve_row.char import search, spice
from resolve_row.char.spice import SimulationError

CELL_PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
INVERTER = "sky130_fd_sc_hd__inv_1"
INVERTER_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")

# Q at ss with 32 loads takes about 3.5 ns to settle, so the period is 4 ns at both corners
PERIOD = 4e-9
RAMP = 40e-12
LOADS = (4, 8, 12, 16, 32)
DATA_LOAD = 3
TIMING_LOAD = 4
STEP = 10e-12
MAX_STEP = 200e-12

# 4-bit Fibonacci LFSR, a(n+4) = a(n) xor a(n+1)
LFSR_SEED = 0b0111
LFSR_BITS = 8

# setup and hold offsets are source times in brackets fixed around the rising edge of CLK
PUSH_OUT = 1.1
SETUP_BRACKET = (-150e-12, 600e-12)
HOLD_BRACKET = (-400e-12, 400e-12)
BISECTION_STEPS = 7

# the optimum is sought around the setup of the same direction
OPTIMUM_SPAN = (-100e-12, 150e-12)
GOLDEN_TRIALS = 6
GOLDEN = 0.6180339887
PENALTY = 1e-8

FAILED = -999

# timing trials: CLK rises at FIRST_EDGE and one period later, and the trial stops before it falls again
FIRST_EDGE = 0.25e-9
DATA_MIDWAY = 0.55
TRIAL_TAIL = 0.45

SEARCHES = {
    # name: (style, captured bit)
    "setup_rise": ("setup", 1),
    "setup_fall": ("setup", 0),
    "hold_rise": ("hold", 0),
    "hold_fall": ("hold", 1),
}
OPTIMA = {"optimum_rise": ("setup_rise", 1), "optimum_fall": ("setup_fall", 0)}


def lfsr(seed=LFSR_SEED, count=LFSR_BITS):
    state = seed
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        feedback = (state ^ (state >> 1)) & 1
        state = (state >> 1) | (feedback << 3)
    return bits


def activity(bits):
    """Toggles per cycle of a pattern repeated end to end."""
    return sum(bits[index] != bits[index - 1] for index in range(len(bits))) / len(bits)


PATTERNS = {
    "alpha1": {"bits": [1, 0], "about": "...0101..., D toggles every cycle"},
    "random": {
        "bits": lfsr(),
        "about": f"4-bit LFSR a(n+4) = a(n) xor a(n+1), seed {LFSR_SEED:04b}, first {LFSR_BITS} output bits",
    },
    "ones": {"bits": [1], "about": "D held high"},
    "zeros": {"bits": [0], "about": "D held low"},
}


def number(value):
    return f"{value:.6e}"


def subcircuit_ports(netlist, name):
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError(f"netlist {path} not found")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return tuple(fields[2:])
    raise SimulationError(f"{path} has no subcircuit {name}")


def check_ports(netlist, name, expected):
    ports = subcircuit_ports(netlist, name)
    if ports != tuple(expected):
        raise SimulationError(f"{name} in {netlist} has ports {' '.join(ports)}, expected {' '.join(expected)}")


# sources

def level(bit, vdd):
    """Level of an ideal source whose driver inverter puts bit on the pin."""
    return 0.0 if bit else vdd


def ramp_points(points, time, value):
    """Append an edge of an ideal source, centred on time."""
    before = points[-1][1]
    if before != value:
        points.append((time - RAMP / 2, before))
        points.append((time + RAMP / 2, value))


def pwl(points):
    return " ".join(f"{number(time)} {value:g}" for time, value in points)


def alter(source, points):
    return f"alter @{source}[pwl] = [ {pwl(points)} ]"


# netlist

def mirrored_load(tag, node, count):
    """count inv_1 inputs on node, as one inverter whose input current is copied count - 1 times.

    Identical inverters with free outputs follow the same waveform, so the copy is
    exact. It costs one inverter in place of count, and the count can be altered
    between transients.
    """
    return [
        f"Vsense_{tag} {node} sense_{tag} 0",
        f"Xload_{tag} sense_{tag} 0 0 load_supply load_supply free_{tag} {INVERTER}",
        f"Fload_{tag} {node} 0 Vsense_{tag} {count - 1}",
    ]


def bench(cell, corner, files, load):
    """The flip-flop between its clock and data drivers, each driver, the cell and the loads on supplies of their own."""
    return [
        f"* reference bench of {cell} at {corner.name}",
        *spice.header(corner),
        *[f".include {Path(path).resolve()}" for path in files],
        "Vclk clk_supply 0 {vdd}",
        "Vdata data_supply 0 {vdd}",
        "Vcell cell_supply 0 {vdd}",
        "Vload load_supply 0 {vdd}",
        f"Vclkin clk_in 0 pwl(0 {corner.vdd:g} 1 {corner.vdd:g})",
        f"Vdatain data_in 0 pwl(0 {corner.vdd:g} 1 {corner.vdd:g})",
        f"Xclkdrv clk_in 0 0 clk_supply clk_supply clk {INVERTER}",
        f"Xdatadrv data_in 0 0 data_supply data_supply d {INVERTER}",
        f"Xcell clk d 0 0 cell_supply cell_supply q {cell}",
        "Vq q qload 0",
        *mirrored_load("q", "qload", load),
        *mirrored_load("d", "d", DATA_LOAD),
    ]


SUPPLIES = {"clk": "vclk", "data": "vdata", "cell": "vcell"}


# power split

def split_lines(tag, supplies, meter, start, stop):
    """Charge from each supply source, and the charge through meter while it flows into the load."""
    window = f"from={number(start)} to={number(stop)}"
    lines = [f"let charging = i({meter}) * (i({meter}) gt 0)"]
    for name, source in supplies.items():
        lines.append(f"meas tran {tag}_{name} integ i({source}) {window}")
    lines.append(f"meas tran {tag}_load integ charging {window}")
    return lines


def energies(values, tag, supplies, vdd):
    """Energy from each supply and the energy the cell's supply spent on the load, in J."""
    names = [f"{tag}_{name}" for name in supplies] + [f"{tag}_load"]
    found = spice.require(values, names, tag)
    result = {name: -vdd * found[f"{tag}_{name}"] for name in supplies}
    result["load"] = vdd * found[f"{tag}_load"]
    return result


def internal(supply_energy, load_energy):
    return supply_energy - load_energy


def pdp(power_uw, delay_ps):
    """Power times delay, in fJ."""
    return power_uw * delay_ps * 1e-3


def edp(power_uw, period_ps, delay_ps):
    """Energy per cycle times delay, in fJ ps."""
    return power_uw * period_ps * 1e-3 * delay_ps


def worse(first, second):
    return max(first, second)


# patterns

def clock_edge(index, period=PERIOD):
    """Rising edge index of CLK at its source, the first half a period after the start."""
    return period / 2 + index * period


def timeline(bits, period=PERIOD):
    """Bits captured at every edge, the first edge of the energy window, and the window of a pattern.

    The edges ahead of the window set the state. A pattern without toggles gets
    a second one, because Q from the operating point may still be moving after
    the first. The window covers one edge per bit, each from an eighth of a
    period before it. D takes the next bit a quarter period after every edge,
    and the pattern wraps, so each of its toggles falls in the window once.
    """
    count = len(bits)
    first = 1 if activity(bits) else 2
    sequence = [bits[index % count] for index in range(-first, count + 1)]
    start = clock_edge(first, period) - period / 8
    stop = clock_edge(first + count, period) - period / 8
    return sequence, first, start, stop


def pattern_clock(stop, vdd, period=PERIOD):
    points = [(0.0, vdd)]
    index = 0
    while clock_edge(index, period) < stop:
        ramp_points(points, clock_edge(index, period), 0.0)
        ramp_points(points, clock_edge(index, period) + period / 2, vdd)
        index += 1
    return points


def pattern_data(sequence, vdd, period=PERIOD):
    points = [(0.0, level(sequence[0], vdd))]
    for index, bit in enumerate(sequence[1:]):
        ramp_points(points, clock_edge(index, period) + period / 4, level(bit, vdd))
    return points


def output_edges(sequence, first, count):
    """First edge in the window at which Q rises and the first at which it falls."""
    edges = {}
    for index in range(first, first + count):
        if sequence[index] != sequence[index - 1]:
            edges.setdefault("rise" if sequence[index] else "fall", index)
    return edges


def pattern_lines(name, pattern, load, corner, period=PERIOD):
    sequence, first, start, stop = timeline(pattern["bits"], period)
    tag = f"{name}_n{load}"
    half = corner.vdd / 2
    lines = [
        alter("vdatain", pattern_data(sequence, corner.vdd, period)),
        f"tran {number(STEP)} {number(stop)} 0 {number(MAX_STEP)}",
        *split_lines(tag, SUPPLIES, "vq", start, stop),
    ]
    printed = [f"{tag}_{supply}" for supply in SUPPLIES] + [f"{tag}_load"]
    for direction, index in output_edges(sequence, first, len(pattern["bits"])).items():
        # both crossings are looked for from a quarter period ahead of the edge
        after = number(clock_edge(index, period) - period / 4)
        lines.append(
            f"meas tran {tag}_tcq_{direction} trig v(clk) val={half:g} td={after} rise=1 "
            f"targ v(q) val={half:g} td={after} {direction}=1"
        )
        printed.append(f"{tag}_tcq_{direction}")
    lines += [f"print {vector}" for vector in printed]
    return lines


def read_patterns(values, corner, loads=LOADS, patterns=None, period=PERIOD):
    patterns = PATTERNS if patterns is None else patterns
    results = {}
    for name, pattern in patterns.items():
        sequence, first, start, stop = timeline(pattern["bits"], period)
        window = stop - start
        edges = output_edges(sequence, first, len(pattern["bits"]))
        results[name] = {}
        for load in loads:
            tag = f"{name}_n{load}"
            energy = energies(values, tag, SUPPLIES, corner.vdd)
            figures = {
                "clock_uw": energy["clk"] / window * 1e6,
                "data_uw": energy["data"] / window * 1e6,
                "cell_supply_uw": energy["cell"] / window * 1e6,
                "load_uw": energy["load"] / window * 1e6,
                "internal_uw": internal(energy["cell"], energy["load"]) / window * 1e6,
            }
            figures["total_uw"] = figures["clock_uw"] + figures["data_uw"] + figures["internal_uw"]
            for direction in ("rise", "fall"):
                key = f"{tag}_tcq_{direction}"
                delay = spice.require(values, [key], tag)[key] * 1e12 if direction in edges else None
                figures[f"clock_to_q_{direction}_ps"] = delay
            results[name][load] = figures
    return results


def load_delays(results, pattern="alpha1"):
    """Worse of clock-to-Q rise and fall at each load, from a pattern in which Q moves both ways."""
    if pattern not in results:
        raise SimulationError(f"pattern {pattern} was not run")
    delays = {}
    for load, figures in results[pattern].items():
        rise, fall = figures["clock_to_q_rise_ps"], figures["clock_to_q_fall_ps"]
        if rise is None or fall is None:
            raise SimulationError(f"pattern {pattern} gives no clock-to-Q at load {load}")
        delays[load] = worse(rise, fall)
    return delays


def products(results, delays, period=PERIOD):
    """PDP and EDP of every pattern and load, from the worse clock-to-Q at that load."""
    for by_load in results.values():
        for load, figures in by_load.items():
            figures["clock_to_q_ps"] = delays[load]
            figures["pdp_fj"] = pdp(figures["total_uw"], delays[load])
            figures["edp_fj_ps"] = edp(figures["total_uw"], period * 1e12, delays[load])
    return results


# timing trials

def trial_times(period=PERIOD):
    first = FIRST_EDGE
    second = FIRST_EDGE + period
    midway = FIRST_EDGE + DATA_MIDWAY * period
    stop = second + TRIAL_TAIL * period
    return first, second, midway, stop


def trial_clock(vdd, period=PERIOD):
    first, second, _, _ = trial_times(period)
    points = [(0.0, vdd)]
    ramp_points(points, first, 0.0)
    ramp_points(points, first + period / 2, vdd)
    ramp_points(points, second, 0.0)
    return points


def stimulus(style, bit, vdd, period=PERIOD):
    """Lines that place the data edges from the offset x, for a trial that captures bit at the second edge."""
    _, second, midway, _ = trial_times(period)
    before, after = level(1 - bit, vdd), level(bit, vdd)
    if style == "setup":
        return [
            f"let edge_start = {number(second - RAMP / 2)} - x",
            f"let edge_stop = {number(second + RAMP / 2)} - x",
            f"alter @vdatain[pwl] = [ 0 {before:g} $&edge_start {before:g} $&edge_stop {after:g} ]",
        ]
    return [
        f"let edge_start = {number(second - RAMP / 2)} + x",
        f"let edge_stop = {number(second + RAMP / 2)} + x",
        f"alter @vdatain[pwl] = [ 0 {before:g} {number(midway - RAMP / 2)} {before:g} "
        f"{number(midway + RAMP / 2)} {after:g} $&edge_start {after:g} $&edge_stop {before:g} ]",
    ]


def trial(style, bit, corner, period=PERIOD):
    """Stimulus, transient, and the crossings of CLK and D that every trial measures."""
    half = corner.vdd / 2
    _, _, _, stop = trial_times(period)
    # setup moves the only data edge, hold moves the second one back to the old level
    if style == "setup":
        direction = "rise" if bit else "fall"
    else:
        direction = "fall" if bit else "rise"
    return stimulus(style, bit, corner.vdd, period) + [
        f"tran {number(STEP)} {number(stop)} 0 {number(MAX_STEP)}",
        f"let tclk = {FAILED}",
        f"let tdata = {FAILED}",
        f"meas tran tclk when v(clk)={half:g} rise=2",
        f"meas tran tdata when v(d)={half:g} {direction}=1",
        f"if (tclk eq {FAILED}) or (tdata eq {FAILED})",
        "let failures = failures + 1",
        "end",
    ]


def bisection_body(name, corner, period=PERIOD):
    style, bit = SEARCHES[name]
    half = corner.vdd / 2
    _, _, _, stop = trial_times(period)
    reference = "tcq0_rise" if bit else "tcq0_fall"
    extreme, compare = ("min", "gt") if bit else ("max", "lt")
    offset = "tclk - tdata" if style == "setup" else "tdata - tclk"
    return trial(style, bit, corner, period) + [
        f"let tcheck = tclk + {PUSH_OUT} * {reference}",
        f"let qlevel = {FAILED}",
        f"meas tran qlevel {extreme} v(q) from=$&tcheck to={number(stop)}",
        f"if qlevel eq {FAILED}",
        "let failures = failures + 1",
        "end",
        # Q must be past half supply at the pushed-out time and stay there
        f"let okv = qlevel {compare} {half:g}",
        "if okv",
        f"let pin_{name} = {offset}",
        "end",
        'set ok = "$&okv"',
        "destroy all",
    ]


def golden_body(name, corner, period=PERIOD):
    """A setup trial whose f is the D-to-Q delay, or where Q never moves a penalty that falls with x."""
    _, bit = OPTIMA[name]
    half = corner.vdd / 2
    _, _, _, stop = trial_times(period)
    wrong, right = ("lt", "gt") if bit else ("gt", "lt")
    return trial("setup", bit, corner, period) + [
        f"let wrongside = v(q) {wrong} {half:g}",
        f"let qwrong = {FAILED}",
        f"let qend = {FAILED}",
        f"meas tran qwrong integ wrongside from=$&tdata to={number(stop)}",
        f"meas tran qend find v(q) at={number(stop - 1e-12)}",
        f"if (qwrong eq {FAILED}) or (qend eq {FAILED})",
        "let failures = failures + 1",
        "end",
        f"let crossed = qend {right} {half:g}",
        f"let f = crossed * qwrong + (1 - crossed) * ({PENALTY:g} - x)",
        "let value = tclk - tdata",
        "destroy all",
    ]


def golden(name, body, low, high, count):
    """Control lines of a golden-section search for the least f over x, with a fixed count of trials.

    low and high are control expressions. body reads x and leaves the vectors f
    and value. The search prints NAME_f, the least f of all its trials, NAME, the
    value of that trial, and NAME_x, its x. A tie moves the bracket up.
    """
    if count < 2:
        raise ValueError(f"{name}: a golden search takes at least two trials")
    keep = [f"if f lt {name}_f", f"let {name}_f = f", f"let {name} = value", f"let {name}_x = x", "end"]
    return [
        "setplot const",
        f"let {name}_f = 1e30",
        f"let a_{name} = {low}",
        f"let b_{name} = {high}",
        f"let c_{name} = b_{name} - {GOLDEN} * (b_{name} - a_{name})",
        f"let d_{name} = a_{name} + {GOLDEN} * (b_{name} - a_{name})",
        f"let x = c_{name}",
        *body,
        *keep,
        f"let fc_{name} = f",
        f"let x = d_{name}",
        *body,
        *keep,
        f"let fd_{name} = f",
        f"let step_{name} = 2",
        f"while step_{name} lt {count}",
        f"if fc_{name} lt fd_{name}",
        f"let b_{name} = d_{name}",
        f"let d_{name} = c_{name}",
        f"let fd_{name} = fc_{name}",
        f"let c_{name} = b_{name} - {GOLDEN} * (b_{name} - a_{name})",
        f"let x = c_{name}",
        *body,
        *keep,
        f"let fc_{name} = f",
        "else",
        f"let a_{name} = c_{name}",
        f"let c_{name} = d_{name}",
        f"let fc_{name} = fd_{name}",
        f"let d_{name} = a_{name} + {GOLDEN} * (b_{name} - a_{name})",
        f"let x = d_{name}",
        *body,
        *keep,
        f"let fd_{name} = f",
        "end",
        f"let step_{name} = step_{name} + 1",
        "end",
        f"print {name}_f",
        f"print {name}",
        f"print {name}_x",
    ]


def golden_vectors(name):
    return [f"{name}_f", name, f"{name}_x", f"a_{name}", f"b_{name}", f"c_{name}", f"d_{name}",
            f"fc_{name}", f"fd_{name}", f"step_{name}"]


def bisection_vectors(name):
    return [f"lo_{name}", f"hi_{name}", f"pass_hi_{name}", f"{name}_straddle", f"step_{name}", name, f"pin_{name}"]


def timing_lines(corner, searches, optima, brackets, steps, trials, period=PERIOD):
    lines = [f"alter @fload_q[gain] = {TIMING_LOAD - 1}", alter("vclkin", trial_clock(corner.vdd, period))]
    for name in searches:
        style = SEARCHES[name][0]
        low, high = brackets.get(name, SETUP_BRACKET if style == "setup" else HOLD_BRACKET)
        lines += search.bisection(name, bisection_body(name, corner, period), low, high, steps)
        lines.append(f"print pin_{name}")
    for name in optima:
        setup, _ = OPTIMA[name]
        if setup not in searches:
            raise ValueError(f"{name} is sought around {setup}, which is not run")
        low, high = (f"{setup} + {offset:.6e}" for offset in brackets.get(name, OPTIMUM_SPAN))
        lines += golden(name, golden_body(name, corner, period), low, high, trials)
    return lines


# deck

def deck(cell, netlist, inverter, corner, loads=LOADS, patterns=None, searches=tuple(SEARCHES),
         optima=tuple(OPTIMA), brackets=None, steps=BISECTION_STEPS, trials=GOLDEN_TRIALS, period=PERIOD):
    """One ngspice deck: every pattern at every load, then the timing searches at TIMING_LOAD."""
    patterns = PATTERNS if patterns is None else patterns
    brackets = dict(brackets or {})
    timed = bool(searches or optima)
    if timed and (TIMING_LOAD not in loads or "alpha1" not in patterns):
        raise ValueError(f"the searches take clock-to-Q from pattern alpha1 at {TIMING_LOAD} loads")

    lines = bench(cell, corner, (inverter, netlist), loads[0])
    longest = max(timeline(pattern["bits"], period)[3] for pattern in patterns.values())
    control = [
        ".control",
        "save v(clk) v(d) v(q) i(vclk) i(vdata) i(vcell) i(vq)",
        # every vector kept from one transient to the next lives in the const plot
        "setplot const",
    ]
    kept = ["x", "f", "value", "edge_start", "edge_stop", "tcq0_rise", "tcq0_fall"]
    kept += [vector for name in searches for vector in bisection_vectors(name)]
    kept += [vector for name in optima for vector in golden_vectors(name)]
    control += [f"let {vector} = {FAILED}" for vector in kept]
    control += ["let failures = 0", alter("vclkin", pattern_clock(longest, corner.vdd, period))]

    for load in loads:
        control.append(f"alter @fload_q[gain] = {load - 1}")
        for name, pattern in patterns.items():
            control += pattern_lines(name, pattern, load, corner, period)
            if timed and load == TIMING_LOAD and name == "alpha1":
                control += [f"let tcq0_{direction} = alpha1_n{load}_tcq_{direction}" for direction in ("rise", "fall")]
            control.append("destroy all")

    if timed:
        control += ["print tcq0_rise", "print tcq0_fall"]
        control.append(f"option chgtol={spice.SEARCH_CHARGE_TOLERANCE:g}")
        control += timing_lines(corner, searches, optima, brackets, steps, trials, period)
    control += ["print failures", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_timing(values, where, searches=tuple(SEARCHES), optima=tuple(OPTIMA)):
    failures = spice.require(values, ["failures"], where)["failures"]
    if failures != 0:
        raise SimulationError(f"{where}: {failures:g} measures of the timing trials failed")
    timing = {}
    for name in searches:
        offset = search.result(values, name, where)
        pin = spice.require(values, [f"pin_{name}"], where)[f"pin_{name}"]
        if pin == FAILED:
            raise SimulationError(f"{where}: search {name} kept no passing trial")
        timing[f"{name}_ps"] = pin * 1e12
        timing[f"{name}_source_ps"] = offset * 1e12
    for name in optima:
        best = spice.require(values, [f"{name}_f", name, f"{name}_x"], where)
        if not best[f"{name}_f"] < PENALTY / 2:
            raise SimulationError(f"{where}: no trial of {name} moved Q")
        timing[f"{name}_ps"] = best[name] * 1e12
        timing[f"{name}_source_ps"] = best[f"{name}_x"] * 1e12
        timing[f"{name}_d_to_q_ps"] = best[f"{name}_f"] * 1e12
    return summarise(timing)


def summarise(timing):
    """The cell's setup, hold and optimum setup, each the larger of D rising and D falling."""
    for figure in ("setup", "hold", "optimum"):
        rise, fall = timing.get(f"{figure}_rise_ps"), timing.get(f"{figure}_fall_ps")
        if rise is not None and fall is not None:
            timing[f"{figure}_ps"] = worse(rise, fall)
    rise, fall = timing.get("optimum_rise_d_to_q_ps"), timing.get("optimum_fall_d_to_q_ps")
    if rise is not None and fall is not None:
        timing["optimum_d_to_q_ps"] = worse(rise, fall)
    return timing


# command

def describe(pattern):
    _, first, _, _ = timeline(pattern["bits"])
    return {
        "bits": "".join(map(str, pattern["bits"])),
        "activity": activity(pattern["bits"]),
        "about": pattern["about"],
        "window_cycles": len(pattern["bits"]),
        "edges_before_window": first,
    }


def characterise(cell, corner, netlist, inverter, run_dir):
    check_ports(netlist, cell, CELL_PORTS)
    check_ports(inverter, INVERTER, INVERTER_PORTS)
    where = f"{cell} at {corner.name}"

    values, cpu = spice.run(deck(cell, netlist, inverter, corner), run_dir, "reference")
    results = read_patterns(values, corner)
    delays = load_delays(results)
    products(results, delays)
    timing = read_timing(values, where)
    timing["load"] = TIMING_LOAD
    tcq0 = spice.require(values, ["tcq0_rise", "tcq0_fall"], where)
    timing["clock_to_q_rise_ps"] = tcq0["tcq0_rise"] * 1e12
    timing["clock_to_q_fall_ps"] = tcq0["tcq0_fall"] * 1e12
    timing["clock_to_q_ps"] = worse(timing["clock_to_q_rise_ps"], timing["clock_to_q_fall_ps"])

    return {
        "cell": cell,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": str(netlist),
        "inverter": str(inverter),
        "period_ps": round(PERIOD * 1e12, 6),
        "ramp_ps": round(RAMP * 1e12, 6),
        "loads": list(LOADS),
        "data_load": DATA_LOAD,
        "load_outputs": "free",
        "patterns": {name: describe(pattern) for name, pattern in PATTERNS.items()},
        "results": {name: {str(load): figures for load, figures in by_load.items()} for name, by_load in results.items()},
        "timing": timing,
        "search": {
            "push_out": PUSH_OUT,
            "setup_bracket_ps": [round(value * 1e12, 6) for value in SETUP_BRACKET],
            "hold_bracket_ps": [round(value * 1e12, 6) for value in HOLD_BRACKET],
            "optimum_span_ps": [round(value * 1e12, 6) for value in OPTIMUM_SPAN],
            "bisection_steps": BISECTION_STEPS,
            "setup_resolution_ps": round((SETUP_BRACKET[1] - SETUP_BRACKET[0]) / 2**BISECTION_STEPS * 1e12, 3),
            "hold_resolution_ps": round((HOLD_BRACKET[1] - HOLD_BRACKET[0]) / 2**BISECTION_STEPS * 1e12, 3),
            "golden_trials": GOLDEN_TRIALS,
        },
        "cpu_seconds": cpu,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resolve_row.char.reference")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--inverter", required=True)
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        corner = spice.corner(arguments.corner)
        report = characterise(arguments.cell, corner, arguments.netlist, arguments.inverter, arguments.run_dir)
    except SimulationError as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    words = sys.argv[1:] if argv is None else list(argv)
    report["command"] = "python3 -m resolve_row.char.reference " + shlex.join(words)

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=2, sort_keys=True) + "\n")
    print(f"{arguments.cell} at {corner.name}: {report['cpu_seconds']:.1f} CPU seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
