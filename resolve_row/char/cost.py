import argparse
import json
import math
import sys
from pathlib import Path

# CPU seconds that the characterisation of one cell at one corner may take, reference bench included
BUDGET = 180.0


class CostError(Exception):
    pass


def seconds(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CostError(f"{path}: {error}") from None
    value = record.get("cpu_seconds") if isinstance(record, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise CostError(f"{path}: no CPU seconds")
    corner = record.get("corner", {}).get("name") if isinstance(record.get("corner"), dict) else None
    cell = record.get("cell")
    if not corner or not cell:
        raise CostError(f"{path}: no cell or corner")
    return cell, corner, float(value)


def table(liberty_records, reference_records, budget=BUDGET, without_reference=()):
    """Rows of cell, corner, Liberty seconds, reference seconds, total and whether it is within budget.

    A cell named in without_reference runs no reference bench yet, so its row
    has None for the reference seconds, and a reference record of it fails.
    """
    costs = {}
    for kind, paths in (("liberty", liberty_records), ("reference", reference_records)):
        for path in paths:
            cell, corner, value = seconds(path)
            entry = costs.setdefault((cell, corner), {})
            if kind in entry:
                raise CostError(f"{path}: a second {kind} record of {cell} at {corner}")
            entry[kind] = value
    absent = sorted(set(without_reference) - {cell for cell, _ in costs})
    if absent:
        raise CostError(f"no liberty record of {' '.join(absent)}, which is named as without a reference bench")
    rows = []
    for (cell, corner), entry in sorted(costs.items()):
        kinds = ("liberty",) if cell in without_reference else ("liberty", "reference")
        missing = [kind for kind in kinds if kind not in entry]
        if missing:
            raise CostError(f"{cell} at {corner} has no {' or '.join(missing)} record")
        if cell in without_reference and "reference" in entry:
            raise CostError(f"{cell} at {corner} has a reference record but is named as without a reference bench")
        reference = entry.get("reference")
        total = entry["liberty"] + (reference or 0.0)
        rows.append((cell, corner, entry["liberty"], reference, total, total <= budget))
    if not rows:
        raise CostError("no characterisation record")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resolve_row.char.cost")
    parser.add_argument("--liberty", nargs="+", required=True, help="records of resolve_row.char")
    parser.add_argument("--reference", nargs="+", required=True, help="records of resolve_row.char.reference")
    parser.add_argument("--without-reference", nargs="*", default=[], metavar="CELL",
                        help="cells that run no reference bench yet")
    args = parser.parse_args(argv)
    try:
        rows = table(args.liberty, args.reference, without_reference=args.without_reference)
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    for cell, corner, liberty, reference, total, within in rows:
        verdict = "within" if within else "over"
        parts = f"{liberty:.1f} + {reference:.1f} = {total:.1f}" if reference is not None else \
            f"{liberty:.1f} (no reference bench) = {total:.1f}"
        print(f"characterisation {cell} {corner}: {parts} CPU s, {verdict} the budget of {BUDGET:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
