import argparse
import json
import math
import sys
from pathlib import Path

from resolve_row.char import spice
from resolve_row.char.spice import SimulationError
from resolve_row.tau import bench, fit, hand
from resolve_row.tau.fit import FitError

LOOPS = ("master", "slave")
KINDS = ("bisect", "ic")


def window(points, tau):
    """T0 of the failure model, in seconds, from clock-to-Q points of the deep region and a tau.

    T0 is the offset whose clock-to-Q, on a line of slope tau through the
    centre of the points, extrapolates to the clock edge. Only the capture side
    of the boundary counts: with D just after the boundary Q stays at its old
    level while the master hangs, and a count of late outputs found none there.
    A tau larger than the points' own (the worse loop's) keeps the window right
    where it was measured.
    """
    if not points:
        raise FitError("no clock-to-Q points for the window")
    centre = sum(math.log(offset) for offset, _ in points) / len(points)
    time = sum(time for _, time in points) / len(points)
    return math.exp(centre + time / tau)


def method(result):
    """The record of one search and its fit, with the fit's line or None and the reason it has none."""
    if "error" in result:
        return {"points": [], "error": result["error"]}, None, result["error"]
    entry = {
        "points": [list(point) for point in result["points"]],
        "boundary": result["boundary"],
        "last_bracket": result["width"],
        "wrong_side": list(result.get("wrong_side", [])),
    }
    if "bracket" in result:
        entry["bracket_v"] = result["bracket"]
    if "output_points" in result:
        entry["output_points"] = [list(point) for point in result["output_points"]]
    try:
        line = fit.fit(result["points"])
    except FitError as error:
        entry["error"] = str(error)
        return entry, None, str(error)
    entry.update(tau_ps=line.tau * 1e12, intercept_s=line.intercept, deep_offsets=list(line.offsets))
    return entry, line, None


def record(cell, corner, found, cpu, balance=None):
    """The tau figures of one cell at one corner, from the points of every search.

    A method whose points hold no deep region is kept with its reason under
    "missing"; a loop then takes its tau from the other method, and the
    figures that need both methods are left out (None). The loops of later
    stages, measured by divergence alone, are kept apart from stage 1's and
    take no part in its figures.
    """
    where = f"{cell.name} at {corner.name}"
    loops, lines, missing = {}, {}, []
    for loop in LOOPS:
        entry = {}
        for kind in KINDS:
            entry[kind], line, reason = method(found[loop, kind])
            if line is None:
                missing.append(f"{loop} loop by {kind}: {reason}")
                continue
            lines[loop, kind] = line
        fitted = [entry[kind]["tau_ps"] for kind in KINDS if "tau_ps" in entry[kind]]
        if not fitted:
            raise SimulationError(f"{where}: {loop} loop has no fit by either method")
        entry["tau_ps"] = sum(fitted) / len(fitted)
        if balance:
            entry["balance_v"] = list(balance[loop])
        entry["agree_pct"] = fit.disagreement(*fitted) if len(fitted) == 2 else None
        loops[loop] = entry

    worse = fit.worse_loop({loop: loops[loop]["tau_ps"] for loop in LOOPS})
    tau = loops[worse]["tau_ps"]
    agreements = [loops[loop]["agree_pct"] for loop in LOOPS]
    master_line = lines.get(("master", "bisect"))
    output_line = None
    if master_line is not None and "output_points" in found["master", "bisect"]:
        output_line = [point for point in found["master", "bisect"]["output_points"]
                       if point[0] in master_line.offsets]
    later = {}
    for loop in [loop for loop in bench.later_loops(cell) if (loop, "ic") in found]:
        entry, line, reason = method(found[loop, "ic"])
        later[loop] = {"ic": entry, "tau_ps": None if line is None else line.tau * 1e12}
        if line is None:
            missing.append(f"{loop} loop by ic: {reason}")
        if balance:
            later[loop]["balance_v"] = list(balance[loop])

    return {
        "cell": cell.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "loops": loops,
        "missing": missing,
        "worse_loop": worse,
        "tau_bisect_ps": loops[worse]["bisect"].get("tau_ps"),
        "tau_ic_ps": loops[worse]["ic"].get("tau_ps"),
        "agree_pct": None if None in agreements else max(agreements),
        "tau_ps": tau,
        "per_period_tau_ps": fit.kit_tau(loops["master"]["tau_ps"], loops["slave"]["tau_ps"]),
        "window_ns": None if not output_line else window(output_line, tau * 1e-12) * 1e9,
        "window_output": cell.output[0],
        **({"later_loops": later} if later else {}),
        "cpu_seconds": cpu,
    }


def measure(cell, corner, run_dir, header_file=None, later=False):
    # the divergence searches start about each loop's balanced state, which the hand calculation finds
    searches = bench.searches_of(cell, later)
    measured = list(dict.fromkeys(loop for _, loop in searches))
    loops = hand.hand_tau(cell, corner, Path(run_dir) / "balance", header_file, measured)
    balance = {loop: loops[loop]["balance_v"] for loop in measured}
    deck = "\n".join(bench.tau_deck(cell, corner, header_file, searches=searches, balance=balance))
    values, cpu = spice.run(deck, run_dir, "tau", may_fail=("tout",))
    found = bench.read(values, cell, f"{run_dir}/tau.sp", searches)
    return record(cell, corner, found, cpu + loops["cpu_seconds"], balance)


def kit_figure(path, corner):
    """kit_tau_ps of the kit's flip-flop, from its record of the same corner."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"kit record {path} not found; make builds it")
    try:
        data = json.loads(path.read_text())
        name = data["corner"]["name"]
        value = float(data["per_period_tau_ps"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"kit record {path} is unreadable ({error})") from None
    if name != corner.name:
        raise SimulationError(f"kit record {path} is for {name}, not {corner.name}")
    if not (math.isfinite(value) and value > 0):
        raise SimulationError(f"kit record {path} gives kit tau {value}")
    return value


def bench_figures(result, kit_tau):
    """Figures the bench prints; one that could not be measured is left out, so its row fails."""
    figures = {
        "tau_bisect_ps": result["tau_bisect_ps"],
        "tau_ic_ps": result["tau_ic_ps"],
        "agree_pct": result["agree_pct"],
        "tau_ps": result["tau_ps"],
        "kit_tau_ps": kit_tau,
        "ratio_to_kit": result["tau_ps"] / kit_tau,
    }
    for loop in LOOPS:
        for kind in KINDS:
            figures[f"tau_{loop}_{kind}_ps"] = result["loops"][loop][kind].get("tau_ps")
        figures[f"agree_{loop}_pct"] = result["loops"][loop]["agree_pct"]
    later = result.get("later_loops", {})
    for loop, entry in later.items():
        figures[f"tau_{loop}_ic_ps"] = entry["tau_ps"]
    if later:
        figures["later_over_stage1"] = later_ratio(result)
    figures["cpu_seconds"] = result["cpu_seconds"]
    return {name: value for name, value in figures.items() if value is not None}


def later_ratio(result):
    """Worst divergence tau of the later stages over that of stage 1, or None where a loop has no fit."""
    stage1 = [result["loops"][loop]["ic"].get("tau_ps") for loop in LOOPS]
    later = [entry["tau_ps"] for entry in result.get("later_loops", {}).values()]
    if not later or None in stage1 or None in later:
        return None
    return max(later) / max(stage1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resolve_row.tau",
                                     description="Resolution time constants of a cell's loops, two ways.")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="corner of the specification (not with --bench)")
    parser.add_argument("--netlist", help="extracted netlist (not with --bench)")
    parser.add_argument("--run-dir", help="run folder (not with --bench)")
    parser.add_argument("--out", help="JSON record to write")
    parser.add_argument("--bench", action="store_true", help="run as a signoff bench from its environment")
    parser.add_argument("--kit-dir", help="folder of the kit flip-flop's records, kit_CORNER.json (with --bench)")
    parser.add_argument("--later-stages", action="store_true",
                        help="also the loops of later stages, by divergence (past the CPU budget of rr_sync2_1)")
    args = parser.parse_args(argv)

    try:
        if args.bench:
            if not args.kit_dir:
                raise SimulationError("--bench needs --kit-dir")
            corner, header_file, netlist, run_dir = spice.bench_environment()
            kit_tau = kit_figure(Path(args.kit_dir) / f"kit_{corner.name}.json", corner)
        else:
            missing = [flag for flag, value in (("--corner", args.corner), ("--netlist", args.netlist),
                                                ("--run-dir", args.run_dir), ("--out", args.out)) if not value]
            if missing:
                raise SimulationError(f"{' '.join(missing)} needed")
            corner, header_file, netlist, run_dir = spice.corner(args.corner), None, Path(args.netlist), Path(args.run_dir)
        if not netlist.is_file():
            raise SimulationError(f"netlist {netlist} not found")
        cell = bench.flop(args.cell, netlist.resolve())
        if args.later_stages and not bench.later_loops(cell):
            raise SimulationError(f"{cell.name} has no later stages")
        result = measure(cell, corner, run_dir, header_file, args.later_stages)
    except (SimulationError, OSError) as error:
        print(f"tau: {error}", file=sys.stderr)
        return 1

    if args.out:
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(result, indent=1) + "\n")
    for reason in result["missing"]:
        print(f"tau: {args.cell} at {corner.name}: no fit for the {reason}", file=sys.stderr)
    if args.bench:
        for name, value in bench_figures(result, kit_tau).items():
            print(f"{name} = {value:.6g}")
    else:
        agreement = "not measured" if result["agree_pct"] is None else f"{result['agree_pct']:.1f} %"
        print(f"tau {args.cell} {corner.name}: {result['tau_ps']:.1f} ps ({result['worse_loop']} loop), "
              f"methods agree {agreement}, {result['cpu_seconds']:.1f} CPU s")
        for loop, entry in result.get("later_loops", {}).items():
            figure = "no fit" if entry["tau_ps"] is None else f"{entry['tau_ps']:.1f} ps"
            print(f"  {loop} loop by divergence: {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
