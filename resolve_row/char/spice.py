import math
import os
import re
import resource
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
LIMITS = ROOT / "signoff/resolve_row.limits.toml"

# simulator settings shared with the sign-off re-simulation
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# searches keep ngspice's own charge tolerance, which halves their cost; with both tolerances and
# 12-step searches the setup and hold tables of rr_dfxtp_tg_1 agreed within 7 ps at tt and ss
SEARCH_CHARGE_TOLERANCE = 1e-14
SEARCH_OPTIONS = OPTIONS.replace("chgtol=1e-16", f"chgtol={SEARCH_CHARGE_TOLERANCE:g}")

SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
set rndseed=1
"""

# a failed .meas is reported with "failed!" and leaves the vector as it was,
# so every search presets its vectors and checks for the preset value itself
ERROR_LINE = re.compile(
    r"^\s*error|could not find|unable to find|abort|iteration limit|singular matrix"
    r"|timestep too small|no such vector|syntax error",
    re.IGNORECASE,
)
DONE_LINE = re.compile(r"^ngspice-\d+ done", re.MULTILINE)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits=LIMITS):
    """The corners of the specification, in file order."""
    path = Path(limits)
    if not path.is_file():
        raise SimulationError(f"limits file {path} not found")
    table = tomllib.loads(path.read_text())
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as missing:
            raise SimulationError(f"{path}: a corner lacks {missing}") from None
    if not found:
        raise SimulationError(f"{path} names no corner")
    return found


def corner(name, limits=LIMITS):
    for candidate in corners(limits):
        if candidate.name == name:
            return candidate
    raise SimulationError(f"corner {name} is not in {limits}")


# settings a sign-off bench finds in its environment
BENCH_ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                     "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def bench_environment():
    """Corner, model header, netlist and run folder of a run by signoff."""
    missing = [name for name in BENCH_ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {' '.join(missing)} not set")
    try:
        found = Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except ValueError as error:
        raise SimulationError(f"unreadable corner settings ({error})") from None
    header_file = Path(os.environ["SIGNOFF_HEADER"])
    if not header_file.is_file():
        raise SimulationError(f"model header {header_file} not found")
    return found, header_file, Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def header(corner, options=OPTIONS):
    """Model, temperature and supply lines of a deck at one corner."""
    if not MODEL_LIBRARY.is_file():
        raise SimulationError(f"model library {MODEL_LIBRARY} not found (PDK_ROOT {PDK_ROOT})")
    return [
        f".lib {MODEL_LIBRARY} {corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".option {options} abstol={corner.vdd * 1e-9:.3g}",
    ]


def parse(output):
    """Values printed as "name = number", each name with the list of its values in order."""
    values = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            raise SimulationError(f"unparsed value line: {line.strip()}") from None
        values.setdefault(match.group(1).lower(), []).append(number)
    return values


def run(deck, run_dir, name="deck", may_fail=()):
    """Run one deck in its own folder with one thread; return its printed values and CPU seconds.

    may_fail names the measures that a search expects to miss, such as the
    output crossing of a trial in which the cell did not capture.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck_file = run_dir / f"{name}.sp"
    deck_file.write_text(deck if deck.endswith("\n") else deck + "\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [ngspice, "-b", deck_file.name],
        cwd=run_dir,
        env=environment,
        capture_output=True,
        text=True,
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    output = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(output)
    expected = re.compile(
        r"^Error: measure\s+(" + "|".join(re.escape(name) for name in may_fail) + r")\s+when\(WHEN\) : out of interval$"
    ) if may_fail else None
    errors = [
        line.strip()
        for line in output.splitlines()
        if ERROR_LINE.search(line) and not (expected and expected.match(line.strip()))
    ]
    if errors:
        raise SimulationError(f"ngspice reported errors in {run_dir / name}.sp:\n" + "\n".join(errors[:10]))
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {run_dir / name}.sp")
    if not DONE_LINE.search(output):
        raise SimulationError(f"ngspice did not finish {run_dir / name}.sp")
    return parse(output), cpu


def require(values, names, where):
    """The single value of each name, or an error naming the missing ones."""
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SimulationError(f"{where}: no value printed for {' '.join(missing)}")
    found = {name: values[name.lower()][-1] for name in names}
    unusable = [name for name, value in found.items() if not math.isfinite(value)]
    if unusable:
        raise SimulationError(f"{where}: no finite value for {' '.join(unusable)}")
    return found
