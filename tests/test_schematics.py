import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# the package is imported from the work tree, without an install step
sys.path.insert(0, str(ROOT))

from resolve_row import cdl  # noqa: E402
from resolve_row.char import spice  # noqa: E402
from resolve_row.char.spice import SimulationError  # noqa: E402

SUPPLIES = {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}
SCHEMATICS = sorted(ROOT.glob("cells/*/*.cdl"))

def operating_point(schematic, run_dir):
    """Run an operating point of the cell named after the file and return its port voltages."""
    schematic = Path(schematic).resolve()
    run_dir = Path(run_dir)

    if not spice.MODEL_LIBRARY.is_file():
        raise SimulationError(f"model library {spice.MODEL_LIBRARY} not found")

    name = schematic.stem
    subcircuits = cdl.read(schematic)
    if name not in subcircuits:
        raise SimulationError(f"{schematic} has no subcircuit {name}")
    cell = subcircuits[name]
    ports = cell["ports"]
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise SimulationError(f"{name} lacks the supply ports {' '.join(missing)}")

    # inputs are the ports that reach gates only, and are tied low
    devices = cell["devices"]
    gates = {device["g"] for device in devices}
    channels = {device[terminal] for device in devices for terminal in ("d", "s")}
    inputs = [port for port in ports if port in gates and port not in channels and port not in SUPPLIES]

    # deck
    sources = [f"V{port} {port} 0 {SUPPLIES[port]}" for port in SUPPLIES]
    sources += [f"V{port} {port} 0 0" for port in inputs]
    deck = [
        f"* operating point of {name}",
        f".lib {spice.MODEL_LIBRARY} tt",
        f".include {schematic}",
        *sources,
        f"Xcell {' '.join(ports)} {name}",
        ".control",
        "op",
        f"print {' '.join(port.lower() for port in ports)}",
        "quit",
        ".endc",
        ".end",
    ]
    values, _ = spice.run("\n".join(deck), run_dir, "op")
    missing = [port for port in ports if port.lower() not in values]
    if missing:
        raise SimulationError(f"no operating point value for {' '.join(missing)} of {name}, see {run_dir / 'op.log'}")
    voltages = {port: values[port.lower()][-1] for port in ports}
    bad = [port for port, voltage in voltages.items() if not math.isfinite(voltage)]
    if bad:
        raise SimulationError(f"operating point of {name} is not finite at {' '.join(bad)}")
    return voltages


# schematics

def test_schematics_exist():
    assert SCHEMATICS, f"no schematics under {ROOT / 'cells'}"


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_operating_point(schematic, tmp_path):
    voltages = operating_point(schematic, tmp_path)

    for supply, level in SUPPLIES.items():
        assert voltages[supply] == pytest.approx(level, abs=1e-6)
    for port, voltage in voltages.items():
        assert -0.1 < voltage < 1.9, f"{port} at {voltage} V"


def test_narrow_nfet_has_no_model(tmp_path):
    with pytest.raises(SimulationError, match="could not find a valid modelname"):
        operating_point(CASES / "narrow_nfet.cdl", tmp_path)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        operating_point(CASES / "narrow_nfet.cdl", tmp_path / "run")


def test_error_line_fails(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("erring_ngspice.sh")
    with pytest.raises(SimulationError, match="unknown subckt"):
        operating_point(CASES / "narrow_nfet.cdl", tmp_path / "run")


def test_missing_values_fail(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("silent_ngspice.sh")
    with pytest.raises(SimulationError, match="no operating point value for A VGND VNB VPB VPWR Y"):
        operating_point(CASES / "narrow_nfet.cdl", tmp_path / "run")


# cdl reader

def test_read_good():
    subcircuits = cdl.read(CASES / "good.cdl")

    assert list(subcircuits) == ["good_inv", "good_nand2"]
    inverter = subcircuits["good_inv"]
    assert inverter["ports"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [device["name"] for device in inverter["devices"]] == ["XMN", "XMP"]
    assert inverter["devices"][1] == {
        "name": "XMP",
        "d": "Y",
        "g": "A",
        "s": "VPWR",
        "b": "VPB",
        "model": "sky130_fd_pr__pfet_01v8_hvt",
        "w": 1.0,
        "l": 0.15,
        "line": 4,
    }
    nand = {device["name"]: device for device in subcircuits["good_nand2"]["devices"]}
    assert nand["XMN1"]["model"] == "sky130_fd_pr__special_nfet_01v8"
    assert nand["XMN1"]["w"] == 0.36
    assert nand["XMN2"]["s"] == "VGND"


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled.cdl", r"garbled\.cdl:4: XMP: expected four terminals"),
        ("missing_w.cdl", r"missing_w\.cdl:3: XMP: missing w"),
        ("unknown_model.cdl", r"unknown_model\.cdl:2: XMN: model sky130_fd_pr__nfet_01v8_lvt is not one of"),
        ("missing_ends.cdl", r"missing_ends\.cdl:1: subcircuit missing_ends has no \.ends"),
    ],
)
def test_read_bad(case, message):
    with pytest.raises(ValueError, match=message):
        cdl.read(CASES / case)


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        cdl.read(tmp_path / "absent.cdl")
