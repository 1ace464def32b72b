import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from resolve_row.char import spice
from resolve_row.char.spice import SimulationError

PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")


def stage_nets(stage):
    """Nets of a stage that its clocked devices alone reach, so that a late copy can find them."""
    return (f"m{stage}", f"mfb{stage}_p", f"mfb{stage}_n", f"s{stage}", f"sfb{stage}_p", f"sfb{stage}_n")


@dataclass(frozen=True)
class Boundary:
    launch: str
    master: str
    stage: tuple


# the slave latch node of each stage and the master node of the next, whose gate it drives
BOUNDARIES = {
    "rr_sync2_1": (Boundary("stage1_q", "m2", stage_nets(2)),),
    "rr_sync3_1": (Boundary("stage1_q", "m2", stage_nets(2)), Boundary("stage2_q", "m3", stage_nets(3))),
}

CLOCKS = {"nfet": "clkn", "pfet": "clkp"}

# 20-80 slews of CLK, Liberty's max_transition and the sharpest table entry
SLEWS = {"slow": 0.5e-9, "sharp": 0.01e-9}
SLEW_SHARE = 0.6
DATA_SLEW = 0.01e-9

PERIOD = 5e-9
FIRST_EDGE = 1e-9
DATA_AFTER = 0.3e-9
SAMPLE_AFTER = 0.8 * PERIOD
# steps of 1, 2 and 5 ps put every margin of the extracted rr_sync2_1 at tt within 0.1 ps
LARGEST_STEP = 5e-12
OUTPUT_LOAD = 2e-15

# a device counts as shut below this drain current per square, with the whole supply across it and
# its source at the bulk. The models' own vth of special_nfet_01v8 does not move with the drain
# voltage and lies about 0.17 V above this level at tt, so it would call the gate shut while it
# still conducts.
OFF_CURRENT = 100e-9
SWEEP_STEP = 1e-3

# share of the supply that stage outputs move toward their new level, and the band a sampled
# level must lie in to count as a logic level
MOVED = 0.1
LEVEL_BAND = 0.1

# an ideal delay for the late copy of the later stages' clocks, a matched lossless line
LINE_IMPEDANCE = 50


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    width: float
    length: float

    @property
    def kind(self):
        for kind in CLOCKS:
            if kind in self.model:
                return kind
        return None


def base(node):
    """Schematic name of a net piece; an extraction with wire resistance names the others NET__*."""
    return node.split("__")[0]


def subcircuit(path, cell):
    """Header fields and body lines of the cell's subcircuit, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"netlist {path} not found")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    starts = [index for index, line in enumerate(joined)
              if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise SimulationError(f"{path} holds {len(starts)} subcircuits {cell}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(joined)) if joined[index].lower().startswith(".ends")]
    if not ends:
        raise SimulationError(f"{path}: subcircuit {cell} has no .ends")
    header = joined[start].split()
    if tuple(port.upper() for port in header[2:]) != PORTS:
        raise SimulationError(f"{path}: ports of {cell} are {' '.join(header[2:])}, not {' '.join(PORTS)}")
    return header, joined[start + 1:ends[0]]


def devices(body):
    found = []
    for line in body:
        fields = line.split()
        if not fields or fields[0][0] not in "xXmM":
            continue
        values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        words = [field for field in fields if "=" not in field]
        if len(words) != 6 or "w" not in values or "l" not in values:
            continue
        try:
            width, length = float(values["w"]), float(values["l"])
        except ValueError:
            raise SimulationError(f"unparsed device line: {line.strip()}") from None
        found.append(Device(words[0], tuple(words[1:5]), words[5], width, length))
    return found


def gate_devices(found, boundary):
    """The nfet and pfet of the later stage's master gate, keyed by kind."""
    gates = {}
    for kind, clock in CLOCKS.items():
        matches = [device for device in found
                   if device.kind == kind and base(device.nodes[1]) == clock
                   and {base(device.nodes[0]), base(device.nodes[2])} == {boundary.launch, boundary.master}]
        if len(matches) != 1:
            raise SimulationError(
                f"{len(matches)} {kind}s gated by {clock} join {boundary.launch} to {boundary.master}, not one")
        gates[kind] = matches[0]
    return gates


def channel_pieces(device, net):
    return [node for node in (device.nodes[0], device.nodes[2]) if base(node) == net]


def late_subcircuit(header, body, cell, boundaries):
    """The cell with the clocks of its later stages brought out as ports late_clkn and late_clkp.

    clkn and clkp are brought out as well, so that the bench can delay them.
    """
    later = {net for boundary in boundaries for net in boundary.stage}
    nodes = {node for line in body for node in line.split()[1:] if "=" not in node}
    for clock in CLOCKS.values():
        if clock not in nodes:
            raise SimulationError(f"{cell} has no node {clock} to delay")
    moved = 0
    lines = [" ".join([".subckt", f"{cell}_late", *header[2:], *CLOCKS.values(),
                       *(f"late_{clock}" for clock in CLOCKS.values())])]
    for line in body:
        fields = line.split()
        device = devices([line])
        if device and base(fields[2]) in CLOCKS.values() and {base(fields[1]), base(fields[3])} & later:
            fields[2] = f"late_{base(fields[2])}"
            moved += 1
            line = " ".join(fields)
        lines.append(line)
    if not moved:
        raise SimulationError(f"{cell}: no clocked device of a later stage found")
    return lines + [f".ends {cell}_late"]


def ramp(slew):
    return slew / SLEW_SHARE


def edge_slews(stages):
    """CLK slews of every rising edge; the edges before the last four let every stage hold a known level."""
    return ["sharp"] * (stages - 1) + ["slow", "slow", "sharp", "sharp"]


def edge_time(edge):
    return FIRST_EDGE + (edge - 1) * PERIOD


def data_level(edge):
    """Level of D that the rising edge of this number samples; D changes every cycle."""
    return edge % 2


def clock_wave(slews, vdd):
    points = [(0.0, 0.0)]
    for edge, slew in enumerate(slews, start=1):
        half = ramp(SLEWS[slew]) / 2
        for centre, start, end in ((edge_time(edge), 0.0, vdd), (edge_time(edge) + PERIOD / 2, vdd, 0.0)):
            points += [(centre - half, start), (centre + half, end)]
    return points


def data_wave(edges, vdd):
    points = [(0.0, data_level(1) * vdd)]
    half = ramp(DATA_SLEW) / 2
    for edge in range(1, edges):
        change = edge_time(edge) + DATA_AFTER
        points += [(change - half, data_level(edge) * vdd), (change + half, data_level(edge + 1) * vdd)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points) + ")"


def stop_time(edges):
    return edge_time(edges) + SAMPLE_AFTER + 0.1e-9


def header_lines(corner, header_file):
    if header_file is None:
        return spice.header(corner)
    return [f".include {header_file}", f".option {spice.OPTIONS} abstol={corner.vdd * 1e-9:.3g}"]


def probes(cell, netlist):
    """Nodes the margins are read on: each master gate's clock pieces and the launch node's pieces at it."""
    header, body = subcircuit(netlist, cell)
    found = devices(body)
    plan = []
    for boundary in BOUNDARIES[cell]:
        gates = gate_devices(found, boundary)
        plan.append({
            "boundary": boundary,
            "gates": gates,
            "shut": {kind: device.nodes[1] for kind, device in gates.items()},
            "arrive": sorted({piece for device in gates.values() for piece in channel_pieces(device, boundary.launch)}),
            "master": sorted({piece for device in gates.values() for piece in channel_pieces(device, boundary.master)}),
        })
    return header, body, plan


def deck(cell, netlist, corner, header_file=None, late=None, late_netlist=None):
    vdd = corner.vdd
    header, body, plan = probes(cell, netlist)
    stages = len(plan) + 1
    slews = edge_slews(stages)
    nodes = {"CLK": "clk", "D": "d", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Q": "q"}
    lines = [
        f"* stage-to-stage hold of {cell} at {corner.name}",
        *header_lines(corner, header_file),
        f".include {Path(netlist).resolve()}",
        f"xdut {' '.join(nodes[port] for port in PORTS)} {cell}",
        f"vvdd vdd 0 {vdd:g}",
        f"vclk clk 0 {pwl(clock_wave(slews, vdd))}",
        f"vd d 0 {pwl(data_wave(len(slews), vdd))}",
        f"cload q 0 {OUTPUT_LOAD:.3e}",
    ]
    saved = ["v(clk)", "v(d)", "v(q)"]
    for entry in plan:
        pieces = [*entry["shut"].values(), *entry["arrive"], *entry["master"], entry["boundary"].launch]
        saved += [f"v(xdut.{node})" for node in pieces]
    if late is not None:
        # ngspice steps a lossless line by its delay at most, so a short one slows the whole run
        if not (math.isfinite(late) and late >= LARGEST_STEP):
            raise SimulationError(f"late clock delay {late} s is shorter than the largest step {LARGEST_STEP:g} s")
        late_netlist.write_text("\n".join(late_subcircuit(header, body, cell, BOUNDARIES[cell])) + "\n")
        late_nodes = dict(nodes, Q="q_late")
        lines += [
            f".include {Path(late_netlist).resolve()}",
            f"xlate {' '.join(late_nodes[port] for port in PORTS)} tap_clkn tap_clkp late_clkn late_clkp {cell}_late",
            f"cload_late q_late 0 {OUTPUT_LOAD:.3e}",
        ]
        for clock in CLOCKS.values():
            lines += [
                f"esend_{clock} send_{clock} 0 tap_{clock} 0 1",
                f"rsend_{clock} send_{clock} line_{clock} {LINE_IMPEDANCE}",
                f"tline_{clock} line_{clock} 0 far_{clock} 0 z0={LINE_IMPEDANCE} td={late:.6e}",
                f"rfar_{clock} far_{clock} 0 {LINE_IMPEDANCE}",
                f"elate_{clock} late_{clock} 0 far_{clock} 0 2",
            ]
        saved.append("v(q_late)")
    saved = list(dict.fromkeys(saved))
    lines += [
        ".control",
        "save " + " ".join(saved),
        f"tran 1e-12 {stop_time(len(slews)):.6e} 0 {LARGEST_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata hold.txt " + " ".join(saved),
        "quit",
        ".endc",
        ".end",
    ]
    return lines, plan, slews


def threshold_deck(gates, corner, header_file=None):
    """Gate levels at which the master gate's devices carry the off current, each alone in a sweep.

    The sweeps are kept apart from the cell, whose latches made each of them take 13 CPU seconds.
    """
    vdd = corner.vdd
    nfet, pfet = gates["nfet"], gates["pfet"]
    return [
        f"* off levels of the master gate devices at {corner.name}",
        *header_lines(corner, header_file),
        f"xoffn offn_d offn_g 0 0 {nfet.model} w={nfet.width:g} l={nfet.length:g}",
        f"voffn_d offn_d 0 {vdd:g}",
        "voffn_g offn_g 0 0",
        f"xoffp offp_d offp_g vdd vdd {pfet.model} w={pfet.width:g} l={pfet.length:g}",
        f"vvdd vdd 0 {vdd:g}",
        "voffp_d offp_d 0 0",
        f"voffp_g offp_g 0 {vdd:g}",
        ".control",
        f"dc voffn_g 0 {vdd:g} {SWEEP_STEP:g}",
        f"meas dc nfet_off_v when i(voffn_d)={-OFF_CURRENT * nfet.width / nfet.length:.6e} cross=1",
        f"dc voffp_g 0 {vdd:g} {SWEEP_STEP:g}",
        f"meas dc pfet_off_v when i(voffp_d)={OFF_CURRENT * pfet.width / pfet.length:.6e} cross=1",
        "quit",
        ".endc",
        ".end",
    ]


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform file {path} not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SimulationError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise SimulationError(f"{path} line {number} is unparsed") from None
    return columns


def wave(columns, node):
    key = f"v({node})".lower()
    if key not in columns:
        raise SimulationError(f"no waveform of {node}")
    return columns[key]


def crossing(times, values, level, direction, start, stop):
    """First time in [start, stop] at which values pass level going up (rise) or down (fall)."""
    sign = 1 if direction == "rise" else -1
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if times[index - 1] > stop:
            break
        before, after = sign * (values[index - 1] - level), sign * (values[index] - level)
        if before < 0 <= after:
            time = times[index - 1] + (times[index] - times[index - 1]) * (-before) / (after - before)
            if start <= time <= stop:
                return time
    return None


def level_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise SimulationError(f"no waveform point at {time:.4e} s")


def excursion(times, values, old, start, stop, vdd):
    """Furthest that a node holding level old moves toward the other rail within [start, stop], in volts."""
    window = [value for time, value in zip(times, values) if start <= time <= stop]
    window += [level_at(times, values, start), level_at(times, values, stop)]
    return vdd - min(window) if old else max(window)


def logic(volts, vdd):
    if volts <= LEVEL_BAND * vdd:
        return 0
    if volts >= (1 - LEVEL_BAND) * vdd:
        return 1
    return None


def edges_of(columns, plan, slews, vdd, off):
    """Shut and arrival times of every measured edge at every stage boundary."""
    times = columns["time"]
    measured = range(len(slews) - 3, len(slews) + 1)
    result = []
    for entry in plan:
        launch = entry["boundary"].launch
        found = []
        for edge in measured:
            clock = edge_time(edge)
            start = clock - ramp(SLEWS[slews[edge - 1]]) / 2
            stop = start + PERIOD / 2
            old = logic(level_at(times, wave(columns, f"xdut.{launch}"), start), vdd)
            if old is None:
                raise SimulationError(f"{launch} stands between levels before edge {edge}")
            direction = "fall" if old else "rise"
            moved = (1 - MOVED) * vdd if old else MOVED * vdd
            shut = {
                "nfet": crossing(times, wave(columns, f"xdut.{entry['shut']['nfet']}"), off["nfet"], "fall", start, stop),
                "pfet": crossing(times, wave(columns, f"xdut.{entry['shut']['pfet']}"), off["pfet"], "rise", start, stop),
            }
            arrive = {piece: crossing(times, wave(columns, f"xdut.{piece}"), moved, direction, start, stop)
                      for piece in entry["arrive"]}
            found.append({"edge": edge, "slew": slews[edge - 1], "direction": direction, "clock_s": clock,
                          "shut_s": shut, "arrive_s": arrive,
                          "master_moved_v": max(excursion(times, wave(columns, f"xdut.{piece}"), old, start, stop, vdd)
                                                for piece in entry["master"])})
        result.append({"launch": launch, "edges": found})
    return result


def outputs(columns, wave_name, stages, count, vdd):
    """Q after every edge that follows a known level through every stage, against D of stages - 1 edges before."""
    times = columns["time"]
    checks = []
    for edge in range(stages, count + 1):
        volts = level_at(times, wave(columns, wave_name), edge_time(edge) + SAMPLE_AFTER)
        checks.append({"edge": edge, "expected": data_level(edge - stages + 1), "volts": volts,
                       "level": logic(volts, vdd)})
    return checks


def launches(columns, plan, count, vdd):
    """Each stage's slave node after every edge, against the complement of D that it took."""
    times = columns["time"]
    checks = []
    for stage, entry in enumerate(plan, start=1):
        node = entry["boundary"].launch
        for edge in range(stage, count + 1):
            volts = level_at(times, wave(columns, f"xdut.{node}"), edge_time(edge) + SAMPLE_AFTER)
            checks.append({"node": node, "edge": edge, "expected": 1 - data_level(edge - stage + 1),
                           "volts": volts, "level": logic(volts, vdd)})
    return checks


def measure(cell, netlist, corner, run_dir, header_file=None, late=None):
    if cell not in BOUNDARIES:
        raise SimulationError(f"no stage boundaries are known for {cell}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    late_netlist = run_dir / f"{cell}_late.spice" if late is not None else None
    lines, plan, slews = deck(cell, netlist, corner, header_file, late, late_netlist)
    waves = run_dir / "hold.txt"
    if waves.exists():
        waves.unlink()
    gate_sets = {tuple((device.model, device.width, device.length) for device in entry["gates"].values())
                 for entry in plan}
    if len(gate_sets) != 1:
        raise SimulationError(f"the master gates of {cell} differ in size; each needs its own off levels")
    values, threshold_cpu = spice.run("\n".join(threshold_deck(plan[0]["gates"], corner, header_file)),
                                      run_dir / "threshold", "threshold")
    levels = spice.require(values, ["nfet_off_v", "pfet_off_v"], f"{run_dir}/threshold/threshold.sp")
    for name, volts in levels.items():
        if not 0 < volts < corner.vdd:
            raise SimulationError(f"{name} {volts:g} V lies outside the supply")
    values, cpu = spice.run("\n".join(lines), run_dir, "hold")
    cpu += threshold_cpu
    off = {"nfet": levels["nfet_off_v"], "pfet": levels["pfet_off_v"]}
    columns = read_waves(waves)
    if "time" not in columns:
        raise SimulationError(f"{waves} has no time column")
    stages = len(plan) + 1
    record = {
        "cell": cell,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": str(netlist),
        "off_v": off,
        "vtn_v": off["nfet"],
        "vtp_v": corner.vdd - off["pfet"],
        "boundaries": edges_of(columns, plan, slews, corner.vdd, off),
        "q_checks": outputs(columns, "q", stages, len(slews), corner.vdd),
        "stage_checks": launches(columns, plan, len(slews), corner.vdd),
        "cpu_seconds": cpu,
    }
    if late is not None:
        record["late_s"] = late
        record["late_q_checks"] = outputs(columns, "q_late", stages, len(slews), corner.vdd)
    return record


def edge_margin(edge):
    """Time from the later of the two devices shutting to the first piece of the launch node moving."""
    where = f"edge {edge.get('edge')} ({edge.get('slew')}, {edge.get('direction')})"
    shut, arrive = edge.get("shut_s") or {}, edge.get("arrive_s") or {}
    for kind in CLOCKS:
        if not isinstance(shut.get(kind), (int, float)) or not math.isfinite(shut[kind]):
            raise SimulationError(f"{where}: the {kind} of the master gate does not shut within the edge's window")
    if not arrive:
        raise SimulationError(f"{where}: no piece of the launch node was measured")
    for piece, time in arrive.items():
        if not isinstance(time, (int, float)) or not math.isfinite(time):
            raise SimulationError(f"{where}: {piece} does not move {MOVED:.0%} of the supply within the edge's window")
    shut_time = max(shut.values())
    arrive_time = min(arrive.values())
    margin = arrive_time - shut_time
    if not math.isfinite(margin):
        raise SimulationError(f"{where}: margin {margin} cannot be computed")
    return shut_time, arrive_time, margin


def strong_margin(edge):
    """Time from the device that passes the launch node's new level without a threshold drop shutting
    (the nfet for a fall, the pfet for a rise) to the launch node moving.

    The other device can then carry the master node only to within a threshold of its own gate, so
    this figure rests on that node staying clear of the latch's trip point (master_moved_mv).
    """
    strong = "nfet" if edge["direction"] == "fall" else "pfet"
    _, arrive_time, _ = edge_margin(edge)
    return arrive_time - edge["shut_s"][strong]


def misses(checks):
    return sum(1 for check in checks if check["level"] != check["expected"])


def figures(record):
    """Printed figures in ps after the 50 percent point of CLK; margin_ps is the least of every edge."""
    boundaries = record.get("boundaries") or []
    if not boundaries:
        raise SimulationError("no stage boundary was measured")
    found = {}
    margins = {}
    for boundary in boundaries:
        edges = boundary.get("edges") or []
        if not edges:
            raise SimulationError(f"{boundary.get('launch')}: no edge was measured")
        for edge in edges:
            shut, arrive, margin = edge_margin(edge)
            name = f"{boundary['launch']}_{edge['slew']}_{edge['direction']}"
            found[f"{name}_shut_ps"] = (shut - edge["clock_s"]) * 1e12
            found[f"{name}_arrive_ps"] = (arrive - edge["clock_s"]) * 1e12
            found[f"{name}_margin_ps"] = margin * 1e12
            if "master_moved_v" in edge:
                found[f"{name}_master_moved_mv"] = edge["master_moved_v"] * 1e3
            found[f"{name}_strong_margin_ps"] = strong_margin(edge) * 1e12
            margins.setdefault(edge["slew"], []).append(margin * 1e12)
    if set(margins) != set(SLEWS):
        raise SimulationError(f"edges at {' and '.join(sorted(margins))} slew only, not {' and '.join(SLEWS)}")
    summary = {"margin_ps": min(min(values) for values in margins.values())}
    summary.update({f"margin_{slew}_ps": min(margins[slew]) for slew in SLEWS})
    summary["strong_margin_ps"] = min(value for name, value in found.items() if name.endswith("_strong_margin_ps"))
    moves = [value for name, value in found.items() if name.endswith("_master_moved_mv")]
    if moves:
        summary["master_moved_mv"] = max(moves)
    summary.update(found)
    summary["vtn_v"] = record["vtn_v"]
    summary["vtp_v"] = record["vtp_v"]
    summary["q_checked"] = len(record["q_checks"])
    summary["q_misses"] = misses(record["q_checks"])
    summary["stage_misses"] = misses(record["stage_checks"])
    if "late_q_checks" in record:
        summary["late_ps"] = record["late_s"] * 1e12
        summary["late_q_misses"] = misses(record["late_q_checks"])
    summary["cpu_seconds"] = record["cpu_seconds"]
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resolve_row.hold",
                                     description="Stage-to-stage hold margin of a synchroniser.")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="corner of the specification (not with --bench)")
    parser.add_argument("--netlist", help="extracted or schematic netlist (not with --bench)")
    parser.add_argument("--run-dir", help="run folder (not with --bench)")
    parser.add_argument("--out", help="JSON record to write")
    parser.add_argument("--late", type=float, help="also run a copy whose later stages' clocks come this many seconds late")
    parser.add_argument("--bench", action="store_true", help="run as a signoff bench from its environment")
    args = parser.parse_args(argv)

    try:
        if args.bench:
            corner, header_file, netlist, run_dir = spice.bench_environment()
        else:
            missing = [flag for flag, value in (("--corner", args.corner), ("--netlist", args.netlist),
                                                ("--run-dir", args.run_dir)) if not value]
            if missing:
                raise SimulationError(f"{' '.join(missing)} needed")
            corner, header_file, netlist, run_dir = spice.corner(args.corner), None, Path(args.netlist), Path(args.run_dir)
        record = measure(args.cell, netlist, corner, run_dir, header_file, args.late)
        found = figures(record)
    except (SimulationError, OSError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1

    if args.out:
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(record, indent=1) + "\n")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
