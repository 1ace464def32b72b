import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from resolve_row.char import search, spice
from resolve_row.char.spice import SimulationError

# table indices: 20-80 slews in ns, loads in pF
SLEWS = [0.01, 0.04, 0.15, 0.5, 1.5]
LOADS = [0.0005, 0.002, 0.008, 0.032, 0.128]
CONSTRAINT_CLOCK_SLEWS = [0.01, 0.15, 0.5]
CONSTRAINT_DATA_SLEWS = [0.01, 0.15, 0.5]
PULSE_SLEWS = [0.01, 0.5]
CAPACITANCE_SLEW = 0.05
CONSTRAINT_LOAD = 0.001
FAST = 0.01

SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SEARCH_STEPS = 8
SETTLED = 0.1

# ns at tt that a constraint trial leaves the cell still, after the preset pulse and after D's first
# move, before the edges it measures, so that the master latch stands at the rail
SETTLE = 2.0

# slower corners get longer phases so that the slowest output still settles
PHASE_SCALE = {"ff": 0.7, "tt": 1.0, "ss": 2.0, "fs": 1.3, "sf": 1.3}

# ns that each stage after the first adds to the fixed clock phases, for the heavier clock tracks
STAGE_PHASE = 0.2


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    ports: tuple
    clock: str = "CLK"
    data: str = "D"
    output: str = "Q"
    stages: int = 1

    def internal_nodes(self):
        """Slave latch nodes of the stages ahead of the last, in stage order."""
        return [f"stage{stage}_q" for stage in range(1, self.stages)]

    def probe(self, stage):
        """Node that shows a stage's edge in a deck, and whether it holds the complement of D.

        Only the last stage has the flip-flop's output inverter, so the slave
        latch node of an earlier stage is inverted from D.
        """
        if not 1 <= stage <= self.stages:
            raise ValueError(f"{self.name} has no stage {stage}")
        if stage == self.stages:
            return self.output.lower(), False
        return f"xdut.stage{stage}_q", True


def ramp(slew):
    """Full 0-100 time of a straight ramp whose 20-80 time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def number(value):
    return f"{value:.6e}"


class Timeline:
    """A piecewise-linear input built from edges at their 50 percent times."""

    def __init__(self, vdd, start):
        self.vdd = vdd
        self.level = start
        self.points = [(0.0, start * vdd)]

    def edge(self, time, slew, level):
        if level == self.level:
            raise ValueError("an edge must change the level")
        half = ramp(slew) / 2
        if time - half <= self.points[-1][0]:
            raise ValueError(f"edge at {time} ns overlaps the previous one")
        self.points.append((time - half, self.level * self.vdd))
        self.points.append((time + half, level * self.vdd))
        self.level = level
        return self

    def alter(self, source):
        values = " ".join(f"{number(time * 1e-9)} {volts:g}" for time, volts in self.points)
        return f"alter @{source}[pwl] = [ {values} 1000 {self.level * self.vdd:g} ]"


class Deck:
    def __init__(self, cell, corner, title, options=spice.OPTIONS):
        self.cell = cell
        self.options = options
        self.corner = corner
        self.vdd = corner.vdd
        if corner.process not in PHASE_SCALE:
            raise SimulationError(f"no phase scale for process {corner.process}")
        self.scale = PHASE_SCALE[corner.process]
        self.title = title
        self.control = []

    def netlist(self):
        nodes = " ".join(port.lower() for port in self.cell.ports)
        supplies = {"VGND": 0.0, "VNB": 0.0, "VPB": self.vdd, "VPWR": self.vdd}
        lines = [
            f"* {self.title} of {self.cell.name} at {self.corner.name}",
            *spice.header(self.corner, self.options),
            f".include {self.cell.netlist}",
            f"xdut {nodes} {self.cell.name}",
        ]
        for port in self.cell.ports:
            name = port.lower()
            if port in supplies:
                lines.append(f"v{name} {name} 0 {supplies[port]:g}")
            elif port == self.cell.output:
                lines.append(f"cload {name} 0 1f")
            else:
                lines.append(f"v{name} {name} 0 pwl(0 0 1 0)")
        return lines

    def text(self):
        probes = ["v(" + port.lower() + ")" for port in self.cell.ports if port not in ("VGND", "VNB", "VPB", "VPWR")]
        probes += ["i(vvpwr)", "i(vvpb)"] + ["i(v" + port.lower() + ")" for port in (self.cell.clock, self.cell.data)]
        probes += [f"v(xdut.{node})" for node in self.cell.internal_nodes()]
        return "\n".join(self.netlist() + [".control", "save " + " ".join(probes), *self.control, "quit", ".endc", ".end"])

    # measurements
    def crossing(self, name, node, fraction, direction, after):
        self.control.append(f"let {name} = -1")
        self.control.append(
            f"meas tran {name} when v({node})={fraction * self.vdd:.6g} {direction}=1 td={number(after * 1e-9)}"
        )

    def supply_energy(self, name, start, stop):
        """Energy in fJ drawn from VPWR and VPB between two times in ns."""
        window = f"from={number(start * 1e-9)} to={number(stop * 1e-9)}"
        self.control.append(f"meas tran {name}_pwr integ i(vvpwr) {window}")
        self.control.append(f"meas tran {name}_pb integ i(vvpb) {window}")
        self.control.append(f"let {name} = -{self.vdd:g} * ({name}_pwr + {name}_pb) * 1e15")
        self.control.append(f"print {name}")

    def charge(self, name, source, start, stop):
        """Charge in fC delivered by a source into the cell between two times in ns."""
        window = f"from={number(start * 1e-9)} to={number(stop * 1e-9)}"
        self.control.append(f"meas tran {name}_i integ i({source}) {window}")
        self.control.append(f"let {name} = -{name}_i * 1e15")
        self.control.append(f"print {name}")

    def level_at(self, name, node, time):
        self.control.append(f"meas tran {name} find v({node}) at={number(time * 1e-9)}")
        self.control.append(f"print {name}")

    def transient(self, stop):
        step = min(0.01, stop / 400)
        self.control.append(f"tran {number(step * 1e-9)} {number((stop + 0.01) * 1e-9)} 0 {number(0.1e-9)}")


def trial_score(name, captured, after, origin, stop, out, vdd, direction):
    """Closing lines of a search trial: the delay from origin and the push-out score.

    The output crossing is looked for from the time after (ns), and origin is
    the clock's 50 percent time, a number in ns or a control expression. A
    trial in which Q crossed and ended at the captured level scores its delay
    less PUSH_OUT * d0, so false position can work on the pushed-out side, and
    any other trial scores a miss.
    """
    origin = number(origin * 1e-9) if isinstance(origin, float) else origin
    end = f"qend gt {0.9 * vdd:.6g}" if captured else f"qend lt {0.1 * vdd:.6g}"
    return [
        "let dlyv = -1",
        f"meas tran dlyv when v({out})={0.5 * vdd:.6g} {direction}=1 td={number(after * 1e-9)}",
        f"meas tran qend find v({out}) at={number(stop * 1e-9)}",
        f"let good = (dlyv gt 0) and ({end})",
        f"let dlyv = good * (dlyv - ({origin})) - (1 - good)",
        f"if d0_{name} gt 0",
        f"let scorev = good * (dlyv - {search.PUSH_OUT:g} * d0_{name}) + (1 - good) * {search.MISSED:g}",
        "else",
        f"let scorev = (1 - good) * {search.MISSED:g} - good",
        "end",
        'set dly = "$&dlyv"',
        'set score = "$&scorev"',
        "destroy all",
    ]


# delay, slew and output energy tables

def delay_phases(slew, load, scale, stages=1):
    """Clock high and low times of a delay run: the high phase lets Q settle on its load.

    Every stage after the first adds STAGE_PHASE to the high phase. Q of the
    drawn rr_sync2_1 fell 0.42 ns after CLK at tt, against 0.33 ns for the
    flip-flop, and had not settled by the end of the flip-flop's phase.
    """
    return ramp(slew) / 2 + scale * (0.4 + STAGE_PHASE * (stages - 1) + 25 * load), scale * 0.4


def delay_deck(cell, corner):
    deck = Deck(cell, corner, "clock-to-output tables")
    clock, data, out = cell.clock.lower(), cell.data.lower(), cell.output.lower()
    for i, slew in enumerate(SLEWS):
        full = ramp(slew)
        for j, load in enumerate(LOADS):
            # only the measured rising edges have the table's slew
            high, low = delay_phases(slew, load, deck.scale, cell.stages)
            first = 0.05 + ramp(FAST) / 2
            clock_wave = Timeline(deck.vdd, 0)
            data_wave = Timeline(deck.vdd, 0)

            # D takes the other level after every edge, so Q moves one edge a stage after the first edge
            # and every stage toggles on each measured edge, whose energy then holds each stage's share
            plan = [(first, FAST)] + [(None, FAST)] * (cell.stages - 1) + [(None, slew), (None, slew)]
            edges = []
            for position, (edge, edge_slew) in enumerate(plan):
                if edge is None:
                    edge = fall + low + ramp(edge_slew) / 2
                clock_wave.edge(edge, edge_slew, 1).edge(edge + high, FAST, 0)
                fall = edge + high
                edges.append(edge)
                if position < len(plan) - 1:
                    data_wave.edge(fall + ramp(FAST) + 0.05, FAST, 1 - data_wave.level)
            rise_edge, fall_edge = edges[-2:]
            stop = fall_edge + high - ramp(FAST) / 2

            deck.control.append(clock_wave.alter(f"v{clock}"))
            deck.control.append(data_wave.alter(f"v{data}"))
            deck.control.append(f"alter cload = {load * 1e-12:.6e}")
            deck.transient(stop)
            tag = f"{i}_{j}"
            for edge, direction, sense in ((rise_edge, "rise", "r"), (fall_edge, "fall", "f")):
                start, end = edge - full / 2 - 0.005, edge + high - ramp(FAST) / 2 - 0.005
                low_level, high_level = (SLEW_LOW, SLEW_HIGH) if direction == "rise" else (SLEW_HIGH, SLEW_LOW)
                deck.crossing(f"ck_{sense}{tag}", clock, 0.5, "rise", start)
                deck.crossing(f"q_{sense}{tag}", out, 0.5, direction, start)
                deck.crossing(f"q20_{sense}{tag}", out, low_level, direction, start)
                deck.crossing(f"q80_{sense}{tag}", out, high_level, direction, start)
                deck.control.append(
                    f"print ck_{sense}{tag} q_{sense}{tag} q20_{sense}{tag} q80_{sense}{tag}"
                )
                deck.supply_energy(f"e_{sense}{tag}", start, end)
                deck.level_at(f"qs_{sense}{tag}", out, end)
                deck.level_at(f"q0_{sense}{tag}", out, start)
            deck.control.append("destroy all")
    return deck


def read_delays(values, corner, where):
    tables = {key: [] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "energy_rise", "energy_fall")}
    for i, slew in enumerate(SLEWS):
        rows = {key: [] for key in tables}
        for j, load in enumerate(LOADS):
            tag = f"{i}_{j}"
            for sense, direction, target in (("r", "rise", corner.vdd), ("f", "fall", 0.0)):
                names = [f"{prefix}_{sense}{tag}" for prefix in ("ck", "q", "q20", "q80", "e", "qs", "q0")]
                found = spice.require(values, names, where)
                clock_time, q_time, first, second, energy, settled, initial = (found[name] for name in names)
                if min(clock_time, q_time, first, second) < 0:
                    raise SimulationError(f"{where}: Q did not {direction} at slew {slew} ns, load {load} pF")
                if abs(settled - target) > SETTLED * corner.vdd or abs(initial - (corner.vdd - target)) > SETTLED * corner.vdd:
                    raise SimulationError(
                        f"{where}: Q was not settled at the ends of its window at slew {slew} ns, load {load} pF"
                    )
                rows[f"cell_{direction}"].append((q_time - clock_time) * 1e9)
                rows[f"{direction}_transition"].append((second - first) * 1e9)
                # the supply charges the load only on a rising output
                swing = (settled - initial) if direction == "rise" else 0.0
                load_energy = load * 1e-12 * corner.vdd * swing * 1e15
                rows[f"energy_{direction}"].append(energy - load_energy)
        for key in tables:
            tables[key].append(rows[key])
    return tables


# input pins: capacitance and energy, clock edges with the output still

def pin_phase(slew, scale):
    """Time between the input edges of a pin run, which is also each energy window's length."""
    return ramp(slew) + scale * 0.8


def pin_deck(cell, corner):
    deck = Deck(cell, corner, "input pin energy and capacitance")
    clock, data = cell.clock.lower(), cell.data.lower()
    for i, slew in enumerate(SLEWS + [CAPACITANCE_SLEW]):
        full = ramp(slew)
        phase = pin_phase(slew, deck.scale)
        first = 0.1 + full / 2
        clock_wave = Timeline(deck.vdd, 0)
        clock_wave.edge(first, slew, 1).edge(first + phase, slew, 0)

        # every stage holds D's level before the measured edges
        second = first + 2 * phase
        for _ in range(cell.stages - 1):
            clock_wave.edge(second, slew, 1).edge(second + phase, slew, 0)
            second = second + 2 * phase
        third = second + 2 * phase
        data_rise = third + phase
        data_fall = data_rise + phase
        stop = data_fall + phase - 0.01

        clock_wave.edge(second, slew, 1).edge(second + phase, slew, 0)
        clock_wave.edge(third, slew, 1)
        data_wave = Timeline(deck.vdd, 0)
        data_wave.edge(data_rise, slew, 1).edge(data_fall, slew, 0)

        deck.control.append(clock_wave.alter(f"v{clock}"))
        deck.control.append(data_wave.alter(f"v{data}"))
        deck.control.append("alter cload = 1e-15")
        deck.transient(stop)
        windows = {
            "clkr": (second, f"v{clock}"),
            "clkf": (second + phase, f"v{clock}"),
            "dr": (data_rise, f"v{data}"),
            "df": (data_fall, f"v{data}"),
        }
        for key, (edge, source) in windows.items():
            start, end = edge - full / 2 - 0.005, edge + phase - full / 2 - 0.01
            deck.supply_energy(f"e_{key}{i}", start, end)
            deck.charge(f"c_{key}{i}", source, start, end)
        deck.level_at(f"qq{i}", cell.output.lower(), stop)
        deck.control.append("destroy all")
    return deck


def read_pins(values, corner, where, leakage):
    slews = SLEWS + [CAPACITANCE_SLEW]
    energy = {key: [] for key in ("clkr", "clkf", "dr", "df")}
    charge = {key: None for key in energy}
    for i, slew in enumerate(slews):
        window = (pin_phase(slew, PHASE_SCALE[corner.process]) - 0.005) * 1e-9
        found = spice.require(values, [f"qq{i}"] + [f"{prefix}_{key}{i}" for key in energy for prefix in ("e", "c")], where)
        if found[f"qq{i}"] > SETTLED * corner.vdd:
            raise SimulationError(f"{where}: the output moved while only the inputs' own energy was measured")
        for key in energy:
            value = found[f"e_{key}{i}"] - leakage * window * 1e15
            if i < len(SLEWS):
                energy[key].append(value)
            else:
                charge[key] = found[f"c_{key}{i}"]
    # charge over swing, rising and falling
    capacitance = {
        cell_pin: {
            "rise_capacitance": charge[rise] / corner.vdd * 1e-3,
            "fall_capacitance": -charge[fall] / corner.vdd * 1e-3,
        }
        for cell_pin, (rise, fall) in {"clock": ("clkr", "clkf"), "data": ("dr", "df")}.items()
    }
    for pin, figures in capacitance.items():
        if min(figures.values()) <= 0:
            raise SimulationError(f"{where}: the {pin} pin took no charge")
        figures["capacitance"] = (figures["rise_capacitance"] + figures["fall_capacitance"]) / 2
    return energy, capacitance


# setup, hold and pulse width

def constraint_bracket(kind, clock_slew, data_slew, scale):
    """Offsets of the data edge from the rising clock edge, in ns, fixed for each grid point."""
    span = ramp(clock_slew) / 2 + ramp(data_slew) / 2
    if kind == "setup":
        return -(span / 2 + 0.1 * scale), span + 0.3 * scale
    return -(span + 0.3 * scale), span / 2 + 0.1 * scale


def constraint_plan(kind, clock_slew, data_slew, scale, load=CONSTRAINT_LOAD):
    """Times in ns of a setup or hold search, with the data edge offsets of its bracket and reference.

    A fast CLK pulse at first sets Q to the level before the measured edge
    and falls at clock_fall. In a setup trial D stands at that level until
    the trial's edge, and the reference run moves it to the level to capture
    SETTLE * scale ahead of the earliest trial's edge. In a hold trial D
    takes the level to capture at early and stands there for SETTLE * scale
    before the earliest trial moves it back, and the reference run leaves it
    there to the end of the run at stop. So every trial and its reference
    start from a cell that has settled from the preset pulse and from D's
    first move.
    """
    low, high = constraint_bracket(kind, clock_slew, data_slew, scale)
    clock_full, half = ramp(clock_slew), ramp(data_slew) / 2
    settle = SETTLE * scale
    first = 0.05 + ramp(FAST) / 2
    clock_fall = first + 0.3 * scale
    if kind == "setup":
        early = None
        reference = settle + high
        edge = clock_fall + ramp(FAST) / 2 + 0.05 + half + reference
    else:
        early = clock_fall + ramp(FAST) / 2 + 0.05 + half
        edge = early + 2 * half + settle - low
    stop = edge + clock_full / 2 + scale * (0.5 + 25 * load)
    if kind == "hold":
        # D's edge back to the first level would start 0.05 ns after the run has ended
        reference = stop - edge + half + 0.05
    return {"first": first, "clock_fall": clock_fall, "early": early, "edge": edge, "stop": stop,
            "low": low, "high": high, "reference": reference}


def constraint_deck(cell, corner, kind, load=CONSTRAINT_LOAD):
    """Setup or hold of the data pin against the rising clock edge, for D rising and falling.

    The push-out is that of the clock to stage 1's output, which in a cell of
    several stages is its slave latch node, because Q moves a cycle later.
    """
    deck = Deck(cell, corner, f"{kind} search", spice.SEARCH_OPTIONS)
    clock, data = cell.clock.lower(), cell.data.lower()
    probe, inverted = cell.probe(1)
    vdd = deck.vdd
    searches = []
    for i, clock_slew in enumerate(CONSTRAINT_CLOCK_SLEWS):
        for j, data_slew in enumerate(CONSTRAINT_DATA_SLEWS):
            times = constraint_plan(kind, clock_slew, data_slew, deck.scale, load)
            first, clock_fall, early, edge, stop = (times[key] for key in ("first", "clock_fall", "early", "edge", "stop"))
            clock_full, half = ramp(clock_slew), ramp(data_slew) / 2
            for direction in ("rise", "fall"):
                name = f"{kind[0]}{direction[0]}{i}{j}"
                # a setup trial captures the data edge, a hold trial must keep the level before it
                after = 1 if direction == "rise" else 0
                captured = after if kind == "setup" else 1 - after
                initial = 1 - captured
                level = 1 - captured if inverted else captured

                # Q is first set to the initial level by a fast clock pulse, since only the
                # measured edge needs the table's slew
                clock_wave = Timeline(vdd, 0)
                clock_wave.edge(first, FAST, 1).edge(clock_fall, FAST, 0).edge(edge, clock_slew, 1)
                deck.control.append(clock_wave.alter(f"v{clock}"))
                deck.control.append(f"alter cload = {load * 1e-12:.6e}")

                body = [
                    f"let t1 = {number(edge * 1e-9)} {'-' if kind == 'setup' else '+'} x - {number(half * 1e-9)}",
                    f"let t2 = {number(edge * 1e-9)} {'-' if kind == 'setup' else '+'} x + {number(half * 1e-9)}",
                ]
                if kind == "setup":
                    before, moved = initial * vdd, captured * vdd
                    body.append(f"alter @v{data}[pwl] = [ 0 {before:g} $&t1 {before:g} $&t2 {moved:g} 1000 {moved:g} ]")
                else:
                    start, held, moved = initial * vdd, captured * vdd, initial * vdd
                    body.append(
                        f"alter @v{data}[pwl] = [ 0 {start:g} {number((early - half) * 1e-9)} {start:g}"
                        f" {number((early + half) * 1e-9)} {held:g} $&t1 {held:g} $&t2 {moved:g} 1000 {moved:g} ]"
                    )
                body.append(f"tran {number(min(0.01, stop / 400) * 1e-9)} {number((stop + 0.01) * 1e-9)} 0 1e-10")
                body += trial_score(
                    name, level, edge - clock_full / 2, edge, stop, probe, vdd, "rise" if level else "fall"
                )
                deck.control.extend(search.push_out(
                    name, body, times["low"] * 1e-9, times["high"] * 1e-9, SEARCH_STEPS, times["reference"] * 1e-9
                ))
                searches.append((name, kind, direction, i, j))
    return deck, searches


def read_constraints(values, searches, where):
    tables = {}
    for name, kind, direction, i, j in searches:
        delay = spice.require(values, [f"d0_{name}"], where)[f"d0_{name}"]
        if delay <= 0:
            raise SimulationError(f"{where}: no reference clock-to-output delay for {name}")
        offset = search.result(values, name, where) * 1e9
        key = f"{kind}_{direction}"
        table = tables.setdefault(key, [[None] * len(CONSTRAINT_DATA_SLEWS) for _ in CONSTRAINT_CLOCK_SLEWS])
        table[i][j] = offset
    return tables


def pulse_bracket(slew, scale):
    """Pulse widths searched, from the narrowest that the ramps leave room for."""
    full = ramp(slew)
    return 1.02 * full, full + 1.0 * scale


def clock_pulses(first, full, scale, count, stages=1):
    """Rise and fall times of count clock pulses, and the rise after them.

    Each phase is full + 0.3 * scale, and STAGE_PHASE longer for each stage
    after the first. With the flip-flop's phases at tt, stage 1 of the drawn
    rr_sync2_1 missed the D that the search of Q's high pulse set up 0.2 ns
    before the edge that ends a low phase of 0.317 ns.
    """
    phase = full + scale * (0.3 + STAGE_PHASE * (stages - 1))
    times = []
    rise = first
    for _ in range(count):
        fall = rise + phase
        times.append((rise, fall))
        rise = fall + phase
    return times, rise


def pulse_deck(cell, corner):
    """Least high and low CLK pulse that still moves each stage within the push-out, for D rising and falling.

    The two data edges leave the latches in opposite states, and either can
    need the wider pulse. A stage is searched on the edge that moves its own
    node, after as many full pulses of the old level as set it and one fewer
    of the new level, which carry the new level through the stages before it.
    """
    deck = Deck(cell, corner, "pulse width search")
    clock, data = cell.clock.lower(), cell.data.lower()
    vdd = deck.vdd
    searches = []
    for i, slew in enumerate(PULSE_SLEWS):
        full = ramp(slew)
        half = full / 2
        low, high = pulse_bracket(slew, deck.scale)
        first = 0.05 + half
        for stage in range(1, cell.stages + 1):
            probe, inverted = cell.probe(stage)
            pulses, edge = clock_pulses(first, full, deck.scale, 2 * stage - 1, cell.stages)
            fixed = "".join(
                f" {number((rise - half) * 1e-9)} 0 {number((rise + half) * 1e-9)} {vdd:g}"
                f" {number((fall - half) * 1e-9)} {vdd:g} {number((fall + half) * 1e-9)} 0"
                for rise, fall in pulses
            )
            for level in ("high", "low"):
                for edge_of_d in ("rise", "fall"):
                    name = f"w{level[0]}{edge_of_d[0]}{i}" + ("" if stage == cell.stages else f"_{stage}")
                    start, end = (0, 1) if edge_of_d == "rise" else (1, 0)
                    moved = 1 - end if inverted else end
                    direction = "rise" if moved else "fall"
                    if level == "high":
                        # D changes while CLK is low, then a high pulse of width x must carry it to the stage's node
                        change = pulses[stage - 1][1] + half + 0.1
                        deck.control.append(Timeline(vdd, start).edge(change, 0.01, end).alter(f"v{data}"))
                        body = [
                            f"let t2 = {number(edge * 1e-9)} + x - {number(half * 1e-9)}",
                            f"let t3 = {number(edge * 1e-9)} + x + {number(half * 1e-9)}",
                            f"alter @v{clock}[pwl] = [ 0 0{fixed}"
                            f" {number((edge - half) * 1e-9)} 0 {number((edge + half) * 1e-9)} {vdd:g} $&t2 {vdd:g} $&t3 0 1000 0 ]",
                        ]
                        stop = edge + high + half + deck.scale * 0.8
                    else:
                        # D changes while CLK is high, then a low pulse of width x must let the master take it
                        fall = pulses[-1][1]
                        change = pulses[stage - 1][0] + half + 0.1
                        deck.control.append(Timeline(vdd, start).edge(change, 0.01, end).alter(f"v{data}"))
                        body = [
                            f"let t2 = {number(fall * 1e-9)} + x - {number(half * 1e-9)}",
                            f"let t3 = {number(fall * 1e-9)} + x + {number(half * 1e-9)}",
                            f"alter @v{clock}[pwl] = [ 0 0{fixed} $&t2 0 $&t3 {vdd:g} 1000 {vdd:g} ]",
                        ]
                        stop = fall + high + half + deck.scale * 0.8
                    deck.control.append("alter cload = 1e-15")
                    body.append(f"tran {number(min(0.01, stop / 400) * 1e-9)} {number((stop + 0.01) * 1e-9)} 0 1e-10")
                    if level == "high":
                        body += trial_score(name, moved, edge - half, edge, stop, probe, vdd, direction)
                    else:
                        # the delay counts from the rising edge that ends the pulse
                        body += trial_score(name, moved, fall, f"t2 + {number(half * 1e-9)}", stop, probe, vdd, direction)
                    deck.control.extend(search.push_out(name, body, low * 1e-9, high * 1e-9, SEARCH_STEPS))
                    searches.append((name, level, i))
    return deck, searches


def read_pulses(values, searches, where):
    """The wider pulse of the two data edges, for each level and slew."""
    widths = {"high": [None] * len(PULSE_SLEWS), "low": [None] * len(PULSE_SLEWS)}
    for name, level, i in searches:
        delay = spice.require(values, [f"d0_{name}"], where)[f"d0_{name}"]
        if delay <= 0:
            raise SimulationError(f"{where}: no reference delay for the {level} pulse at slew {PULSE_SLEWS[i]} ns")
        narrowest = spice.require(values, [f"pass_lo_{name}"], where)[f"pass_lo_{name}"]
        if narrowest == 1:
            # the narrowest pulse this ramp can make still works
            width = pulse_bracket(PULSE_SLEWS[i], 1.0)[0]
        else:
            width = search.result(values, name, where) * 1e9
        widths[level][i] = width if widths[level][i] is None else max(widths[level][i], width)
    return widths


# leakage

# edges that set the stages ahead of the last come this far apart, in ns
SETTING_PERIOD = 1.2


def states(cell):
    """Leakage states as CLK, D, the levels of the internal stage nodes in stage order, and Q."""
    nodes = len(cell.internal_nodes())
    return [
        (clock, data, internal, out)
        for clock in (0, 1)
        for data in (0, 1)
        for internal in product((0, 1), repeat=nodes)
        for out in (0, 1)
    ]


def add_states(deck):
    """Short runs that bring the cell to each leakage state and write its node voltages."""
    cell, vdd = deck.cell, deck.vdd
    for k, (clock, data, internal, out) in enumerate(states(cell)):
        # capture Q's level first and stage 1's last, then set CLK and D to the state
        captured = [out] + [
            1 - level if cell.probe(stage)[1] else level
            for stage, level in reversed(list(enumerate(internal, start=1)))
        ]
        clock_wave = Timeline(vdd, 0)
        data_wave = Timeline(vdd, out)
        for position, level in enumerate(captured[1:]):
            edge = 0.1 + SETTING_PERIOD * position
            clock_wave.edge(edge, 0.01, 1).edge(edge + 0.4, 0.01, 0)
            if level != data_wave.level:
                data_wave.edge(edge + 0.6, 0.01, level)
        last = 0.1 + SETTING_PERIOD * (len(captured) - 1)
        clock_wave.edge(last, 0.01, 1)
        if clock == 0:
            clock_wave.edge(last + 0.6, 0.01, 0)
        if data != data_wave.level:
            data_wave.edge(last + 0.9, 0.01, data)
        deck.control.append(clock_wave.alter(f"v{cell.clock.lower()}"))
        deck.control.append(data_wave.alter(f"v{cell.data.lower()}"))
        deck.control.append("alter cload = 1e-15")
        deck.transient(last + 1.4)
        deck.control.append(f"wrnodev state{k}.nodes")
        deck.control.append("destroy all")


def leakage_deck(cell, corner, folder):
    """Operating point of one copy of the cell a state, started from the written node voltages."""
    vdd = corner.vdd
    ports = [port.lower() for port in cell.ports]
    lines = [f"* leakage of {cell.name} at {corner.name}", *spice.header(corner), f".include {cell.netlist}"]
    for k, (clock, data, internal, out) in enumerate(states(cell)):
        levels = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0, cell.clock: clock * vdd, cell.data: data * vdd}
        lines.append(f"xs{k} {' '.join(f'{port}{k}' for port in ports)} {cell.name}")
        lines += [f"v{port.lower()}{k} {port.lower()}{k} 0 {level:g}" for port, level in levels.items()]

        path = Path(folder) / f"state{k}.nodes"
        if not path.is_file():
            raise SimulationError(f"node voltages {path} were not written")
        nodesets = []
        for line in path.read_text().splitlines():
            match = re.match(r"\.ic v\((.+?)\) = (\S+)$", line)
            if not match:
                continue
            node, volts = match.groups()
            if node.startswith("xdut."):
                nodesets.append(f".nodeset v(xs{k}.{node[5:]})={volts}")
            elif node == cell.output.lower():
                nodesets.append(f".nodeset v({node}{k})={volts}")
        if not nodesets:
            raise SimulationError(f"{path} holds no node voltage of the cell")
        lines += nodesets
    lines += [".control", "option gmin=1e-15", "op"]
    for k, (clock, data, internal, out) in enumerate(states(cell)):
        levels = {"VPWR": vdd, "VPB": vdd, cell.clock: clock * vdd, cell.data: data * vdd}
        terms = " ".join(f"- {level:g} * i(v{port.lower()}{k})" for port, level in levels.items())
        lines.append(f"let leak{k} = ({terms}) * 1e9")
        lines.append(f"print leak{k}")
        lines.append(f"let qlevel{k} = v({cell.output.lower()}{k})")
        lines.append(f"print qlevel{k}")
        for stage, node in enumerate(cell.internal_nodes(), start=1):
            lines.append(f"let slevel{k}_{stage} = v(xs{k}.{node})")
            lines.append(f"print slevel{k}_{stage}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def read_leakage(values, cell, corner, where):
    """Leakage of each state; a cell of several stages also names the level of each internal node."""
    entries = []
    nodes = cell.internal_nodes()
    for k, (clock, data, internal, out) in enumerate(states(cell)):
        names = [f"leak{k}", f"qlevel{k}"] + [f"slevel{k}_{stage}" for stage in range(1, len(nodes) + 1)]
        found = spice.require(values, names, where)
        if abs(found[f"qlevel{k}"] - out * corner.vdd) > SETTLED * corner.vdd:
            raise SimulationError(f"{where}: state {k} did not hold Q at {out}")
        for stage, (node, level) in enumerate(zip(nodes, internal), start=1):
            if abs(found[f"slevel{k}_{stage}"] - level * corner.vdd) > SETTLED * corner.vdd:
                raise SimulationError(f"{where}: state {k} did not hold {node} at {level}")
        if not math.isfinite(found[f"leak{k}"]) or found[f"leak{k}"] <= 0:
            raise SimulationError(f"{where}: leakage of state {k} is {found[f'leak{k}']} nW")
        when = "&".join(("" if level else "!") + port for port, level in zip((cell.clock, cell.data, cell.output), (clock, data, out)))
        entry = {"when": when, "value": found[f"leak{k}"]}
        if nodes:
            entry["internal"] = dict(zip(nodes, internal))
        entries.append(entry)
    return entries


# the whole cell

def characterise(cell, corner, run_dir, workers=1):
    """Every Liberty figure of a cell at one corner, and the CPU seconds they took."""
    run_dir = Path(run_dir)

    # one process loads the models once for each group of runs
    main = delay_deck(cell, corner)
    main.control += pin_deck(cell, corner).control
    pulses, pulse_searches = pulse_deck(cell, corner)
    main.control.append(f"option chgtol={spice.SEARCH_CHARGE_TOLERANCE:g}")
    main.control += pulses.control
    add_states(main)
    setup, setup_searches = constraint_deck(cell, corner, "setup")
    hold, hold_searches = constraint_deck(cell, corner, "hold")
    setup.control += hold.control

    def run(name, deck):
        return spice.run(deck.text(), run_dir / name, name, may_fail=("dlyv",))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, name, deck) for name, deck in (("main", main), ("constraints", setup))}
        results = {name: future.result() for name, future in futures.items()}
    seconds = {name: taken for name, (values, taken) in results.items()}
    leakage_values, seconds["leakage"] = spice.run(
        leakage_deck(cell, corner, run_dir / "main"), run_dir / "leakage", "leakage"
    )

    where = f"{cell.name} at {corner.name}"
    leakage = read_leakage(leakage_values, cell, corner, where)
    mean_leakage = sum(entry["value"] for entry in leakage) / len(leakage) * 1e-9
    values = results["main"][0]
    constraints = read_constraints(results["constraints"][0], setup_searches + hold_searches, where)
    energy, capacitance = read_pins(values, corner, where, mean_leakage)
    return {
        "delays": read_delays(values, corner, where),
        "energy": energy,
        "capacitance": capacitance,
        "constraints": constraints,
        "widths": read_pulses(values, pulse_searches, where),
        "leakage": leakage,
        "cpu_seconds": sum(seconds.values()),
        "cpu_seconds_by_run": seconds,
    }
