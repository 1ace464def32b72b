import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from resolve_row.char import spice  # noqa: E402
from resolve_row.tau import bench  # noqa: E402

CELL = "rr_dfxtp_tg_1"
SYNC2 = "rr_sync2_1"
KIT = "sky130_fd_sc_hd__dfxtp_1"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
HAND_FACTOR = 1.5

# simulated over hand-calculated tau past the factor, listed in signoff/pending as project:tau_hand_calculation_ss
HAND_MISSES = {
    (CELL, "ss_100C_1v60", "master"),
    (KIT, "ss_100C_1v60", "master"),
    (KIT, "ss_100C_1v60", "slave"),
}

# the agreement of the two methods that the sign-off asks of a cell's worse loop, in percent
METHOD_AGREEMENT = 10.0

# offsets spread evenly over four windows centred on the boundary, so that a quarter of them,
# all on the capture side, should be late
WINDOW_TRIALS = 40
WINDOW_SPAN = 4.0
WINDOW_TOLERANCE = 0.3


def record(path):
    path = ROOT / path
    if not path.is_file():
        pytest.fail(f"{path} is missing; make tau builds it")
    return json.loads(path.read_text())


def simulated(cell, corner):
    name = f"build/tau/kit_{corner}.json" if cell == KIT else f"build/tau/{cell}_{corner}.json"
    return record(name)


def hand_case(cell, corner, loop):
    marks = []
    if (cell, corner, loop) in HAND_MISSES:
        marks.append(pytest.mark.xfail(strict=True, reason="listed in signoff/pending"))
    return pytest.param(cell, corner, loop, marks=marks, id=f"{cell}-{corner}-{loop}")


@pytest.mark.parametrize("cell, corner, loop", [
    hand_case(cell, corner, loop) for cell in (CELL, SYNC2, KIT) for corner in CORNERS for loop in ("master", "slave")
])
def test_hand_calculation_within_a_factor_of_one_and_a_half(cell, corner, loop):
    hand = record(f"build/tau/hand/{cell}_{corner}.json")[loop]["tau_ps"]
    measured = simulated(cell, corner)["loops"][loop]["tau_ps"]
    assert 1 / HAND_FACTOR <= measured / hand <= HAND_FACTOR, f"simulated {measured:.1f} ps, hand {hand:.1f} ps"


def test_kit_master_at_ss_by_both_methods():
    # with the bisection's largest step at 30 ps this loop had no three decades that agree
    loop = simulated(KIT, "ss_100C_1v60")["loops"]["master"]
    for kind in ("bisect", "ic"):
        assert "tau_ps" in loop[kind], f"no fit by {kind}: {loop[kind].get('error')}"
    assert loop["agree_pct"] <= METHOD_AGREEMENT, (
        f"bisection {loop['bisect']['tau_ps']:.1f} ps, divergence {loop['ic']['tau_ps']:.1f} ps"
    )


@pytest.mark.parametrize("cell", [CELL, SYNC2])
def test_window_against_a_count_of_late_outputs(tmp_path, cell):
    # the first corner whose record has a window, since a master loop without a deep region gives none;
    # a synchroniser's window and its late outputs are those of stage1_q
    measured = [name for name in CORNERS if simulated(cell, name)["window_ns"] is not None]
    assert measured, "no corner has a metastability window"
    corner = spice.corner(measured[0])
    result = simulated(cell, corner.name)
    assert result.get("window_output") == bench.OUTPUTS[cell][0], "the record does not name the output of its window"
    tau = result["tau_ps"] * 1e-12
    window = result["window_ns"] * 1e-9

    # late means Q still crossing half the supply after the centre of the fit's deep region
    master = result["loops"]["master"]["bisect"]
    deep = [time for offset, time in master["output_points"] if offset in master["deep_offsets"]]
    late_after = sum(deep) / len(deep)
    expected_width = window * math.exp(-late_after / tau)

    span = WINDOW_SPAN * expected_width
    offsets = [-span / 2 + span * (index + 0.5) / WINDOW_TRIALS for index in range(WINDOW_TRIALS)]
    flop = bench.flop(cell, ROOT / f"build/extracted/{cell}.spice")
    deck = "\n".join(bench.window_deck(flop, corner, offsets, late_after))
    values, _ = spice.run(deck, tmp_path, "window", may_fail=("rising", "falling"))
    assert values["window_straddle"][-1] == 1
    flags = [spice.require(values, [f"late{index}"], "window")[f"late{index}"] for index in range(WINDOW_TRIALS)]

    late = sum(flags)
    expected = WINDOW_TRIALS / WINDOW_SPAN
    before = sum(flag for offset, flag in zip(offsets, flags) if offset < 0)
    print(f"window at {corner.name}: {late:g} of {WINDOW_TRIALS} late after {late_after * 1e12:.0f} ps "
          f"({before:g} with D after the boundary), {expected:g} expected")
    assert abs(late - expected) <= WINDOW_TOLERANCE * expected, (
        f"{late:g} of {WINDOW_TRIALS} late after {late_after * 1e12:.0f} ps, {expected:g} expected from the window; "
        f"late by offset {list(zip(offsets, flags))}"
    )
