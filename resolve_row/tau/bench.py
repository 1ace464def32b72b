import math
from dataclasses import dataclass, field
from pathlib import Path

from resolve_row.char import search, spice
from resolve_row.char.spice import SimulationError

PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")

# loop nodes of each cell: the latch node after the gate, then its inverse. The loops are listed
# in the order in which data passes them, and master and slave are those of stage 1, which the
# bisection searches and the record's figures take; a later stage's loops are measured by divergence
LOOPS = {
    "rr_dfxtp_tg_1": {"master": ("m", "mb"), "slave": ("s", "sb")},
    "sky130_fd_sc_hd__dfxtp_1": {"master": ("a_466_413", "a_634_159"), "slave": ("a_891_413", "a_1059_315")},
    "rr_sync2_1": {"master": ("m1", "mb1"), "slave": ("s1", "stage1_q"),
                   "stage2_master": ("m2", "mb2"), "stage2_slave": ("s2", "sb2")},
}
STAGE_LOOPS = ("master", "slave")

# node that the master's clock-to-output points are timed on, and its edge when stage 1 captures
# D high; Q of a synchroniser moves only a cycle later
OUTPUTS = {
    "rr_dfxtp_tg_1": ("Q", "rise"),
    "sky130_fd_sc_hd__dfxtp_1": ("Q", "rise"),
    "rr_sync2_1": ("stage1_q", "fall"),
}

# The sign-off's abstol of 1.8 nA moves a 5 fF node by microvolts each step, which is where
# a loop near balance stands, so tau runs keep ngspice's own 1 pA
OPTIONS = spice.OPTIONS + " abstol=1e-12"

# a loop has resolved when its nodes stand this share of the supply apart
RESOLVED = 0.9

# offsets of the fit points: data-to-clock in seconds, initial loop voltage in volts
OFFSETS = {
    "bisect": [1e-11, 1e-12, 1e-13, 1e-14, 1e-15],
    "ic": [1e-3, 1e-4, 1e-5, 1e-6, 1e-7, 1e-8, 1e-9],
}

# the searches stop two decades past the deepest point, so the last bracket is
# a hundredth of that point's offset
SEARCH_RESOLUTION = {"bisect": 1e-17, "ic": 1e-11}

EDGE_SLEW = 0.04e-9
OUTPUT_LOAD = 2e-15

# The slave's bisection run keeps CLK high this long, and the slave resolves after the falling
# edge. The offset reaches the slave only through the master's swing, which the closing gate cuts
# off, so the phase is as short as lets the bracket still hold a capture: on rr_dfxtp_tg_1, 150 ps
# at tt did not, and 250 ps (tt) and 500 ps (ss) left the master about 75 percent of the supply
# apart at the falling edge and no three decades that agree.
SLAVE_HIGH = {"tt": 0.18e-9, "ss": 0.36e-9}

# The one clock buffer of rr_sync2_1 drives the clock gates of both stages. With CLK high for 180 ps
# at tt clkp reached 1.04 V with XMPCK2 at 0.64 um and 1.25 V at 0.86 um, its slave gate never opened
# far enough to capture, and the slave's bracket held no boundary; 200 ps was the shortest tried
# that held one, and at ss 300 ps did not where 360 ps did.
CELL_SLAVE_HIGH = {"rr_sync2_1": {"tt": 0.2e-9, "ss": 0.36e-9}}

# time after the edge or the release in which the deepest search trial must
# settle; longer than two decades past the deepest point at each corner
WINDOW = {"tt": 2.0e-9, "ss": 6.0e-9}
DATA_BRACKET = {"tt": (-0.1e-9, 0.3e-9), "ss": (-0.2e-9, 0.6e-9)}

# The divergence starts a loop at its balanced state moved by x across its separatrix, the
# latch node up by x and the other node down by x. Along the line on which both nodes move
# together, which lies close to the separatrix, the boundary of the layer-plan flip-flop at tt
# moved 10 to 13 mV for each mV of error in the balance and left a 40 mV bracket after 4 mV;
# across it the boundary lay 1 mV from the balance and moved 0.5 mV a mV.
BALANCE_BRACKET = 0.04

# A bracket that holds no boundary is doubled, at most this many times. The hand calculation holds
# one piece of the latch net, and where the feedback current through that net's wiring moves a
# forward gate, the held node's transfer folds and the balance is read across the jump. With the
# stage 1 feedback devices of rr_sync2_1 widened in place (netlist of commit 85f281d), mb1 balanced
# at 0.694 V by the hand calculation and at 0.784 V by an operating point of the free loop, and the
# master's boundary lay 50 mV out at tt.
BALANCE_DOUBLINGS = 3

EDGE = 0.4e-9

# time after the clock edge, the falling edge or the release by which every gate of the loop
# under test has switched, so that a loop at the rails has decided
SETTLED_AFTER = {"tt": 0.15e-9, "ss": 0.3e-9}

# 20-80 time of a tanh edge over its time constant, 2 atanh(0.6)
TANH_SLEW = 2 * math.atanh(0.6)

# ngspice sets its time step from the error of the node voltages, not of their small distance
# from the balanced state, so a long step integrates the growth itself wrongly and differently
# from one trial to the next. Slopes below are decade by decade, in ps a unit of ln(offset). The
# divergence runs take a hundredth of tau: with a fiftieth the deepest decades of the
# rr_dfxtp_tg_1 master at ss stopped growing (5 ps read 237, 229, 192 and 39, 2 ps read 238, 237,
# 242 and 249). The bisection runs take 1 ps at both corners. In runs of the bench's bisection
# deck on the extracted netlists of commit 85f281d the kit's master at ss read 130.7, 179.0, 114.7
# and 183.2 with 30 ps and 133.0, 164.9, 187.7 and 157.6 with 10 ps, neither with three decades
# that agree. With 2.5 ps it read 160.1 ps, with 1 ps 131.2, 166.8, 170.7 and 165.4 (167.9 ps in
# 28 CPU s) and with 0.5 ps 166.7 ps in 42 CPU s, against 167.7 ps by divergence. At 1 ps the
# kit's slave at ss read 184.5 ps against 185.2 ps by divergence. At tt the kit's master read 72.8
# ps against 71.9 ps, and the master and slave of rr_sync2_1 71.7 and 72.6 ps against 74.1 and
# 75.9 ps, where the slave had no fit with 2.5 ps. The whole bench on the kit at ss then read
# 167.9 and 167.7 ps for the master, in 90 to 102 CPU s a run.
FIRST_STEP = 1e-12
LARGEST_STEP = {
    "bisect": {"tt": 1e-12, "ss": 1e-12},
    "ic": {"tt": 1e-12, "ss": 2e-12},
}

SEARCHES = (("bisect", "master"), ("bisect", "slave"), ("ic", "master"), ("ic", "slave"))

# digits that ngspice keeps when a vector is put into a command line
SUBSTITUTED_DIGITS = 6


@dataclass(frozen=True)
class Flop:
    name: str
    netlist: Path
    loops: dict = field(default_factory=dict)
    output: tuple = ("Q", "rise")


def check_loops(name, loops):
    """Refuses a loop table whose stage 1 loops are missing or out of place, or whose nodes repeat."""
    names = list(loops)
    if names[:2] != list(STAGE_LOOPS):
        raise SimulationError(f"loops of {name} begin {' '.join(names[:2]) or 'with nothing'}, not master slave")
    expected = list(STAGE_LOOPS)
    for stage in range(2, len(names) // 2 + 1):
        expected += [f"stage{stage}_master", f"stage{stage}_slave"]
    if names != expected:
        raise SimulationError(f"loops of {name} are {' '.join(names)}, not {' '.join(expected)}")
    if any(len(pair) != 2 or not all(isinstance(node, str) and node for node in pair) for pair in loops.values()):
        raise SimulationError(f"a loop of {name} does not name two nodes")
    nodes = [node for pair in loops.values() for node in pair]
    repeated = sorted({node for node in nodes if nodes.count(node) > 1})
    if repeated:
        raise SimulationError(f"loops of {name} share the node {' '.join(repeated)}")


def flop(name, netlist):
    if name not in LOOPS:
        raise SimulationError(f"no loop nodes are known for {name}")
    if name not in OUTPUTS:
        raise SimulationError(f"no output node is known for {name}")
    check_loops(name, LOOPS[name])
    node, edge = OUTPUTS[name]
    if node != "Q" and not any(node in pair for pair in LOOPS[name].values()):
        raise SimulationError(f"output {node} of {name} is neither Q nor a loop node")
    if edge not in ("rise", "fall"):
        raise SimulationError(f"output edge {edge} of {name} is neither rise nor fall")
    return Flop(name, Path(netlist), LOOPS[name], (node, edge))


def role(loop):
    """master for a loop that CLK high closes, slave for one that CLK low closes."""
    return loop.rsplit("_", 1)[-1]


def later_loops(cell):
    return [loop for loop in cell.loops if loop not in STAGE_LOOPS]


def searches_of(cell, later=False):
    """Both methods on stage 1's loops, and with later the divergence of every later loop."""
    return SEARCHES + (tuple(("ic", loop) for loop in later_loops(cell)) if later else ())


def output_probe(cell):
    node, _ = cell.output
    return "v(q)" if node == "Q" else f"v(xdut.{node})"


def slave_high(cell, corner):
    return process(corner, CELL_SLAVE_HIGH.get(cell.name, SLAVE_HIGH), "slave phase")


def process(corner, table, what):
    if corner.process not in table:
        raise SimulationError(f"no {what} for process {corner.process}")
    return table[corner.process]


def number(value):
    return f"{value:.9e}"


def quanta(low, high):
    """Steps of the parts into which a searched value is split for alterparam.

    A substituted vector keeps six digits, so the value goes in as three
    parameters: a multiple of the first step, a multiple of the second, and
    the rest.
    """
    largest = max(abs(low), abs(high))
    first = 10.0 ** (math.ceil(math.log10(largest)) - (SUBSTITUTED_DIGITS - 1))
    return first, first * 10.0 ** -(SUBSTITUTED_DIGITS - 1)


def split(prefix, first, second):
    """Lines that put x into the parameters PREFIXa, PREFIXb and PREFIXc."""
    return [
        f"let {prefix}a_ = floor(x / {first:.0e}) * {first:.0e}",
        f"let {prefix}b_ = floor((x - {prefix}a_) / {second:.0e}) * {second:.0e}",
        f"let {prefix}c_ = x - {prefix}a_ - {prefix}b_",
        f"alterparam {prefix}a = $&{prefix}a_",
        f"alterparam {prefix}b = $&{prefix}b_",
        f"alterparam {prefix}c = $&{prefix}c_",
    ]


def no_offset():
    """Parameter lines that leave every loop node at its level, for the bisection searches."""
    return ["alterparam va = 0", "alterparam vb = 0", "alterparam vc = 0"]


def fixed_lead(seconds):
    """Parameter lines that put the data edge at a lead of seconds, which no search varies."""
    return [f"alterparam lead_a = {seconds:.6e}", "alterparam lead_b = 0", "alterparam lead_c = 0"]


def steps_for(low, high, resolution):
    return math.ceil(math.log2((high - low) / resolution))


def header(corner, header_file=None, options=None):
    options = options or OPTIONS
    if header_file is None:
        lines = [line for line in spice.header(corner) if not line.startswith(".option")]
    else:
        lines = [f".include {header_file}"]
    return lines + [f".option {options}"]


def loop_nodes(cell):
    return [node for pair in cell.loops.values() for node in pair]


def pieces(cell):
    """Every node of the cell's netlist that belongs to a loop net, the net's own name first.

    An extraction with wire resistance splits a net into NET and NET__* nodes.
    An .ic on NET alone leaves the device ends of its wires at the voltages of
    the operating point, which the release then pulls together, so every piece
    is started at the same voltage.
    """
    if not cell.netlist.is_file():
        raise SimulationError(f"netlist {cell.netlist} not found")
    found = {node: [node] for node in loop_nodes(cell)}
    inside = False
    for line in cell.netlist.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell.name
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("*"):
            continue
        for field in fields[1:]:
            for node in found:
                if field.startswith(f"{node}__") and field not in found[node]:
                    found[node].append(field)
    return found


def netlist(cell, corner, header_file=None, options=None):
    vdd = corner.vdd
    nodes = {"CLK": "clk", "D": "d", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Q": "q"}
    lines = [
        f"* tau of {cell.name} at {corner.name}, by bisection slope and by divergence from a balanced state",
        *header(corner, header_file, options),
        ".param va=0 vb=0 vc=0 lead_a=0 lead_b=0 lead_c=0",
        ".param " + " ".join(f"level_{node}=0 free_{node}=0" for node in loop_nodes(cell)),
        f".include {cell.netlist}",
        f"xdut {' '.join(nodes[port] for port in PORTS)} {cell.name}",
        f"vvdd vdd 0 {vdd:g}",
        "vclk clk 0 pwl(0 0 1 0)",
        # the time as a voltage: a breakpoint condition on time itself makes ngspice step onto it
        "vnow now 0 pwl(0 0 1 1)",
        # x is how long the data edge leads the clock edge, split over three parameters; a smooth
        # edge has no breakpoint that moves with x. A node carrying x instead gave KLU matrix entries
        # of 1e-19, and one trial of the flip-flop drawn in the layer plan stopped with "timestep too
        # small" on a quiet circuit 49 ps in.
        f"bd d 0 v = {vdd / 2:g} * (1 + tanh((time - {EDGE:.9e} + lead_a + lead_b + lead_c) / {EDGE_SLEW / TANH_SLEW:.6e}))",
        f"cload q 0 {OUTPUT_LOAD:.3e}",
        ".ic " + " ".join(
            f"v(xdut.{piece})={{level_{node}+free_{node}*(va+vb+vc)}}"
            for node, named in pieces(cell).items() for piece in named
        ),
    ]
    return lines


def clock_wave(corner, kind, loop, stop, high=None):
    vdd = corner.vdd
    half = EDGE_SLEW / 0.6 / 2
    if kind == "ic":
        level = vdd if role(loop) == "master" else 0
        return f"alter @vclk[pwl] = [ 0 {level:g} 1 {level:g} ]"
    points = [(0, 0), (EDGE - half, 0), (EDGE + half, vdd)]
    if loop == "slave":
        fall = EDGE + (process(corner, SLAVE_HIGH, "slave phase") if high is None else high)
        points += [(fall - half, vdd), (fall + half, 0)]
    points.append((stop + 1e-9, points[-1][1]))
    return "alter @vclk[pwl] = [ " + " ".join(f"{number(time)} {value:g}" for time, value in points) + " ]"


def states(cell, corner, kind, loop, balance=None):
    """.ic parameters: the tested loop starts at x, the rest at the levels that D low and Q low give.

    For the divergence, balance gives the loop's two node voltages at its
    balanced state, and x moves the latch node up and the other node down.
    """
    vdd = corner.vdd
    levels = {}
    for name, (latch, other) in cell.loops.items():
        levels[latch], levels[other] = (vdd, 0.0) if role(name) == "master" else (0.0, vdd)
    sense = {}
    if kind == "ic":
        latch, other = cell.loops[loop]
        sides = {latch: 1, other: -1}
        # the gate into the next loop is open while this one is closed (the slave gate behind a
        # master, the next stage's master gate behind a slave), so the next loop starts with this one
        names = list(cell.loops)
        following = names.index(loop) + 1
        if following < len(names):
            next_latch, next_other = cell.loops[names[following]]
            sides.update({next_latch: -1, next_other: 1})
        for node, side in sides.items():
            levels[node] = balance[0] if side > 0 else balance[1]
            sense[node] = side
    lines = []
    for node in loop_nodes(cell):
        lines.append(f"alterparam level_{node} = {levels[node]:.6g}")
        lines.append(f"alterparam free_{node} = {sense.get(node, 0)}")
    return lines


def at_rails(loop, settled, vdd):
    """Breakpoints that halt a transient once the loop stands at the rails either way, after settled.

    The time is read from the node now of the deck, whose voltage is the time:
    a condition on time itself makes ngspice put a time point on it, which
    restarts the integration in the middle of the hang and moved the deepest
    divergence points of rr_dfxtp_tg_1 at ss.
    """
    a, b = loop
    low_level, high_level = 0.05 * vdd, 0.95 * vdd
    return [
        "delete all",
        f"stop when v(now) > {number(settled)} when v(xdut.{a}) < {low_level:g} when v(xdut.{b}) > {high_level:g}",
        f"stop when v(now) > {number(settled)} when v(xdut.{a}) > {high_level:g} when v(xdut.{b}) < {low_level:g}",
    ]


def search_trial(setup, loop, settled, transient, vdd):
    """Lines of one search trial, which ends once the loop stands at the rails either way.

    The outcome is the sign of the loop's two nodes at the last time point.
    """
    a, b = loop
    return [
        *setup,
        *at_rails(loop, settled, vdd),
        transient,
        f"let sidev = v(xdut.{a})[length(time) - 1] gt v(xdut.{b})[length(time) - 1]",
        'set side = "$&sidev"',
        "destroy all",
    ]


def point_run(transient, loop, settled, margin, vdd):
    """Lines of one fit point: the transient halts once the loop stands at the rails, then runs on for margin.

    Past the margin nothing moves, yet at ss the quiet circuit cost ngspice
    about 37 iterations a time point: a master point of rr_dfxtp_tg_1 run to
    the end of its 6 ns window took 10 to 14 CPU s, against about 0.4 s for a
    search trial that halts at the rails. The margin lets the
    output follow the loop; a point whose Q has not crossed by then fails in
    read().
    """
    return [
        *at_rails(loop, settled, vdd),
        transient,
        # a run that reached the end of the window is left as it is by resume
        f"let until_ = time[length(time) - 1] + {number(margin)}",
        "delete all",
        "stop when v(now) > $&until_",
        "resume",
    ]


def widening_boundary(name, trial):
    """Boundary search of a divergence, its bracket about the balance doubled until it straddles.

    The search prints its figures once, for the last bracket tried, and
    NAME_bracket, that bracket's half width.
    """
    lines = []
    for doubling in range(BALANCE_DOUBLINGS + 1):
        half = BALANCE_BRACKET * 2 ** doubling
        steps = steps_for(-half, half, SEARCH_RESOLUTION["ic"])
        attempt = [f"let {name}_bracket = {half:g}",
                   *[line for line in search.boundary(name, trial, -half, half, steps) if not line.startswith("print ")]]
        lines += ["setplot const", *(attempt if doubling == 0 else [f"if {name}_straddle eq 0", *attempt, "end"])]
    return lines + ["setplot const", f"print {name}_straddle", f"print {name} {name}_width {name}_bracket"]


def tau_deck(cell, corner, header_file=None, options=None, searches=None, balance=None):
    """Every search and fit point of the given searches (stage 1's by default), in one ngspice process.

    balance gives the two node voltages of each loop at its balanced state,
    which the divergence searches start from.
    """
    searches = searches_of(cell) if searches is None else searches
    vdd = corner.vdd
    output, edge = output_probe(cell), cell.output[1]
    window = process(corner, WINDOW, "tau window")
    data_low, data_high = process(corner, DATA_BRACKET, "data bracket")
    saved = ["v(q)", "v(now)"] + [f"v(xdut.{node})" for node in loop_nodes(cell)]
    control = ["save " + " ".join(saved)]

    for kind, loop in searches:
        name = f"{kind}_{loop}"
        a, b = cell.loops[loop]
        # the loop's own nodes are timed: a balanced state need not sit at m = mb, and Q can
        # stand past its threshold while the loop still hangs
        timed = [f"let spread = abs(v(xdut.{a}) - v(xdut.{b}))"]
        if kind == "bisect":
            low, high, prefix = data_low, data_high, "lead_"
            stop = EDGE + window
            settled = EDGE + process(corner, SETTLED_AFTER, "settling time")
            if loop == "slave":
                settled += slave_high(cell, corner)
            timed += [
                f"meas tran tq when spread={RESOLVED * vdd:g} rise=last td={number(EDGE)}",
                f"let time_ = tq - {number(EDGE)}",
            ]
            if loop == "master":
                # a point on the wrong side has no output edge, which read() finds by its side
                timed += [
                    "let tout = -1",
                    f"meas tran tout when {output}={vdd / 2:g} {edge}=last td={number(EDGE)}",
                    f"let {name}_q = (tout gt 0) * (tout - {number(EDGE)}) - (tout le 0)",
                ]
        else:
            if not balance or loop not in balance:
                raise SimulationError(f"the divergence of the {loop} loop needs its balanced state")
            # x is split for the first bracket, which keeps six digits in each part up to 1 V. A split
            # for the widest bracket moved the deep points of runs that straddle at once, which lie at
            # the noise floor (rr_dfxtp_tg_1 master at tt, 72.5 to 71.0 ps).
            low, high, prefix = -BALANCE_BRACKET, BALANCE_BRACKET, "v"
            stop = window
            settled = process(corner, SETTLED_AFTER, "settling time")
            timed += [f"meas tran tq when spread={RESOLVED * vdd:g} rise=last", "let time_ = tq"]
        first, second = quanta(low, high)
        largest = process(corner, LARGEST_STEP[kind], "largest time step")
        # the run goes a little past stop, so that a level read at stop lies inside it
        transient = f"tran {FIRST_STEP:.0e} {number(stop + 0.01e-9)} 0 {number(largest)}"

        # reset undoes alter, so the clock is set again after every reset
        clock = clock_wave(corner, kind, loop, stop, slave_high(cell, corner))
        control += states(cell, corner, kind, loop, balance.get(loop) if kind == "ic" else None)
        if kind == "ic":
            # data stays low for the whole window
            setup = [*split(prefix, first, second), *fixed_lead(-1e-6), "reset", clock]
        else:
            control += no_offset()
            # a transient halted by stop is resumed by the next tran, so every trial starts from a reset
            setup = [*split(prefix, first, second), "reset", clock]

        trial = search_trial(setup, (a, b), settled, transient, vdd)
        if kind == "ic":
            control += widening_boundary(name, trial)
        else:
            control += search.boundary(name, trial, low, high, steps_for(low, high, SEARCH_RESOLUTION[kind]))
        control += [f"let {name}_high_side = side_hi_{name}", f"print {name}_high_side", f"if {name}_straddle"]
        for index, offset in enumerate(OFFSETS[kind]):
            control += [
                "setplot const",
                f"let x = {name} + {offset:.0e}",
                *setup,
                *point_run(transient, (a, b), settled, process(corner, SETTLED_AFTER, "settling time"), vdd),
                *timed,
                f"let {name}_{index} = time_",
                f"let {name}_side{index} = v(xdut.{a})[length(time) - 1] gt v(xdut.{b})[length(time) - 1]",
                f"print {name}_{index} {name}_side{index}",
                *([f"let {name}_q{index} = {name}_q", f"print {name}_q{index}"] if name == "bisect_master" else []),
                "destroy all",
            ]
        control.append("end")
    return netlist(cell, corner, header_file, options) + [".control", *control, "quit", ".endc", ".end"]


def read(values, cell, where, searches=None):
    """Boundary and fit points of every search, from the values the deck printed."""
    searches = searches_of(cell) if searches is None else searches
    found = {}
    for kind, loop in searches:
        name = f"{kind}_{loop}"
        straddle = values.get(f"{name}_straddle")
        if straddle is None:
            raise SimulationError(f"{where}: search {name} printed no result")
        if straddle[-1] != 1:
            found[loop, kind] = {"error": "the bracket does not straddle the boundary", "points": []}
            continue
        figures = spice.require(values, [name, f"{name}_width", *([f"{name}_bracket"] if kind == "ic" else [])], where)
        high_side = spice.require(values, [f"{name}_high_side"], where)[f"{name}_high_side"]
        points, outputs, wrong = [], [], []
        for index, offset in enumerate(OFFSETS[kind]):
            got = spice.require(values, [f"{name}_{index}", f"{name}_side{index}"], where)
            time, side = got[f"{name}_{index}"], got[f"{name}_side{index}"]
            if time <= 0:
                raise SimulationError(f"{where}: {name} point {offset:g} settled before its origin ({time:g} s)")
            # a point that resolved the other way lies inside the simulator's noise about the boundary,
            # and so does every deeper one
            if wrong or side != high_side:
                wrong.append(offset)
                continue
            points.append((offset, time))
            if name == "bisect_master":
                output = spice.require(values, [f"{name}_q{index}"], where)[f"{name}_q{index}"]
                if output <= 0:
                    raise SimulationError(f"{where}: {cell.output[0]} of point {offset:g} did not follow its master loop")
                outputs.append((offset, output))
        found[loop, kind] = {"boundary": figures[name], "width": figures[f"{name}_width"], "points": points,
                             "wrong_side": wrong}
        if kind == "ic":
            found[loop, kind]["bracket"] = figures[f"{name}_bracket"]
        if outputs:
            found[loop, kind]["output_points"] = outputs
    return found


def window_deck(cell, corner, offsets, late_after, header_file=None):
    """The output of the master configuration at offsets from the capture boundary, on either side of it.

    Each trial runs to late_after (seconds after the clock edge) and a margin,
    and prints late = 1 where the output (Q, or stage 1's output of a
    synchroniser) last crossed half the supply after late_after or the master
    loop had still not reached the rails at the end, else 0.
    """
    vdd = corner.vdd
    output = output_probe(cell)
    window = process(corner, WINDOW, "tau window")
    low, high = process(corner, DATA_BRACKET, "data bracket")
    stop = EDGE + window
    largest = process(corner, LARGEST_STEP["bisect"], "largest time step")
    settled = EDGE + process(corner, SETTLED_AFTER, "settling time")
    a, b = cell.loops["master"]
    clock = clock_wave(corner, "bisect", "master", stop)
    control = ["save v(q) v(now) " + " ".join(f"v(xdut.{node})" for node in loop_nodes(cell)), *no_offset(),
               *states(cell, corner, "bisect", "master")]
    setup = [*split("lead_", *quanta(low, high)), "reset", clock]
    trial = search_trial(setup, (a, b), settled, f"tran {FIRST_STEP:.0e} {number(stop + 0.01e-9)} 0 {number(largest)}", vdd)
    name = "window"
    control += search.boundary(name, trial, low, high, steps_for(low, high, SEARCH_RESOLUTION["bisect"]))
    end = EDGE + late_after + 2 * process(corner, SETTLED_AFTER, "settling time")
    for index, offset in enumerate(offsets):
        control += [
            "setplot const",
            f"let x = {name} + {offset:.9e}",
            *setup,
            "delete all",
            f"tran {FIRST_STEP:.0e} {number(end)} 0 {number(largest)}",
            "let rising = -1",
            "let falling = -1",
            f"meas tran rising when {output}={vdd / 2:g} rise=last td={number(EDGE)}",
            f"meas tran falling when {output}={vdd / 2:g} fall=last td={number(EDGE)}",
            "let last_ = max(rising, falling)",
            f"let spread = abs(v(xdut.{a}) - v(xdut.{b}))",
            f"let hanging = spread[length(time) - 1] lt {RESOLVED * vdd:g}",
            f"let late{index} = (last_ gt {number(EDGE + late_after)}) or hanging",
            f"print late{index}",
            "destroy all",
        ]
    return netlist(cell, corner, header_file) + [".control", *control, "quit", ".endc", ".end"]
