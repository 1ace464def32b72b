import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

from resolve_row import cdl, sites

ROOT = Path(__file__).resolve().parents[1]
CELL = "rr_sync2_1"
SIZING = ROOT / "cells" / CELL / "sizing.toml"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
LOOPS = ("master", "slave")

# device groups of one stage, named without their stage number
GROUPS = {
    "forward": ("XMNMF", "XMPMF", "XMNSF", "XMPSF"),
    "feedback data": ("XMNMB1", "XMPMB1", "XMNSB1", "XMPSB1"),
    "feedback clock": ("XMNMB2", "XMPMB2", "XMNSB2", "XMPSB2"),
    "slave gate": ("XMNTS", "XMPTS"),
}
STAGE_DEVICES = [device for group in GROUPS.values() for device in group]

# an nfet under the kit's 0.42 um is the special_nfet_01v8 that Magic extracts for it
NFET, SPECIAL_NFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8"
SPECIAL_LIMIT = 0.42


class StudyError(Exception):
    pass


def sizing_table(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None


def taken(path=SIZING):
    """Name of the variant that the cell's schematic takes."""
    name = sizing_table(path).get("taken")
    if name not in variants(path):
        raise StudyError(f"{path}: the taken variant {name} is not in the table")
    return name


def variants(path=SIZING):
    """Variants of the sizing table by name, each with its widths for every stage device it sizes."""
    table = sizing_table(path)
    found = {}
    for entry in table.get("variant", []):
        name = entry.get("name")
        if not name or name in found:
            raise StudyError(f"{path}: a variant has no name or repeats {name}")
        widths = entry.get("widths", {})
        unknown = sorted(set(widths) - set(STAGE_DEVICES))
        if unknown:
            raise StudyError(f"{path}: variant {name} sizes {' '.join(unknown)}, which no stage holds")
        missing = [device for device in STAGE_DEVICES if device not in widths]
        if missing:
            raise StudyError(f"{path}: variant {name} gives no width for {' '.join(missing)}")
        for device, width in widths.items():
            if not isinstance(width, (int, float)) or not 0.36 <= width <= 2.0:
                raise StudyError(f"{path}: variant {name} gives {device} a width of {width}")
        found[name] = {"about": entry.get("about", ""), "widths": dict(widths)}
    if not found:
        raise StudyError(f"{path} holds no variant")
    return found


def schematic(source, widths, cell=CELL):
    """The cell's CDL with every stage's devices at the variant's widths."""
    if cell not in cdl.read(source):
        raise StudyError(f"{source} has no subcircuit {cell}")
    lines = Path(source).read_text().splitlines()
    sized = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        base = next((base for base in widths if fields[0][len(base):].isdigit() and fields[0].startswith(base)), None)
        if base is None:
            continue
        width = widths[base]
        model = fields[5]
        if model in (NFET, SPECIAL_NFET):
            model = NFET if width >= SPECIAL_LIMIT else SPECIAL_NFET
        rest = [field for field in fields[6:] if not field.startswith("w=")]
        lines[index] = " ".join(fields[:5] + [model, f"w={width:g}"] + rest)
        sized.add(base)
    missing = sorted(set(widths) - sized)
    if missing:
        raise StudyError(f"{source}: {' '.join(missing)} not found in {cell}")
    return "\n".join(lines) + "\n"


def config(name, folder):
    """A signoff configuration that judges and extracts one variant from its own folder."""
    return "\n".join([
        'include = "signoff/resolve_row.limits.toml"',
        f'name = "study-{name}"',
        "[library]",
        f'cells = ["{CELL}"]',
        f'layout = "{folder}/mag/{{cell}}.mag"',
        f'schematic = "{folder}/{{cell}}/{{cell}}.cdl"',
        f'lef = ["{folder}/{{cell}}.lef"]',
        'parasitics = "rc"',
    ]) + "\n"


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def judged(report):
    """drc and lvs of a variant from its signoff report; both must have passed."""
    checks = report.get("checks", {})
    for check in ("drc", "lvs"):
        status = checks.get(check, {}).get("status")
        if status != "pass":
            raise StudyError(f"{check} of the variant is {status or 'missing'}")
    return "clean"


def row(name, folder, widths, run):
    """One line of the study: widths, sites, loads and tau of each loop at each corner by both methods."""
    folder = Path(folder)
    width, _ = sites.size(folder / f"{CELL}.lef", "MACRO", CELL)
    site_width, _ = sites.size(sites.TECH_LEF, "SITE", "unithd")
    count = width / site_width
    if count != int(count):
        raise StudyError(f"{CELL} of variant {name} is {width} um wide, not whole sites")
    entry = {"name": name, "widths": widths, "sites": int(count), "drawn": judged(read_json(folder / "signoff" / "report.json")),
             "run": run, "corners": {}}
    for corner in CORNERS:
        stamp = folder / f"tau_{corner}.revision"
        if not stamp.is_file():
            raise StudyError(f"{stamp} not found")
        made = stamp.read_text().strip()
        if made != run:
            raise StudyError(f"tau of variant {name} at {corner} was measured on {made or 'nothing'}, not {run}")
        tau = read_json(folder / f"tau_{corner}.json")
        hand = read_json(folder / f"hand_{corner}.json")
        loops = {}
        for loop in LOOPS:
            measured = tau["loops"][loop]
            loops[loop] = {
                "bisect_ps": measured["bisect"].get("tau_ps"),
                "ic_ps": measured["ic"].get("tau_ps"),
                "agree_pct": measured.get("agree_pct"),
                "load_ff": hand[loop]["c1_ff"],
                "hand_ps": hand[loop]["tau_ps"],
            }
        later = [value["tau_ps"] for value in tau.get("later_loops", {}).values()]
        loops["later_ps"] = max(later) if later and None not in later else None
        loops["tau_ps"] = tau["tau_ps"]
        entry["corners"][corner] = loops
    return entry


def figure(value, digits=1):
    return "no fit" if value is None else f"{value:.{digits}f}"


def list_table(head, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [head] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def table(rows, kit):
    """reStructuredText of the study: the variants' devices and loads, then tau at each corner against the kit."""
    def widths_of(entry, group):
        pairs = [GROUPS[group][index:index + 2] for index in range(0, len(GROUPS[group]), 2)]
        return ", ".join("/".join(f"{entry['widths'][device]:g}" for device in pair) for pair in pairs)

    devices = [["variant", "sites", *GROUPS, *[f"load {corner.split('_')[0]} master/slave (fF)" for corner in CORNERS]]]
    for entry in rows:
        loads = [f"{entry['corners'][corner]['master']['load_ff']:.2f}/{entry['corners'][corner]['slave']['load_ff']:.2f}"
                 for corner in CORNERS]
        devices.append([entry["name"], str(entry["sites"]), *[widths_of(entry, group) for group in GROUPS], *loads])

    head = ["variant"]
    for corner in CORNERS:
        short = corner.split("_")[0]
        head += [f"master {short} (ps)", f"slave {short} (ps)", f"stage 2 {short} (ps)", f"ratio {short}"]
    measured = []
    for entry in rows:
        cells = [entry["name"]]
        for corner in CORNERS:
            loops = entry["corners"][corner]
            for loop in LOOPS:
                cells.append(f"{figure(loops[loop]['bisect_ps'])} / {figure(loops[loop]['ic_ps'])}")
            cells.append(figure(loops["later_ps"]))
            cells.append(f"{loops['tau_ps'] / kit[corner]:.2f}")
        measured.append(cells)
    kit_line = (f"The kit's per-period tau is {kit[CORNERS[0]]:.1f} ps at {CORNERS[0]} and "
                f"{kit[CORNERS[1]]:.1f} ps at {CORNERS[1]}.")
    return "\n".join(list_table(*devices[:1], devices[1:]) + ["", kit_line, ""]
                     + list_table(head, measured)) + "\n"


def revision():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"git describe failed ({error})") from None
    return result.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resolve_row.study")
    parser.add_argument("action", choices=("names", "schematic", "config", "table"))
    parser.add_argument("variant", nargs="?")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--source", default=str(ROOT / "cells" / CELL / f"{CELL}.cdl"))
    parser.add_argument("--folder", default="build/study", help="folder of the variants' runs")
    parser.add_argument("--kit-dir", default="build/tau", help="kit records kit_CORNER.json")
    parser.add_argument("--out")
    args = parser.parse_args(argv)

    try:
        table_of = variants(args.sizing)
        if args.action == "names":
            print(" ".join(table_of))
            return 0
        if args.action in ("schematic", "config"):
            if args.variant not in table_of:
                raise StudyError(f"no variant {args.variant} in {args.sizing}")
            if args.action == "schematic":
                text = schematic(args.source, table_of[args.variant]["widths"])
            else:
                text = config(args.variant, f"{args.folder}/{args.variant}")
        else:
            made = revision()
            rows = [row(name, Path(args.folder) / name, entry["widths"], made) for name, entry in table_of.items()]
            run = f"make study on {made}"
            kit = {corner: read_json(Path(args.kit_dir) / f"kit_{corner}.json")["per_period_tau_ps"] for corner in CORNERS}
            text = (f".. generated by python3 -m resolve_row.study table ({run}); do not edit\n\n"
                    + table(rows, kit))
    except (StudyError, sites.SitesError, ValueError, KeyError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
