"""Setup and hold of the shipped Liberty against a bench in which the cell has settled.

The bench is written here, apart from resolve_row.char.timing, as a second
simulation of the constraint figures. It follows the README's definition:
the offset of D's 50 percent time from the rising edge of CLK at which
clock-to-Q (for a synchroniser, to stage 1's slave node) is pushed out by
10 percent. A preset pulse sets the complement of the level to capture,
and the cell then stands still for SETTLE ns (twice that at ss) before the
trial's data edge: a setup trial moves D to the level to capture at its
offset, while a hold trial moves D to it SETTLE ns ahead of the earliest
offset searched and back at its offset. The reference delay is taken with
D at the level to capture from that same time and no further D edge in
the run. A search bisects the offset with the simulator's strict charge
tolerance and a 20 ps largest step.
"""
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from resolve_row import liberty
from resolve_row.char import reference, spice

ROOT = Path(__file__).resolve().parents[1]

# a re-simulated Liberty value must lie within 5 percent or 2 ps of its entry, whichever is larger
TOLERANCE_PCT = 5.0
TOLERANCE_PS = 2.0

# ns at tt that D stands at a level before the measured edge; a corner's SCALE multiplies every time
SETTLE = 3.0
SCALE = {"tt": 1.0, "ss": 2.0}
# the bracket of offsets searched, in ns at tt
LOW, HIGH = -0.4, 0.6
PUSH_OUT = 1.10
STEPS = 14
SLEW = 0.01
LOAD_FF = 1.0

# probe node of stage 1, and whether it holds the complement of D
PROBES = {"rr_dfxtp_tg_1": ("q", False), "rr_sync2_1": ("xdut.stage1_q", True)}


def ramp(slew):
    """Full time of a straight ramp whose 20 to 80 percent time is slew."""
    return slew / 0.6


def plan(kind, direction, scale):
    """Times in ns of the settled trial: preset pulse and the measured edge.

    captured is the level the measured edge must take. A setup trial has D
    move from the other level to it at T - x; a hold trial has D take it
    SETTLE ahead of the earliest offset and leave it at T + x. Either passes
    at large x.
    """
    rises = direction == "rise"
    captured = int(rises) if kind == "setup" else int(not rises)
    preset_rise = 0.1
    preset_fall = preset_rise + 0.5 * scale
    edge = preset_fall + (SETTLE + HIGH) * scale
    return captured, preset_rise, preset_fall, edge


def data_wave(kind, captured, edge, scale, half, vdd, x):
    """PWL points of D for a trial at offset x (a control expression in seconds), or the reference if x is None."""
    start, moved = (1 - captured) * vdd, captured * vdd
    first = edge + (LOW - SETTLE) * scale
    points = [f"0 {start:g}"]
    if kind == "hold" or x is None:
        points += [f"{(first - half) * 1e-9:.6e} {start:g}", f"{(first + half) * 1e-9:.6e} {moved:g}"]
        if x is not None:
            points += [f"$&ta {moved:g}", f"$&tb {start:g}"]
        final = start if x is not None else moved
    else:
        points += [f"$&ta {start:g}", f"$&tb {moved:g}"]
        final = moved
    points.append(f"1000 {final:g}")
    return "[ " + " ".join(points) + " ]"


def trial(kind, captured, edge, scale, vdd, probe, inverted, stop, x):
    """Control lines of one run; they set the control variables dly (s) and good (1 or 0)."""
    half = ramp(SLEW) / 2
    lines = []
    if x is not None:
        sign = "-" if kind == "setup" else "+"
        lines += [
            f"let ta = {edge * 1e-9:.6e} {sign} x - {half * 1e-9:.6e}",
            f"let tb = {edge * 1e-9:.6e} {sign} x + {half * 1e-9:.6e}",
        ]
    lines.append(f"alter @vd[pwl] = {data_wave(kind, captured, edge, scale, half, vdd, x)}")
    level = 1 - captured if inverted else captured
    sense = "rise" if level else "fall"
    end = f"qend gt {0.9 * vdd:.6g}" if level else f"qend lt {0.1 * vdd:.6g}"
    lines += [
        f"tran 1e-12 {(stop + 0.01) * 1e-9:.6e} 0 2e-11",
        "let tq = -1",
        f"meas tran tq when v({probe})={0.5 * vdd:.6g} {sense}=1 td={(edge - half) * 1e-9:.6e}",
        f"meas tran qend find v({probe}) at={stop * 1e-9:.6e}",
        f"let goodv = (tq gt 0) and ({end})",
        f"let dlyv = goodv * (tq - {edge * 1e-9:.6e}) - (1 - goodv)",
        'set dly = "$&dlyv"',
        'set good = "$&goodv"',
        "destroy all",
        "setplot const",
    ]
    return lines


def deck(cell, netlist, corner, kind, direction, low, high):
    """One ngspice deck: the reference run, both ends of the bracket and STEPS bisections."""
    scale = SCALE[corner.process]
    vdd = corner.vdd
    probe, inverted = PROBES[cell]
    captured, preset_rise, preset_fall, edge = plan(kind, direction, scale)
    stop = edge + 1.5 * scale
    fast = ramp(SLEW) / 2
    clock = (
        f"0 0 {(preset_rise - fast) * 1e-9:.6e} 0 {(preset_rise + fast) * 1e-9:.6e} {vdd:g}"
        f" {(preset_fall - fast) * 1e-9:.6e} {vdd:g} {(preset_fall + fast) * 1e-9:.6e} 0"
        f" {(edge - fast) * 1e-9:.6e} 0 {(edge + fast) * 1e-9:.6e} {vdd:g} 1 {vdd:g}"
    )
    names = reference.subcircuit_ports(netlist, cell)
    supplies = {"VGND": 0.0, "VNB": 0.0, "VPB": vdd, "VPWR": vdd}
    lines = [f"* settled {kind} of {cell}, D {direction}, at {corner.name}", *spice.header(corner), f".include {netlist}"]
    lines.append(f"xdut {' '.join(name.lower() for name in names)} {cell}")
    for name in names:
        if name in supplies:
            lines.append(f"v{name.lower()} {name.lower()} 0 {supplies[name]:g}")
    lines += [f"vclk clk 0 pwl({clock})", "vd d 0 pwl(0 0 1 0)", f"cload q 0 {LOAD_FF:g}f"]

    def run(x):
        return trial(kind, captured, edge, scale, vdd, probe, inverted, stop, x)

    control = ["setplot const", *run(None), 'let d0 = $dly', "print d0",
               f"let lo = {low * 1e-9:.6e}", f"let hi = {high * 1e-9:.6e}",
               "let x = hi", *run("x"), f'let pass_hi = ($good eq 1) and ($dly le {PUSH_OUT:g} * d0)',
               "let x = lo", *run("x"), f'let pass_lo = ($good eq 1) and ($dly le {PUSH_OUT:g} * d0)',
               "let straddle = pass_hi and not pass_lo", "print straddle",
               "if straddle", "let step = 0", f"while step lt {STEPS}", "let x = (lo + hi) / 2", *run("x"),
               f"if ($good eq 1) and ($dly le {PUSH_OUT:g} * d0)", "let hi = x", "else", "let lo = x", "end",
               "let step = step + 1", "end", "end", "let boundary = hi", "print boundary"]
    lines += [".control", *control, "quit", ".endc", ".end"]
    return "\n".join(lines)


def settled(cell, corner_name, kind, direction, run_dir):
    """The settled constraint in ps, and the reference delay in ps."""
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make first"
    corner = spice.corner(corner_name)
    scale = SCALE[corner.process]
    text = deck(cell, netlist, corner, kind, direction, LOW * scale, HIGH * scale)
    values, _ = spice.run(text, run_dir, "settled", may_fail=("tq",))
    found = spice.require(values, ["d0", "straddle", "boundary"], f"{cell} at {corner_name}")
    assert found["d0"] > 0, "no reference delay"
    assert found["straddle"] == 1, "the bracket does not hold the boundary"
    return found["boundary"] * 1e12, found["d0"] * 1e12


def shipped(cell, corner_name, kind, direction):
    """The entry at the sharpest CLK and D slews of the committed Liberty, in ps."""
    library = liberty.read(ROOT / "views" / "lib" / f"resolve_row__{corner_name}.lib")
    timing_type = f"{kind}_rising"
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin in group.get_groups("pin"):
            if str(pin.args[0]).strip('"') != "D":
                continue
            for arc in pin.get_groups("timing"):
                if str(arc["timing_type"]).strip('"') == timing_type:
                    table = arc.get_groups(f"{direction}_constraint")[0]
                    first = str(table["values"][0]).strip('"').split(",")[0]
                    return float(first) * 1e3
    raise AssertionError(f"{cell} has no {timing_type} {direction} entry at {corner_name}")


def tolerance(value):
    return max(TOLERANCE_PS, TOLERANCE_PCT / 100 * abs(value))


CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
# the flip-flop's hold with D rising, and rr_sync2_1's hold with D falling, whose Liberty entry lies
# below the settled boundary (the optimistic side) at both corners
CASES = [(cell, corner, "hold", direction) for cell, direction in (("rr_dfxtp_tg_1", "rise"), ("rr_sync2_1", "fall"))
         for corner in CORNERS]


@pytest.fixture(scope="module")
def settled_values(tmp_path_factory):
    """Every case's search, two ngspice processes at a time, each in a folder of its own."""
    folder = tmp_path_factory.mktemp("settled")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {case: pool.submit(settled, *case, folder / "_".join(case)) for case in CASES}
        return {case: future.result() for case, future in futures.items()}


@pytest.mark.parametrize("case", CASES, ids=["-".join(case) for case in CASES])
def test_liberty_matches_a_settled_cell_at_sharpest_slews(settled_values, case):
    value, d0 = settled_values[case]
    entry = shipped(*case)
    assert math.isfinite(value)
    assert abs(entry - value) <= tolerance(entry), (
        f"Liberty {entry:.1f} ps, settled {value:.1f} ps (reference delay {d0:.1f} ps)"
    )
