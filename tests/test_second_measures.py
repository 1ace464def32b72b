import json
from pathlib import Path

import pytest

from resolve_row.char import spice, timing

ROOT = Path(__file__).resolve().parents[1]
CELL = "rr_dfxtp_tg_1"
CORNER = "tt_025C_1v80"
PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")

# the reference bench's inverter-driven pins, measured 20 to 80 percent at tt: CLK rising 33 ps,
# D rising 118 ps and falling 39 ps, and Q carries four inv_1 inputs (9.2 fF)
CLOCK_SLEW = 0.033
DATA_SLEWS = {"fall": 0.039, "rise": 0.118}
LOAD = 0.0092

# a falling-edge reference moves a figure by about half the 4 ns period, a factor of 2 by its own size
DELAY_TOLERANCE = 0.05
CONSTRAINT_TOLERANCE_PS = 25.0


def built(path):
    path = ROOT / path
    assert path.is_file(), f"{path} is missing: run make first"
    return path


@pytest.fixture(scope="module")
def ramp_driven(tmp_path_factory):
    """Clock-to-Q, setup and hold from straight ramps at the pins' slews, in one ngspice process."""
    netlist = built(f"build/extracted/{CELL}.spice")
    cell = timing.Cell(CELL, netlist, PORTS)
    corner = spice.corner(CORNER)
    saved = (timing.SLEWS, timing.LOADS, timing.CONSTRAINT_CLOCK_SLEWS, timing.CONSTRAINT_DATA_SLEWS)
    try:
        timing.SLEWS, timing.LOADS = [CLOCK_SLEW], [LOAD]
        timing.CONSTRAINT_CLOCK_SLEWS = [CLOCK_SLEW]
        timing.CONSTRAINT_DATA_SLEWS = [DATA_SLEWS["fall"], DATA_SLEWS["rise"]]
        deck = timing.delay_deck(cell, corner)
        searches = []
        for kind in ("setup", "hold"):
            # the reference bench pushes out its clock-to-Q on the 4-inverter load
            constraints, found = timing.constraint_deck(cell, corner, kind, load=LOAD)
            deck.control += constraints.control
            searches += found
        values, _ = spice.run(deck.text(), tmp_path_factory.mktemp("second"), "second", may_fail=("dlyv",))
        delays = timing.read_delays(values, corner, CELL)
        constraints = timing.read_constraints(values, searches, CELL)
    finally:
        timing.SLEWS, timing.LOADS, timing.CONSTRAINT_CLOCK_SLEWS, timing.CONSTRAINT_DATA_SLEWS = saved
    return delays, constraints


@pytest.fixture(scope="module")
def reference():
    return json.loads(built(f"build/char/{CORNER}/{CELL}.reference.json").read_text())["timing"]


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_clock_to_q_against_ramps(ramp_driven, reference, direction):
    delays, _ = ramp_driven
    ramp = delays[f"cell_{direction}"][0][0] * 1e3
    bench = reference[f"clock_to_q_{direction}_ps"]
    assert bench == pytest.approx(ramp, rel=DELAY_TOLERANCE)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_constraints_against_ramps(ramp_driven, reference, kind, direction):
    _, constraints = ramp_driven
    ramp = constraints[f"{kind}_{direction}"][0][["fall", "rise"].index(direction)] * 1e3
    bench = reference[f"{kind}_{direction}_ps"]
    assert bench == pytest.approx(ramp, abs=CONSTRAINT_TOLERANCE_PS)
