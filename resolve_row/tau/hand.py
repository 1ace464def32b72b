import argparse
import json
import math
import sys
from pathlib import Path

from resolve_row.char import spice
from resolve_row.char.spice import SimulationError
from resolve_row.tau import bench

# CLK level, as a share of the supply, that closes each loop
CLOSING_CLOCK = {"master": 1.0, "slave": 0.0}

# the balance lies where the current of the held latch node changes sign; a
# coarse sweep over this share of the supply finds it, a fine one refines it
SWEEP = (0.05, 0.95)
COARSE_STEP = 5e-3
FINE_SPAN = 5e-3
FINE_STEP = 0.1e-3

STEP = 1e-3
FREQUENCY = 1e9

# ngspice cannot take a source out of a circuit, so every loop node has a
# source behind a resistor that is switched between these values to hold the
# node or to leave it free
HELD = 1e-3
FREE = 1e12


def loop_tau(c0, c1, g_fwd, g_fb):
    """Resolution time constant of a two-gate loop, sqrt(C0 C1 / (G_fwd G_fb)).

    Any consistent units will do (F and S give seconds, fF and uS give ns).
    """
    for name, value in (("c0", c0), ("c1", c1), ("g_fwd", g_fwd), ("g_fb", g_fb)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} is {value}, not a positive number")
    tau = math.sqrt(c0 / g_fwd) * math.sqrt(c1 / g_fb)
    if not (math.isfinite(tau) and tau > 0):
        raise ValueError(f"tau of c0 {c0}, c1 {c1}, g_fwd {g_fwd}, g_fb {g_fb} is out of range")
    return tau


def loop_netlist(flop):
    """The cell's subcircuit with its loop nodes added as ports, in the order of its loop table."""
    path = flop.netlist
    if not path.is_file():
        raise SimulationError(f"netlist {path} not found")
    lines = path.read_text().splitlines()
    starts = [
        index for index, line in enumerate(lines)
        if [word.lower() for word in line.split()[:2]] == [".subckt", flop.name.lower()]
    ]
    if len(starts) != 1:
        raise SimulationError(f"{path} holds {len(starts)} subcircuits {flop.name}, not one")
    start = starts[0]
    body = start + 1
    while body < len(lines) and lines[body].startswith("+"):
        body += 1
    ports = lines[start].split()[2:] + [word for line in lines[start + 1:body] for word in line[1:].split()]
    if tuple(port.upper() for port in ports) != bench.PORTS:
        raise SimulationError(f"{path}: ports of {flop.name} are {' '.join(ports)}, not {' '.join(bench.PORTS)}")

    ends = [index for index in range(body, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise SimulationError(f"{path}: subcircuit {flop.name} has no .ends")
    nodes = {
        word.lower()
        for line in lines[body:ends[0]]
        if line.strip() and line.lstrip()[0] not in "*.+"
        for word in line.split()[1:]
    }
    loop_nodes = bench.loop_nodes(flop)
    missing = [node for node in loop_nodes if node.lower() not in nodes]
    if missing:
        raise SimulationError(f"{path}: subcircuit {flop.name} has no node {' '.join(missing)}")

    header = f".subckt {flop.name} {' '.join(ports + loop_nodes)}"
    return "\n".join(lines[:start] + [header] + lines[body:]) + "\n"


def loop_control(flop, corner, loop):
    vdd = corner.vdd
    n0, n1 = flop.loops[loop]
    low, high = (share * vdd for share in SWEEP)

    lines = [f"alter vclk dc = {CLOSING_CLOCK[bench.role(loop)] * vdd:g}"]
    for node in bench.loop_nodes(flop):
        lines += [f"alter rhold_{node} = {FREE:g}", f"alter vhold_{node} dc = 0", f"alter vhold_{node} acmag = 0"]

    # balance, with n1 free
    lines += [
        f"alter rhold_{n0} = {HELD:g}",
        f"dc vhold_{n0} {low:.6e} {high:.6e} {COARSE_STEP:g}",
        f"let sourced_ = i(vhold_{n0}) gt 0",
        "let points_ = length(sourced_)",
        f"let {loop}_crossings = mean(abs(sourced_[1,points_-1] - sourced_[0,points_-2])) * (points_ - 1)",
        f"print {loop}_crossings",
        # the rest runs only for a single crossing, so that a loop without one
        # is reported by its count rather than by the errors of a failed meas
        f"if abs({loop}_crossings - 1) lt 0.5",
        f"meas dc coarse_ when i(vhold_{n0})=0 rise=1",
        f"let from_ = coarse_ - {FINE_SPAN:g}",
        f"let to_ = coarse_ + {FINE_SPAN:g}",
        f"dc vhold_{n0} $&from_ $&to_ {FINE_STEP:g}",
        f"meas dc {loop}_v0 when i(vhold_{n0})=0 rise=1",
        f"meas dc {loop}_v1 find v({n1}) when i(vhold_{n0})=0 rise=1",
        # every analysis makes a plot of its own, so the balance is copied
        # into the const plot, which stays visible
        "set balanced = $curplot",
        "setplot const",
        f"let {loop}_v0 = {{$balanced}}.{loop}_v0",
        f"let {loop}_v1 = {{$balanced}}.{loop}_v1",
        f"print {loop}_v0 {loop}_v1",
    ]

    # transconductances, both nodes held
    lines += [f"alter vhold_{n1} dc = {loop}_v1", f"alter rhold_{n1} = {HELD:g}"]
    for stepped, level, other, prefix in ((n0, "v0", n1, "i1"), (n1, "v1", n0, "i0")):
        for direction, sign in (("up", "+"), ("down", "-")):
            lines += [
                f"alter vhold_{n0} dc = {loop}_v0",
                f"alter vhold_{n1} dc = {loop}_v1",
                f"alter vhold_{stepped} dc = {loop}_{level} {sign} {STEP:g}",
                "op",
                f"let {loop}_{prefix}_{direction} = i(vhold_{other})",
                f"print {loop}_{prefix}_{direction}",
            ]

    # capacitances, the other node held
    lines += [f"alter vhold_{n0} dc = {loop}_v0", f"alter vhold_{n1} dc = {loop}_v1"]
    for node, other, name in ((n0, n1, "q0"), (n1, n0, "q1")):
        lines += [
            f"alter vhold_{other} acmag = 0",
            f"alter vhold_{node} acmag = 1",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let {loop}_{name} = imag(i(vhold_{node}))",
            f"print {loop}_{name}",
        ]
    return lines + ["end"]


def deck(flop, corner, copy, header_file=None, loops=None):
    vdd = corner.vdd
    nodes = {"CLK": "clk", "D": "0", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Q": "q"}
    loop_nodes = bench.loop_nodes(flop)
    lines = [
        f"* hand tau of {flop.name} at {corner.name}: balance, transconductances and capacitances of each loop",
        *(spice.header(corner) if header_file is None else [f".include {header_file}"]),
        f".include {copy}",
        f"xdut {' '.join(nodes[port] for port in bench.PORTS)} {' '.join(loop_nodes)} {flop.name}",
        f"vvdd vdd 0 {vdd:g}",
        "vclk clk 0 0",
        f"cload q 0 {bench.OUTPUT_LOAD:.3e}",
    ]
    for node in loop_nodes:
        lines += [f"vhold_{node} hold_{node} 0 0", f"rhold_{node} hold_{node} {node} {FREE:g}"]
    control = [line for loop in (loops or flop.loops) for line in loop_control(flop, corner, loop)]
    return lines + [".control", *control, "quit", ".endc", ".end"]


def read_loop(values, loop, corner):
    """Balance, capacitances, transconductances and tau of one loop from the printed values."""
    where = f"{loop} loop"
    crossings = spice.require(values, [f"{loop}_crossings"], where)[f"{loop}_crossings"]
    if abs(crossings - 1) > 1e-6:
        low, high = (share * corner.vdd for share in SWEEP)
        raise SimulationError(
            f"{where}: the current of the held node changes sign {crossings:g} times from {low:g} to {high:g} V, not once"
        )
    names = [f"{loop}_{part}" for part in ("v0", "v1", "i1_up", "i1_down", "i0_up", "i0_down", "q0", "q1")]
    found = {name.removeprefix(f"{loop}_"): value for name, value in spice.require(values, names, where).items()}

    balance = (found["v0"], found["v1"])
    for voltage in balance:
        if not 0 < voltage < corner.vdd:
            raise SimulationError(f"{where}: balance {voltage:g} V lies outside the supply")

    # ngspice counts a source's current from its positive node into the source, so the
    # current that a held node draws is the negative
    g_fwd = -(found["i1_up"] - found["i1_down"]) / (2 * STEP)
    g_fb = -(found["i0_up"] - found["i0_down"]) / (2 * STEP)
    c0 = -found["q0"] / (2 * math.pi * FREQUENCY)
    c1 = -found["q1"] / (2 * math.pi * FREQUENCY)
    try:
        tau = loop_tau(c0, c1, g_fwd, g_fb)
    except ValueError as error:
        raise SimulationError(f"{where}: {error}") from None
    return {
        "balance_v": balance,
        "c0_ff": c0 * 1e15,
        "c1_ff": c1 * 1e15,
        "g_fwd_us": g_fwd * 1e6,
        "g_fb_us": g_fb * 1e6,
        "tau_ps": tau * 1e12,
    }


def hand_tau(flop, corner, run_dir, header_file=None, loops=None):
    """Hand tau of the named loops of a cell, or of every loop, from one ngspice run."""
    loops = list(loops or flop.loops)
    unknown = [loop for loop in loops if loop not in flop.loops]
    if unknown:
        raise SimulationError(f"{flop.name} has no loop {' '.join(unknown)}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    copy = run_dir / f"{flop.name}.loops.spice"
    copy.write_text(loop_netlist(flop))
    values, cpu = spice.run("\n".join(deck(flop, corner, copy, header_file, loops)), run_dir, "hand")
    return {**{loop: read_loop(values, loop, corner) for loop in loops}, "cpu_seconds": cpu}


def describe(loop, parts):
    v0, v1 = parts["balance_v"]
    return (
        f"{loop}: balance {v0:.4f} V / {v1:.4f} V, C0 {parts['c0_ff']:.3f} fF, C1 {parts['c1_ff']:.3f} fF,"
        f" G_fwd {parts['g_fwd_us']:.2f} uS, G_fb {parts['g_fb_us']:.2f} uS, tau {parts['tau_ps']:.1f} ps"
    )


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"hand tau: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = Parser(prog="python3 -m resolve_row.tau.hand")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", required=True, help="extracted netlist of the cell")
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        corner = spice.corner(args.corner)
        flop = bench.flop(args.cell, Path(args.netlist).resolve())
        result = hand_tau(flop, corner, args.run_dir)
        record = {"cell": flop.name, "corner": corner.name, **result, "cpu_seconds": round(result["cpu_seconds"], 1)}
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(record, indent=1) + "\n")
    except (SimulationError, OSError, ValueError) as error:
        message = "; ".join(line.strip() for line in str(error).splitlines() if line.strip())
        print(f"hand tau: {message}", file=sys.stderr)
        return 1

    print(f"hand tau {flop.name} {corner.name}: {result['cpu_seconds']:.1f} CPU s")
    for loop in flop.loops:
        print(f"  {describe(loop, result[loop])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
