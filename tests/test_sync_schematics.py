import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from resolve_row.char import spice  # noqa: E402

PERIOD = 4e-9
VDD = 1.8


def q_after_edges(cell, stages, run_dir):
    """Q a quarter period after each rising edge of CLK that follows the rise of D.

    D stays low for as many edges as the cell has stages, so that every stage
    holds 0 before D rises.
    """
    schematic = ROOT / "cells" / cell / f"{cell}.cdl"
    rises = [PERIOD / 2 + k * PERIOD for k in range(2 * stages + 1)]
    data_rise = rises[stages - 1] + PERIOD / 2
    samples = [rise + PERIOD / 4 for rise in rises[stages:]]
    deck = [
        f"* {cell} passes D to Q on the edge of its last stage",
        f".lib {spice.MODEL_LIBRARY} tt",
        f".include {schematic}",
        f"vvdd vdd 0 {VDD}",
        f"vclk clk 0 pulse(0 {VDD} {PERIOD / 2:.3e} 50p 50p {PERIOD / 2 - 50e-12:.3e} {PERIOD:.3e})",
        f"vd d 0 pwl(0 0 {data_rise:.3e} 0 {data_rise + 50e-12:.3e} {VDD})",
        f"xcell clk d 0 0 vdd vdd q {cell}",
        "cq q 0 2f",
        ".control",
        f"tran 10p {samples[-1] + 0.1e-9:.3e}",
        *[f"meas tran q{index} find v(q) at={time:.4e}" for index, time in enumerate(samples)],
        "print " + " ".join(f"q{index}" for index in range(len(samples))),
        "quit",
        ".endc",
        ".end",
    ]
    values, _ = spice.run("\n".join(deck), run_dir, "edges")
    return [spice.require(values, [f"q{index}"], cell)[f"q{index}"] for index in range(len(samples))]


@pytest.mark.parametrize("cell, stages", [("rr_dfxtp_tg_1", 1), ("rr_sync2_1", 2), ("rr_sync3_1", 3)])
def test_d_reaches_q_on_the_edge_of_the_last_stage(cell, stages, tmp_path):
    levels = q_after_edges(cell, stages, tmp_path)
    assert all(level < 0.1 * VDD for level in levels[:stages - 1]), levels
    assert all(level > 0.9 * VDD for level in levels[stages - 1:]), levels
