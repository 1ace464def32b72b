import json
import math
import os
import re
import shutil
import statistics
import sys
from itertools import product
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# the package is imported from the work tree, without an install step
sys.path.insert(0, str(ROOT))

from resolve_row import cdl  # noqa: E402
from resolve_row.char import __main__ as char  # noqa: E402
from resolve_row.char import search, spice, timing  # noqa: E402
from resolve_row.char.spice import SimulationError  # noqa: E402

TT = "tt_025C_1v80"
CELL_NAME = "rr_dfxtp_tg_1"
SCHEMATIC = ROOT / "cells" / CELL_NAME / f"{CELL_NAME}.cdl"
CELL_LEF = CASES / "char_cell.lef"
CELL_AREA = 7.82 * 2.72
HAIR = 1e-6



def control_deck(lines):
    """A deck that runs control lines beside a resistor, without models."""
    return "\n".join(["* control lines", "R1 a 0 1k", "V1 a 0 1", ".control", *lines, "quit", ".endc", ".end"])


def listed(values):
    return {name.lower(): [value] for name, value in values.items()}


def printed(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


# leakage states of a one-stage cell, as CLK, D and Q
STATES = [(clock, data, out) for clock, data, _, out in timing.states(timing.Cell(CELL_NAME, SCHEMATIC, ()))]


@pytest.fixture(scope="module")
def corner():
    return spice.corner(TT)


@pytest.fixture(scope="module")
def cell():
    ports = tuple(cdl.read(SCHEMATIC)[CELL_NAME]["ports"])
    return timing.Cell(CELL_NAME, SCHEMATIC, ports)


# corners

def test_corners_in_file_order(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(
        '[[corner]]\nname = "ss_100C_1v60"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n\n'
        '[[corner]]\nname = "ff_n40C_1v95"\nprocess = "ff"\nvdd = 1.95\ntemp = -40\n'
    )

    assert [entry.name for entry in spice.corners(limits)] == ["ss_100C_1v60", "ff_n40C_1v95"]
    assert spice.corner("ff_n40C_1v95", limits) == spice.Corner("ff_n40C_1v95", "ff", 1.95, -40.0)


def test_every_corner_has_a_phase_scale():
    assert [entry.process for entry in spice.corners() if entry.process not in timing.PHASE_SCALE] == []


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        spice.corners(tmp_path / "missing.toml")


def test_unknown_corner_fails():
    with pytest.raises(SimulationError, match="corner nokit_025C_1v80 is not in"):
        spice.corner("nokit_025C_1v80")


@pytest.mark.parametrize(
    "text, message",
    [
        ('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\n', "a corner lacks 'temp'"),
        ('kind = "cells"\n', "names no corner"),
    ],
    ids=["no temperature", "no corner"],
)
def test_incomplete_limits_fail(tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(SimulationError, match=message):
        spice.corners(limits)


def test_garbled_supply_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = "1v8"\ntemp = 25\n')
    with pytest.raises(ValueError):
        spice.corners(limits)


def test_header_needs_the_model_library(tmp_path, monkeypatch, corner):
    monkeypatch.setattr(spice, "MODEL_LIBRARY", tmp_path / "nokit.lib.spice")
    with pytest.raises(SimulationError, match="model library .* not found"):
        spice.header(corner)


def test_header_loads_the_kit(tmp_path):
    hot = max(spice.corners(), key=lambda entry: entry.temp)
    deck = "\n".join(
        [
            "* header at the hottest corner",
            *spice.header(hot),
            "V1 a 0 {vdd}",
            "R1 a 0 1k",
            ".control",
            "op",
            "let supply = v(a)",
            "print supply",
            "quit",
            ".endc",
            ".end",
        ]
    )
    values, _ = spice.run(deck, tmp_path, "header")

    assert spice.require(values, ["supply"], "header")["supply"] == pytest.approx(hot.vdd)
    assert f"TEMP = {hot.temp:.6f}" in (tmp_path / "header.log").read_text()


# printed values

def test_parse_keeps_every_value_in_order():
    output = "Circuit: * deck\nD0_WH0 = 1.5e-10\nNo. of Data Rows : 511\nd0_wh0 = -1\nv(q) = 1.8\n"
    assert spice.parse(output) == {"d0_wh0": [1.5e-10, -1.0]}


def test_garbled_value_line_fails():
    with pytest.raises(SimulationError, match="unparsed value line: d0_wh0 = 1.0.0e-10"):
        spice.parse("d0_wh0 = 1.0.0e-10\n")


def test_require_takes_the_last_value():
    assert spice.require({"leak0": [3.0, 2.0]}, ["LEAK0"], "leakage") == {"LEAK0": 2.0}


def test_require_names_what_is_missing():
    with pytest.raises(SimulationError, match="leakage: no value printed for leak1 qlevel1"):
        spice.require({"leak0": [1.0]}, ["leak0", "leak1", "qlevel1"], "leakage")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_require_refuses_a_value_that_is_not_finite(value):
    with pytest.raises(SimulationError, match="no finite value for ck_r0_0"):
        spice.require({"ck_r0_0": [value]}, ["ck_r0_0"], "delays")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_result_refuses_a_boundary_that_is_not_finite(value):
    with pytest.raises(SimulationError, match="search sr00 found"):
        search.result({"sr00_straddle": [1.0], "sr00": [value]}, "sr00", "setup")


def test_unknown_process_fails():
    cell = timing.Cell(CELL_NAME, CELL_LEF, ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"))
    corner = spice.Corner("nokit_025C_1v80", "nokit", 1.8, 25.0)
    with pytest.raises(SimulationError, match="no phase scale for process nokit"):
        timing.Deck(cell, corner, "delay")


# the ngspice runner

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        spice.run(control_deck([]), tmp_path / "run")


@pytest.mark.parametrize(
    "script, message",
    [
        ("char_erring_ngspice.sh", "Error: no such vector d0_wl0"),
        ("char_unfinished_ngspice.sh", "did not finish"),
        ("char_garbled_ngspice.sh", "unparsed value line"),
        ("char_crashing_ngspice.sh", "exited with 3"),
    ],
)
def test_failing_ngspice_fails(tmp_path, monkeypatch, script, message, fake_ngspice):
    fake_ngspice(script)
    with pytest.raises(SimulationError, match=message):
        spice.run(control_deck([]), tmp_path / "run", "deck")
    assert (tmp_path / "run" / "deck.log").is_file()


MISSED_MEASURE = [
    "* output that never reaches the level",
    "R1 a b 1k",
    "C1 b 0 1p",
    "V1 a 0 pwl(0 0 0.1n 1)",
    ".control",
    "tran 10p 3n",
    "let dlyv = -1",
    "meas tran dlyv when v(b)=2 rise=1",
    "print dlyv",
    "meas tran vend find v(b) at=2n",
    "print vend",
    "quit",
    ".endc",
    ".end",
]


def test_expected_miss_is_allowed(tmp_path):
    values, cpu = spice.run("\n".join(MISSED_MEASURE), tmp_path, "miss", may_fail=("dlyv",))

    assert values["dlyv"] == [-1.0]
    assert 1 - math.exp(-1) < values["vend"][0] < 1
    assert cpu >= 0
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("may_fail", [(), ("qend",), ("dly",)], ids=["none", "other", "prefix"])
def test_unexpected_miss_fails(tmp_path, may_fail):
    with pytest.raises(SimulationError, match="measure +dlyv +when"):
        spice.run("\n".join(MISSED_MEASURE), tmp_path, "miss", may_fail=may_fail)


# searches in the control language

THRESHOLD = 0.7e-9
BISECTION_STEPS = 12


def passes_above(threshold):
    return [f"let okv = x ge {threshold!r}", 'set ok = "$&okv"']


# a delay that grows without bound as x falls to 0.3 ns, with a miss below it
HIGH = 2.3e-9
REFERENCE = 1e-10 + 2e-21 / (HIGH - 0.3e-9)
PUSHED_OUT = 0.3e-9 + 2e-21 / (search.PUSH_OUT * REFERENCE - 1e-10)
PUSH_OUT_STEPS = 16
PUSH_OUT_TOLERANCE = 1e-15


def hyperbolic_trial(name):
    return [
        "if x gt 0.3e-9",
        "let dlyv = 1e-10 + 2e-21 / (x - 0.3e-9)",
        "else",
        "let dlyv = -1",
        "end",
        "if dlyv lt 0",
        f"let scorev = {search.MISSED!r}",
        "else",
        f"if d0_{name} gt 0",
        f"let scorev = dlyv - {search.PUSH_OUT!r} * d0_{name}",
        "else",
        "let scorev = -1",
        "end",
        "end",
        'set dly = "$&dlyv"',
        'set score = "$&scorev"',
    ]


BISECTIONS = {
    "bwide": (0.1e-9, 2.0e-9),
    "bnear": (THRESHOLD * (1 - HAIR), 2.0e-9),
    "bpast": (THRESHOLD * (1 + HAIR), 2.0e-9),
    "bhigh": (0.1e-9, THRESHOLD * (1 - HAIR)),
}
PUSH_OUTS = {
    "pmiss": 0.1e-9,
    "pslow": 0.31e-9,
    "pnear": PUSHED_OUT * (1 - HAIR),
    "ppast": PUSHED_OUT * (1 + HAIR),
}


# a reference run far above the bracket: the delay there is nearer the asymptote than at HIGH, so the
# boundary lies above PUSHED_OUT; the high ends put the boundary just inside and just outside the bracket.
# The control variable dly carries six digits, so FAR is set where the reference delay, 1.0001e-10 s,
# needs no more
FAR = 0.3e-9 + 2e-21 / 1e-14
FAR_REFERENCE = 1e-10 + 2e-21 / (FAR - 0.3e-9)
FAR_PUSHED_OUT = 0.3e-9 + 2e-21 / (search.PUSH_OUT * FAR_REFERENCE - 1e-10)
REFERENCED = {
    "qwide": HIGH,
    "qnear": FAR_PUSHED_OUT * (1 + HAIR),
    "qpast": FAR_PUSHED_OUT * (1 - HAIR),
}


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    lines = []
    for name, (low, high) in BISECTIONS.items():
        lines += search.bisection(name, passes_above(THRESHOLD), low, high, BISECTION_STEPS)
    for name, low in PUSH_OUTS.items():
        lines += search.push_out(name, hyperbolic_trial(name), low, HIGH, PUSH_OUT_STEPS)
    for name, high in REFERENCED.items():
        lines += search.push_out(name, hyperbolic_trial(name), 0.31e-9, high, PUSH_OUT_STEPS, reference=FAR)
    values, _ = spice.run(control_deck(lines), tmp_path_factory.mktemp("searches"), "searches")
    return values


@pytest.mark.parametrize("name", ["bwide", "bnear"])
def test_bisection_finds_the_least_passing_x(searched, name):
    low, high = BISECTIONS[name]
    found = search.result(searched, name, "bisection")

    # the printed value carries ten digits
    assert THRESHOLD * (1 - 1e-9) <= found <= THRESHOLD + (high - low) / 2**BISECTION_STEPS


@pytest.mark.parametrize("name", ["bpast", "bhigh"])
def test_bisection_outside_its_bracket_fails(searched, name):
    assert searched[f"{name}_straddle"] == [0.0]
    with pytest.raises(SimulationError, match=f"the bracket of {name} does not straddle"):
        search.result(searched, name, "bisection")


@pytest.mark.parametrize("name", ["pmiss", "pslow", "pnear"])
def test_push_out_finds_the_exact_boundary(searched, name):
    assert searched[f"d0_{name}"] == [pytest.approx(REFERENCE, rel=1e-6)]
    assert searched[f"pass_lo_{name}"] == [0.0]
    assert search.result(searched, name, "push-out") == pytest.approx(PUSHED_OUT, abs=PUSH_OUT_TOLERANCE)


def test_push_out_low_end_inside_the_limit_fails(searched):
    assert searched["pass_lo_ppast"] == [1.0]
    with pytest.raises(SimulationError, match="the bracket of ppast does not straddle"):
        search.result(searched, "ppast", "push-out")


@pytest.mark.parametrize("name", ["qwide", "qnear"])
def test_push_out_against_a_reference_run(searched, name):
    assert searched[f"d0_{name}"] == [pytest.approx(FAR_REFERENCE, rel=1e-6)]
    assert FAR_PUSHED_OUT > PUSHED_OUT * (1 + 1e-3)
    assert search.result(searched, name, "push-out") == pytest.approx(FAR_PUSHED_OUT, abs=PUSH_OUT_TOLERANCE)


def test_push_out_high_end_past_the_reference_limit_fails(searched):
    # at the high end the delay is just over 1.1 times the far reference's, so that end fails
    assert searched["qpast_straddle"] == [0.0]
    with pytest.raises(SimulationError, match="the bracket of qpast does not straddle"):
        search.result(searched, "qpast", "push-out")


@pytest.mark.parametrize("reference", [HIGH, HIGH * 0.9, math.nan, math.inf], ids=["at high", "below", "nan", "infinite"])
def test_reference_inside_or_unusable_fails(reference):
    with pytest.raises(ValueError, match="reference offset"):
        search.push_out("sr00", ["set dly = 1", "set score = 1"], 0.31e-9, HIGH, 8, reference=reference)


def test_reference_just_above_the_bracket_is_taken():
    lines = search.push_out("sr00", ["set dly = 1", "set score = 1"], 0.31e-9, HIGH, 8, reference=HIGH * (1 + 1e-6))
    assert lines[4] == f"let x = {HIGH * (1 + 1e-6):.9e}"


# an RC on 1 pF whose resistance falls as x grows, scored by the characteriser's own trial
RC_HIGH = 2.2e-9
RC_EDGE, RC_RAMP, RC_STOP = 0.1, 0.001, 1.55


def resistance(x):
    return 100 + 2e-8 / (x - 0.2e-9)


def rc_trial(name):
    return [
        "let rv = 100 + 2e-8 / (x - 0.2e-9)",
        "alter r1 = $&rv",
        f"tran 1p {RC_STOP + 0.05}n 0 1p",
        *timing.trial_score(name, 1, RC_EDGE / 2, RC_EDGE + RC_RAMP / 2, RC_STOP, "b", 1.0, "rise"),
    ]


@pytest.fixture(scope="module")
def rc_searched(tmp_path_factory):
    lines = []

    # below about 0.21 ns the output never reaches half the supply, so that trial's measure fails
    for name, low in (("rmiss", 0.205e-9), ("rslow", 0.25e-9)):
        lines += search.push_out(name, rc_trial(name), low, RC_HIGH, PUSH_OUT_STEPS)
    deck = [
        "* push-out of an RC delay",
        "R1 a b 100",
        "C1 b 0 1p",
        f"V1 a 0 pwl(0 0 {RC_EDGE}n 0 {RC_EDGE + RC_RAMP}n 1)",
        ".control",
        *lines,
        "quit",
        ".endc",
        ".end",
    ]
    run_dir = tmp_path_factory.mktemp("rc")
    values, _ = spice.run("\n".join(deck), run_dir, "rc", may_fail=("dlyv",))
    return values, (run_dir / "rc.log").read_text()


@pytest.mark.parametrize("name", ["rmiss", "rslow"])
def test_push_out_of_an_rc_delay(rc_searched, name):
    values, log = rc_searched
    found = search.result(values, name, "rc")

    assert re.search(r"measure\s+dlyv\s+when\(WHEN\) : out of interval", log)
    assert values[f"d0_{name}"] == [pytest.approx(resistance(RC_HIGH) * 1e-12 * math.log(2), rel=1e-3)]
    assert resistance(found) / resistance(RC_HIGH) == pytest.approx(search.PUSH_OUT, rel=1e-3)


def test_unprinted_search_fails():
    with pytest.raises(SimulationError, match="search wh0 printed no result"):
        search.result({"wh0": [1e-10]}, "wh0", "pulse")


@pytest.mark.parametrize("finder", [search.bisection, search.push_out], ids=["bisection", "push_out"])
@pytest.mark.parametrize(
    "low, high, steps",
    [(1e-9, 1e-9, 8), (2e-9, 1e-9, 8), (math.nan, 1e-9, 8), (0.0, math.inf, 8), (0.0, 1e-9, 0)],
    ids=["equal", "reversed", "nan", "infinite", "no steps"],
)
def test_empty_bracket_fails(finder, low, high, steps):
    with pytest.raises(ValueError):
        finder("sr00", ["set ok = 1", "set dly = 1", "set score = 1"], low, high, steps)


# brackets and waveforms

@pytest.mark.parametrize("scale", sorted(timing.PHASE_SCALE.values()))
def test_brackets_are_not_empty(scale):
    for kind in ("setup", "hold"):
        for clock_slew, data_slew in product(timing.CONSTRAINT_CLOCK_SLEWS, timing.CONSTRAINT_DATA_SLEWS):
            low, high = timing.constraint_bracket(kind, clock_slew, data_slew, scale)
            assert low < 0 < high, f"{kind} at {clock_slew}, {data_slew} ns"
    for slew in timing.PULSE_SLEWS:
        low, high = timing.pulse_bracket(slew, scale)
        assert timing.ramp(slew) < low < high


@pytest.mark.parametrize("scale", sorted(timing.PHASE_SCALE.values()))
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_trials_start_from_a_settled_cell(kind, scale):
    settle = timing.SETTLE * scale
    fast = timing.ramp(timing.FAST) / 2
    for clock_slew, data_slew in product(timing.CONSTRAINT_CLOCK_SLEWS, timing.CONSTRAINT_DATA_SLEWS):
        plan = timing.constraint_plan(kind, clock_slew, data_slew, scale)
        half = timing.ramp(data_slew) / 2
        edge, low, high, reference = plan["edge"], plan["low"], plan["high"], plan["reference"]
        assert reference > high
        if kind == "setup":
            # every trial's D edge, and the reference's, starts after the preset pulse has ended
            assert edge - high - half >= plan["clock_fall"] + fast + settle
            assert edge - reference - half > plan["clock_fall"] + fast
            # the reference's D stands at the level to capture for SETTLE longer than any trial's
            assert reference - high == pytest.approx(settle, abs=1e-12)
        else:
            assert plan["early"] - half > plan["clock_fall"] + fast
            # D stands SETTLE after its first move before the earliest trial moves it back
            assert edge + low - half == pytest.approx(plan["early"] + half + settle, abs=1e-12)
            # the reference's D edge back comes after the run has ended (stop + 0.01 ns)
            assert edge + reference - half > plan["stop"] + 0.01


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_searches_take_the_reference_from_the_plan(cell, corner, kind):
    deck, searches = timing.constraint_deck(cell, corner, kind)
    starts = [line for line in deck.control if re.match(r"let lo_\w+ = -?\d", line)]
    firsts = [deck.control[deck.control.index(line) + 3] for line in starts]
    assert len(firsts) == len(searches)
    for line, (name, _, _, i, j) in zip(firsts, searches):
        plan = timing.constraint_plan(
            kind, timing.CONSTRAINT_CLOCK_SLEWS[i], timing.CONSTRAINT_DATA_SLEWS[j], timing.PHASE_SCALE[corner.process]
        )
        assert line == f"let x = {plan['reference'] * 1e-9:.9e}", name


def test_timeline_places_edges_at_their_midpoints():
    slew = timing.SLEWS[1]
    half = timing.ramp(slew) / 2
    wave = timing.Timeline(1.8, 0).edge(1.0, slew, 1).edge(2.0, slew, 0)

    assert wave.points == [
        (0.0, 0.0),
        (1.0 - half, 0.0),
        (1.0 + half, 1.8),
        (2.0 - half, 1.8),
        (2.0 + half, 0.0),
    ]
    text = wave.alter("vclk")
    assert text.startswith("alter @vclk[pwl] = [ 0.000000e+00 0 ")
    assert text.endswith(f"{timing.number((2.0 + half) * 1e-9)} 0 1000 0 ]")


def test_timeline_edges_just_clear_of_each_other():
    slew = timing.SLEWS[2]
    half = timing.ramp(slew) / 2
    wave = timing.Timeline(1.8, 0).edge(half * (1 + HAIR), slew, 1)
    wave.edge(wave.points[-1][0] + half * (1 + HAIR), slew, 0)

    assert len(wave.points) == 5


def test_overlapping_edges_fail():
    slew = timing.SLEWS[2]
    half = timing.ramp(slew) / 2
    with pytest.raises(ValueError, match="overlaps"):
        timing.Timeline(1.8, 0).edge(half * (1 - HAIR), slew, 1)
    wave = timing.Timeline(1.8, 0).edge(1.0, slew, 1)
    with pytest.raises(ValueError, match="overlaps"):
        wave.edge(wave.points[-1][0] + half * (1 - HAIR), slew, 0)


def test_edge_must_change_the_level():
    with pytest.raises(ValueError, match="must change the level"):
        timing.Timeline(1.8, 1).edge(1.0, timing.SLEWS[0], 1)


# delay tables

def delay(sense, i, j):
    return (0.1 if sense == "r" else 0.2) + 0.01 * i + 0.001 * j


def transition(sense, i, j):
    return (0.05 if sense == "r" else 0.06) + 0.01 * i + 0.001 * j


def output_energy(sense, i):
    return (20.0 if sense == "r" else 10.0) + i


def delay_values(vdd):
    values = {}
    for i, j in product(range(len(timing.SLEWS)), range(len(timing.LOADS))):
        for sense, before, after in (("r", 0.0, vdd), ("f", vdd, 0.0)):
            tag = f"{sense}{i}_{j}"
            values[f"ck_{tag}"] = 1e-9
            values[f"q_{tag}"] = 1e-9 + delay(sense, i, j) * 1e-9
            values[f"q20_{tag}"] = 1.05e-9
            values[f"q80_{tag}"] = 1.05e-9 + transition(sense, i, j) * 1e-9
            values[f"e_{tag}"] = output_energy(sense, i)
            values[f"qs_{tag}"] = after
            values[f"q0_{tag}"] = before
    return values


def test_read_delays(corner):
    tables = timing.read_delays(listed(delay_values(corner.vdd)), corner, "delays")

    last_slew, last_load = len(timing.SLEWS) - 1, len(timing.LOADS) - 1
    assert tables["cell_rise"][1][3] == pytest.approx(delay("r", 1, 3))
    assert tables["cell_fall"][last_slew][0] == pytest.approx(delay("f", last_slew, 0))
    assert tables["rise_transition"][2][4] == pytest.approx(transition("r", 2, 4))
    assert tables["fall_transition"][0][last_load] == pytest.approx(transition("f", 0, last_load))

    # a rising output also charges its load from the supply
    load_energy = timing.LOADS[2] * 1e-12 * corner.vdd**2 * 1e15
    assert tables["energy_rise"][3][2] == pytest.approx(output_energy("r", 3) - load_energy)
    assert tables["energy_fall"][3][2] == pytest.approx(output_energy("f", 3))


@pytest.mark.parametrize("sense, direction", [("r", "rise"), ("f", "fall")])
@pytest.mark.parametrize("prefix", ["ck", "q", "q20", "q80"])
def test_output_that_never_crossed_fails(corner, sense, direction, prefix):
    values = delay_values(corner.vdd)
    values[f"{prefix}_{sense}2_3"] = -1
    with pytest.raises(SimulationError, match=f"Q did not {direction} at slew {timing.SLEWS[2]} ns"):
        timing.read_delays(listed(values), corner, "delays")


@pytest.mark.parametrize("outside", [False, True], ids=["inside", "outside"])
@pytest.mark.parametrize("side", [-1, 1], ids=["below", "above"])
@pytest.mark.parametrize("sense", ["r", "f"])
@pytest.mark.parametrize("prefix", ["qs", "q0"])
def test_output_settled_within_its_limit(corner, prefix, sense, side, outside):
    values = delay_values(corner.vdd)
    name = f"{prefix}_{sense}4_1"
    margin = timing.SETTLED * corner.vdd * (1 + HAIR if outside else 1 - HAIR)
    values[name] += side * margin

    if outside:
        with pytest.raises(SimulationError, match="Q was not settled"):
            timing.read_delays(listed(values), corner, "delays")
    else:
        timing.read_delays(listed(values), corner, "delays")


def test_missing_delay_value_fails(corner):
    values = delay_values(corner.vdd)
    del values["q80_f0_0"]
    with pytest.raises(SimulationError, match="no value printed for q80_f0_0"):
        timing.read_delays(listed(values), corner, "delays")


# input pins

PIN_ENERGY = {"clkr": 5.0, "clkf": 4.0, "dr": 3.0, "df": 2.0}
PIN_CHARGE = {"clkr": 2.0, "clkf": -1.0, "dr": 1.5, "df": -0.5}


def pin_values(vdd):
    values = {}
    for i in range(len(timing.SLEWS) + 1):
        values[f"qq{i}"] = 0.0
        for key in PIN_ENERGY:
            values[f"e_{key}{i}"] = PIN_ENERGY[key] + i
            values[f"c_{key}{i}"] = PIN_CHARGE[key] * vdd
    return values


@pytest.fixture(scope="module")
def pin_windows(cell, corner):
    """Seconds of each energy window of the pin deck, read from its measures."""
    windows = {}
    for line in timing.pin_deck(cell, corner).control:
        match = re.match(r"meas tran e_([a-z]+)(\d+)_pwr integ i\(vvpwr\) from=(\S+) to=(\S+)$", line)
        if match:
            windows[match.group(1), int(match.group(2))] = float(match.group(4)) - float(match.group(3))
    return windows


def pin_energy(key, windows, leakage):
    return [PIN_ENERGY[key] + i - leakage * windows[key, i] * 1e15 for i in range(len(timing.SLEWS))]


def test_read_pins(corner, pin_windows):
    leakage = 50e-9
    energy, capacitance = timing.read_pins(listed(pin_values(corner.vdd)), corner, "pins", leakage)

    for key in PIN_ENERGY:
        assert energy[key] == pytest.approx(pin_energy(key, pin_windows, leakage))
    assert capacitance["clock"] == pytest.approx(
        {"rise_capacitance": 2e-3, "fall_capacitance": 1e-3, "capacitance": 1.5e-3}
    )
    assert capacitance["data"] == pytest.approx(
        {"rise_capacitance": 1.5e-3, "fall_capacitance": 0.5e-3, "capacitance": 1e-3}
    )


@pytest.mark.parametrize("outside", [False, True], ids=["inside", "outside"])
def test_output_still_during_pin_runs(corner, outside):
    values = pin_values(corner.vdd)
    values["qq3"] = timing.SETTLED * corner.vdd * (1 + HAIR if outside else 1 - HAIR)

    if outside:
        with pytest.raises(SimulationError, match="the output moved"):
            timing.read_pins(listed(values), corner, "pins", 0.0)
    else:
        timing.read_pins(listed(values), corner, "pins", 0.0)


@pytest.mark.parametrize(
    "key, pin",
    [("clkr", "clock"), ("clkf", "clock"), ("dr", "data"), ("df", "data")],
)
def test_pin_without_charge_fails(corner, key, pin):
    values = pin_values(corner.vdd)
    values[f"c_{key}{len(timing.SLEWS)}"] = 0.0
    with pytest.raises(SimulationError, match=f"the {pin} pin took no charge"):
        timing.read_pins(listed(values), corner, "pins", 0.0)


# setup, hold and pulse width

def constraint_offset(name):
    kind, direction, i, j = name[0], name[1], int(name[2]), int(name[3])
    offset = 0.05 + 0.02 * i - 0.01 * j + (0.003 if direction == "r" else 0.0)
    return offset if kind == "s" else -offset


@pytest.fixture(scope="module")
def constraint_searches(cell, corner):
    searches = []
    for kind in ("setup", "hold"):
        searches += timing.constraint_deck(cell, corner, kind)[1]
    return searches


def constraint_values(searches):
    values = {}
    for name, *_ in searches:
        values[f"d0_{name}"] = 1e-10
        values[f"{name}_straddle"] = 1.0
        values[name] = constraint_offset(name) * 1e-9
    return values


def test_read_constraints(constraint_searches):
    tables = timing.read_constraints(listed(constraint_values(constraint_searches)), constraint_searches, "constraints")

    assert sorted(tables) == ["hold_fall", "hold_rise", "setup_fall", "setup_rise"]
    for name, kind, direction, i, j in constraint_searches:
        assert tables[f"{kind}_{direction}"][i][j] == pytest.approx(constraint_offset(name))


@pytest.mark.parametrize("reference, fails", [(0.0, True), (1e-15, False)], ids=["zero", "positive"])
def test_constraint_needs_a_reference_delay(constraint_searches, reference, fails):
    values = constraint_values(constraint_searches)
    name = constraint_searches[-1][0]
    values[f"d0_{name}"] = reference

    if fails:
        with pytest.raises(SimulationError, match=f"no reference clock-to-output delay for {name}"):
            timing.read_constraints(listed(values), constraint_searches, "constraints")
    else:
        timing.read_constraints(listed(values), constraint_searches, "constraints")


def test_constraint_without_straddle_fails(constraint_searches):
    values = constraint_values(constraint_searches)
    name = constraint_searches[1][0]
    values[f"{name}_straddle"] = 0.0
    with pytest.raises(SimulationError, match=f"the bracket of {name} does not straddle"):
        timing.read_constraints(listed(values), constraint_searches, "constraints")


WIDTHS = {"high": [0.21, 0.62], "low": [0.33, 0.47]}


@pytest.fixture(scope="module")
def pulse_searches(cell, corner):
    return timing.pulse_deck(cell, corner)[1]


def pulse_values(searches, widths, narrowest=()):
    values = {}
    for name, level, i in searches:
        values[f"d0_{name}"] = 1e-10
        values[f"pass_lo_{name}"] = 1.0 if name in narrowest else 0.0
        values[f"{name}_straddle"] = 0.0 if name in narrowest else 1.0
        values[name] = widths[level][i] * 1e-9
    return values


@pytest.mark.parametrize(
    "widths",
    [WIDTHS, {"high": WIDTHS["low"], "low": WIDTHS["high"]}],
    ids=["high narrower", "low narrower"],
)
def test_read_pulses(pulse_searches, widths):
    found = timing.read_pulses(listed(pulse_values(pulse_searches, widths)), pulse_searches, "pulses")

    for level in widths:
        assert found[level] == pytest.approx(widths[level])


@pytest.mark.parametrize("wider", ["r", "f"])
def test_pulse_takes_the_wider_of_the_two_data_edges(pulse_searches, wider):
    values = pulse_values(pulse_searches, WIDTHS)
    for name, level, i in pulse_searches:
        if name[2] == wider:
            values[name] = (WIDTHS[level][i] + 0.05) * 1e-9
    found = timing.read_pulses(listed(values), pulse_searches, "pulses")
    for level in WIDTHS:
        assert found[level] == pytest.approx([width + 0.05 for width in WIDTHS[level]])


def test_pulse_searches_cover_both_data_edges(pulse_searches):
    names = {name for name, _, _ in pulse_searches}
    assert {"whr0", "whf0", "wlr1", "wlf1"} <= names and len(names) == 4 * len(timing.PULSE_SLEWS)


def test_narrowest_pulse_that_passes(pulse_searches):
    narrowest = [name for name, level, i in pulse_searches if (level, i) == ("low", 1)]
    found = timing.read_pulses(listed(pulse_values(pulse_searches, WIDTHS, narrowest)), pulse_searches, "pulses")

    assert found["high"] == pytest.approx(WIDTHS["high"])
    assert found["low"] == pytest.approx([WIDTHS["low"][0], timing.pulse_bracket(timing.PULSE_SLEWS[1], 1.0)[0]])


@pytest.mark.parametrize("reference, fails", [(0.0, True), (1e-15, False)], ids=["zero", "positive"])
def test_pulse_needs_a_reference_delay(pulse_searches, reference, fails):
    values = pulse_values(pulse_searches, WIDTHS)
    name = pulse_searches[-1][0]
    values[f"d0_{name}"] = reference

    if fails:
        with pytest.raises(SimulationError, match="no reference delay for the"):
            timing.read_pulses(listed(values), pulse_searches, "pulses")
    else:
        timing.read_pulses(listed(values), pulse_searches, "pulses")


def test_pulse_without_straddle_fails(pulse_searches):
    values = pulse_values(pulse_searches, WIDTHS)
    name = pulse_searches[0][0]
    values[f"{name}_straddle"] = 0.0
    with pytest.raises(SimulationError, match=f"the bracket of {name} does not straddle"):
        timing.read_pulses(listed(values), pulse_searches, "pulses")


# leakage

def leakage_values(vdd, leakage):
    values = {}
    for k, (clock, data, out) in enumerate(STATES):
        values[f"leak{k}"] = leakage[k]
        values[f"qlevel{k}"] = out * vdd
    return values


def test_read_leakage(cell, corner):
    leakage = [10.0 + k for k in range(len(STATES))]
    entries = timing.read_leakage(listed(leakage_values(corner.vdd, leakage)), cell, corner, "leakage")

    assert [entry["value"] for entry in entries] == leakage
    assert len({entry["when"] for entry in entries}) == len(STATES)
    for entry, (clock, data, out) in zip(entries, STATES):
        pins = (cell.clock, cell.data, cell.output)
        expected = [("" if level else "!") + port for port, level in zip(pins, (clock, data, out))]
        assert entry["when"] == "&".join(expected)


@pytest.mark.parametrize("outside", [False, True], ids=["inside", "outside"])
@pytest.mark.parametrize("level", [0, 1])
def test_leakage_state_holds_q(cell, corner, level, outside):
    values = leakage_values(corner.vdd, [10.0] * len(STATES))
    k = next(k for k, (clock, data, out) in enumerate(STATES) if out == level)
    margin = timing.SETTLED * corner.vdd * (1 + HAIR if outside else 1 - HAIR)
    values[f"qlevel{k}"] += margin if level == 0 else -margin

    if outside:
        with pytest.raises(SimulationError, match=f"state {k} did not hold Q at {level}"):
            timing.read_leakage(listed(values), cell, corner, "leakage")
    else:
        timing.read_leakage(listed(values), cell, corner, "leakage")


@pytest.mark.parametrize("leak", [0.0, -1.0, math.nan, math.inf])
def test_leakage_must_be_positive_and_finite(cell, corner, leak):
    values = leakage_values(corner.vdd, [10.0] * len(STATES))
    values["leak5"] = leak
    with pytest.raises(SimulationError, match="leakage of state 5 is|no finite value for leak5"):
        timing.read_leakage(listed(values), cell, corner, "leakage")


def test_least_leakage_is_accepted(cell, corner):
    values = leakage_values(corner.vdd, [10.0] * len(STATES))
    values["leak5"] = 1e-12
    assert timing.read_leakage(listed(values), cell, corner, "leakage")[5]["value"] == 1e-12


def write_states(folder, source="char_state.nodes", count=len(STATES)):
    folder.mkdir(parents=True, exist_ok=True)
    for k in range(count):
        shutil.copyfile(CASES / source, folder / f"state{k}.nodes")


def test_leakage_deck_starts_from_the_written_states(tmp_path, cell, corner):
    write_states(tmp_path)
    deck = timing.leakage_deck(cell, corner, tmp_path).splitlines()

    last = len(STATES) - 1
    assert deck[0] == f"* leakage of {CELL_NAME} at {corner.name}"
    assert ".nodeset v(xs0.m1)=1.79" in deck
    assert f".nodeset v(xs{last}.s1)=0.004" in deck
    assert f".nodeset v(q{last})=1.8" in deck
    assert not [line for line in deck if line.startswith(".nodeset v(clk") or line.startswith(".nodeset v(d")]
    assert f"print leak{last}" in deck
    assert f"print qlevel{last}" in deck


def test_leakage_deck_without_node_voltages_fails(tmp_path, cell, corner):
    write_states(tmp_path)
    (tmp_path / "state3.nodes").unlink()
    with pytest.raises(SimulationError, match="state3.nodes were not written"):
        timing.leakage_deck(cell, corner, tmp_path)


def test_leakage_deck_without_cell_nodes_fails(tmp_path, cell, corner):
    write_states(tmp_path, "char_foreign.nodes")
    with pytest.raises(SimulationError, match="state0.nodes holds no node voltage of the cell"):
        timing.leakage_deck(cell, corner, tmp_path)


# area

@pytest.mark.parametrize("name, expected", [(CELL_NAME, CELL_AREA), ("rr_dfxtp_tg_1_wide", 9.2 * 2.72)])
def test_area_from_lef(name, expected):
    assert char.area(CELL_LEF, name) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("name", ["rr_bare_1", "rr_nokit_1", "rr_dfxtp"], ids=["no size", "absent", "prefix"])
def test_lef_without_the_size_fails(name):
    with pytest.raises(SimulationError, match=f"gives no SIZE for {name}"):
        char.area(CELL_LEF, name)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        char.area(tmp_path / "missing.lef", CELL_NAME)


# liberty record

def small_figures(rise_transition, fall_transition):
    return {
        "delays": {
            "cell_rise": [[0.1, 0.2], [0.3, 0.4]],
            "cell_fall": [[0.15, 0.25], [0.35, 0.45]],
            "rise_transition": rise_transition,
            "fall_transition": fall_transition,
            "energy_rise": [[30.0, 40.0], [50.0, 60.0]],
            "energy_fall": [[20.0, 25.0], [35.0, 45.0]],
        },
        "energy": {"clkr": [5.0, 7.0], "clkf": [4.0, 6.0], "dr": [3.0, 3.5], "df": [2.0, 2.5]},
        "capacitance": {
            "clock": {"rise_capacitance": 2e-3, "fall_capacitance": 1e-3, "capacitance": 1.5e-3},
            "data": {"rise_capacitance": 1.5e-3, "fall_capacitance": 0.5e-3, "capacitance": 1e-3},
        },
        "constraints": {
            "setup_rise": [[0.05, 0.04], [0.07, 0.06]],
            "setup_fall": [[0.06, 0.05], [0.08, 0.07]],
            "hold_rise": [[-0.02, -0.03], [-0.01, -0.02]],
            "hold_fall": [[-0.03, -0.04], [-0.02, -0.03]],
        },
        "widths": WIDTHS,
        "leakage": [{"when": "!CLK&!D&!Q", "value": 12.0}],
        "cpu_seconds": 12.345,
    }


LIMIT = char.OUTPUT_MAX_TRANSITION


@pytest.mark.parametrize(
    "rise_transition, fall_transition, expected",
    [
        ([[0.5, LIMIT + 0.5]], [[0.4, 1.0]], 0.002 + (LIMIT - 0.5) / LIMIT * 0.006),
        ([[0.4, 1.0]], [[0.5, LIMIT + 0.5]], 0.002 + (LIMIT - 0.5) / LIMIT * 0.006),
        ([[0.5, LIMIT * (1 - HAIR)]], [[0.4, 1.0]], 0.008),
        ([[0.5, LIMIT]], [[0.4, 1.0]], 0.008),
    ],
    ids=["slower rising", "slower falling", "just inside", "at the limit"],
)
def test_max_capacitance_where_the_slower_edge_reaches_the_limit(rise_transition, fall_transition, expected):
    delays = {"rise_transition": rise_transition, "fall_transition": fall_transition}
    assert char.max_capacitance(delays, [0.002, 0.008], LIMIT) == pytest.approx(expected)


def test_max_capacitance_fails_when_the_least_load_is_too_slow():
    delays = {"rise_transition": [[LIMIT, LIMIT + 1]], "fall_transition": [[0.1, 0.2]]}
    with pytest.raises(SimulationError, match="already reaches"):
        char.max_capacitance(delays, [0.002, 0.008], LIMIT)


def test_max_capacitance_needs_matching_loads():
    delays = {"rise_transition": [[0.1, 0.2]], "fall_transition": [[0.1, 0.2]]}
    with pytest.raises(SimulationError, match="do not match"):
        char.max_capacitance(delays, [0.002, 0.008, 0.032], LIMIT)


def test_liberty_record(cell, corner, monkeypatch):
    monkeypatch.setattr(timing, "LOADS", [0.002, 0.008])
    figures = small_figures([[0.05, 0.09], [0.07, 0.06]], [[0.04, 0.08], [0.05, 0.06]])
    record = char.liberty_record(cell, corner, figures, CELL_AREA)

    assert record["cell"] == CELL_NAME
    assert record["corner"] == {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    assert record["pins"]["CLK"]["clock"] is True
    assert record["pins"]["CLK"]["capacitance"] == 1.5e-3
    assert record["pins"]["D"]["internal_power"]["fall_power"] == pytest.approx([2e-3, 2.5e-3])
    assert record["pins"]["Q"]["max_capacitance"] == timing.LOADS[-1]

    # output energy is counted beyond the clock edge with Q still
    arc = record["arcs"][0]
    assert [pytest.approx(row) for row in arc["rise_power"]] == [[25e-3, 35e-3], [43e-3, 53e-3]]
    assert [pytest.approx(row) for row in arc["fall_power"]] == [[15e-3, 20e-3], [28e-3, 38e-3]]

    kinds = {entry["timing_type"]: entry for entry in record["constraints"]}
    assert kinds["setup_rising"]["fall_constraint"] == figures["constraints"]["setup_fall"]
    assert kinds["hold_rising"]["rise_constraint"] == figures["constraints"]["hold_rise"]
    assert kinds["min_pulse_width"]["rise_constraint"] == figures["widths"]["high"]
    assert kinds["min_pulse_width"]["fall_constraint"] == figures["widths"]["low"]
    assert record["cpu_seconds"] == 12.3


# the command

def canned_answers(folder, corner, leakage, pulse_searches, constraint_searches):
    """Output of the main, constraints and leakage runs, for char_canned_ngspice.sh."""
    vdd = corner.vdd
    main = {**delay_values(vdd), **pin_values(vdd), **pulse_values(pulse_searches, WIDTHS)}

    for name in ("main", "constraints", "leakage"):
        (folder / name).mkdir(parents=True)
    (folder / "main" / "stdout").write_text(printed(main))
    write_states(folder / "main")
    (folder / "constraints" / "stdout").write_text(printed(constraint_values(constraint_searches)))
    (folder / "constraints" / "stderr").write_text("Error: measure  dlyv  when(WHEN) : out of interval\n")
    (folder / "leakage" / "stdout").write_text(printed(leakage_values(vdd, leakage)))


def command(tmp_path, cell_name=CELL_NAME, corner=TT, netlist=SCHEMATIC, schematic=SCHEMATIC, lef=CELL_LEF):
    return [
        cell_name,
        "--corner",
        corner,
        "--netlist",
        str(netlist),
        "--schematic",
        str(schematic),
        "--lef",
        str(lef),
        "--run-dir",
        str(tmp_path / "run"),
        "--out",
        str(tmp_path / "out" / f"{cell_name}.json"),
    ]


@pytest.fixture
def answered(tmp_path, monkeypatch, corner, pulse_searches, constraint_searches, fake_ngspice):
    """Fill the canned ngspice's answers with the given leakage of each state."""

    def answer(leakage):
        canned_answers(tmp_path / "answers", corner, leakage, pulse_searches, constraint_searches)
        monkeypatch.setenv("CHAR_ANSWERS", str(tmp_path / "answers"))
        fake_ngspice("char_canned_ngspice.sh")
        return tmp_path / "answers"

    return answer


@pytest.mark.parametrize("worst", ["first", "last"])
def test_main_writes_the_record(tmp_path, capsys, corner, answered, pin_windows, constraint_searches, worst):
    leakage = [100.0] * len(STATES)
    leakage[0 if worst == "first" else -1] = 900.0
    answered(leakage)

    assert char.main(command(tmp_path)) == 0
    assert capsys.readouterr().out.startswith(f"char {CELL_NAME} {TT}: ")
    record = json.loads((tmp_path / "out" / f"{CELL_NAME}.json").read_text())

    assert record["area"] == pytest.approx(CELL_AREA, abs=1e-4)
    assert [entry["value"] for entry in record["leakage"]] == leakage
    assert record["pins"]["Q"]["max_transition"] == char.OUTPUT_MAX_TRANSITION
    assert record["pins"]["CLK"]["max_transition"] == char.INPUT_MAX_TRANSITION

    # the input pins' own energy is net of the mean leakage over the window
    clock_energy = pin_energy("clkr", pin_windows, statistics.mean(leakage) * 1e-9)
    assert record["pins"]["CLK"]["internal_power"]["rise_power"] == pytest.approx(
        [value * 1e-3 for value in clock_energy], rel=1e-6
    )
    arc = record["arcs"][0]
    assert arc["fall_power"][1][2] == pytest.approx((output_energy("f", 1) - clock_energy[1]) * 1e-3, rel=1e-6)

    constraints = {entry["timing_type"]: entry for entry in record["constraints"]}
    assert constraints["min_pulse_width"]["rise_constraint"] == pytest.approx(WIDTHS["high"])
    assert constraints["min_pulse_width"]["fall_constraint"] == pytest.approx(WIDTHS["low"])
    for name, kind, direction, i, j in constraint_searches:
        table = constraints[f"{kind}_rising"][f"{direction}_constraint"]
        assert table[i][j] == pytest.approx(constraint_offset(name))

    leakage_deck = (tmp_path / "run" / "leakage" / "leakage.sp").read_text()
    assert ".nodeset v(xs0.m1)=1.79" in leakage_deck


def test_main_with_failing_ngspice(tmp_path, monkeypatch, capsys, fake_ngspice):
    fake_ngspice("char_erring_ngspice.sh")

    assert char.main(command(tmp_path)) == 1
    assert "char: ngspice reported errors" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_main_with_unanswered_deck(tmp_path, capsys, answered):
    answers = answered([100.0] * len(STATES))
    (answers / "leakage" / "stdout").unlink()

    assert char.main(command(tmp_path)) == 1
    assert "char: ngspice exited with 1" in capsys.readouterr().err


@pytest.mark.parametrize(
    "change, message",
    [
        ({"corner": "nokit_025C_1v80"}, "corner nokit_025C_1v80 is not in"),
        ({"netlist": CASES / "missing.spice"}, "netlist .* not found"),
        ({"cell_name": "rr_nokit_1"}, "has no subcircuit rr_nokit_1"),
        ({"cell_name": "good_inv", "schematic": CASES / "good.cdl"}, "good_inv has no port CLK D Q"),
        ({"lef": CASES / "missing.lef"}, "LEF .* not found"),
    ],
    ids=["corner", "netlist", "cell", "ports", "lef"],
)
def test_main_rejects_bad_inputs(tmp_path, monkeypatch, capsys, change, message):
    monkeypatch.setenv("PATH", str(tmp_path))

    assert char.main(command(tmp_path, **change)) == 1
    error = capsys.readouterr().err
    assert error.startswith("char: ")
    assert re.search(message, error)
    assert not (tmp_path / "out").exists()


def test_main_with_lef_lacking_the_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    lef = tmp_path / "other.lef"
    lef.write_text(CELL_LEF.read_text().replace(f"{CELL_NAME}\n", "rr_nokit_1\n"))

    assert char.main(command(tmp_path, lef=lef)) == 1
    assert f"gives no SIZE for {CELL_NAME}" in capsys.readouterr().err


# cells of several stages

SYNC2_NAME = "rr_sync2_1"
SYNC2_SCHEMATIC = ROOT / "cells" / SYNC2_NAME / f"{SYNC2_NAME}.cdl"
SYNC2_LEF = CASES / "char_sync2_1.lef"
SYNC2_AREA = 12.88 * 2.72


@pytest.fixture(scope="module")
def sync2():
    ports, stages = char.read_schematic(SYNC2_SCHEMATIC, SYNC2_NAME)
    return timing.Cell(SYNC2_NAME, SYNC2_SCHEMATIC, ports, stages=stages)


@pytest.mark.parametrize("name, stages", [("rr_dfxtp_tg_1", 1), ("rr_sync2_1", 2), ("rr_sync3_1", 3)])
def test_stage_count_from_the_schematic(name, stages):
    ports, found = char.read_schematic(ROOT / "cells" / name / f"{name}.cdl", name)
    assert found == stages
    assert ports == ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")


def renamed_schematic(tmp_path, *pairs):
    text = SYNC2_SCHEMATIC.read_text()
    for old, new in pairs:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "rr_sync2_1.cdl"
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "pairs, message",
    [
        ((("stage1_q", "stage2_q"),), "names the stage nodes stage2_q, not stage1_q onwards"),
        ((("stage1_q", "stage0_q"),), "names the stage nodes stage0_q, not stage1_q onwards"),
        ((("XMNMF1 mb1", "XMNMF1 stage3_q"),), "names the stage nodes stage1_q stage3_q, not"),
        ((("CLK D VGND", "CLK D stage1_q VGND"),), "has a stage node among its ports"),
    ],
    ids=["no first stage", "stage zero", "gap", "port"],
)
def test_garbled_stage_nodes_fail(tmp_path, pairs, message):
    with pytest.raises(SimulationError, match=message):
        char.read_schematic(renamed_schematic(tmp_path, *pairs), SYNC2_NAME)


def test_schematic_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SimulationError, match="schematic .*absent.cdl not found"):
        char.read_schematic(tmp_path / "absent.cdl", SYNC2_NAME)
    with pytest.raises(SimulationError, match="schematic .*garbled.cdl:4: XMP: expected four terminals"):
        char.read_schematic(CASES / "garbled.cdl", "garbled")
    with pytest.raises(SimulationError, match="has no subcircuit rr_sync2_1"):
        char.read_schematic(CASES / "good.cdl", SYNC2_NAME)


def test_probes_of_each_stage(sync2, cell):
    assert sync2.internal_nodes() == ["stage1_q"]
    assert sync2.probe(1) == ("xdut.stage1_q", True)
    assert sync2.probe(2) == ("q", False)
    assert cell.probe(1) == ("q", False)
    with pytest.raises(ValueError, match="has no stage 3"):
        sync2.probe(3)


def test_node_looked_up_in_the_cell_only(tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(
        "* extracted\n.subckt other A Y\nR0 stage2_q y 1\n.ends\n"
        ".subckt rr_sync2_1 CLK D VGND VNB VPB VPWR Q\n"
        "X0 stage1_q__a_992_269t0 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n"
        "* stage3_q in a comment\nRw7 STAGE1_Q stage1_q__a_992_269t0 12.5\n.ends\n"
    )
    assert char.has_node(netlist, SYNC2_NAME, "stage1_q")
    assert not char.has_node(netlist, SYNC2_NAME, "stage2_q")
    assert not char.has_node(netlist, SYNC2_NAME, "stage3_q")
    assert not char.has_node(netlist, "rr_nokit_1", "stage1_q")


def pwl_points(line):
    """Time and level of each point of a pwl alter line."""
    numbers = [float(value) for value in line[line.index("= [") + 3:line.rindex("]")].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def clock_rises(line):
    """50 percent times in ns of the rising edges of a pwl alter line."""
    points = pwl_points(line)
    return [
        (start + end) / 2 * 1e9
        for (start, low), (end, high) in zip(points, points[1:])
        if low < high and end < 1000
    ]


def delay_runs(deck):
    """Clock rises, data rises and falls and measured clock windows of each run of a delay deck."""
    runs = []
    for position, line in enumerate(deck.control):
        if line.startswith("alter @vclk[pwl]"):
            points = pwl_points(deck.control[position + 1])
            edges = [(start + end) / 2 * 1e9 for (start, a), (end, b) in zip(points, points[1:]) if a != b and end < 1000]
            runs.append({"rises": clock_rises(line), "data": edges, "windows": []})
        match = re.match(r"meas tran ck_[rf]\d+_\d+ when v\(clk\)=\S+ rise=1 td=(\S+)$", line)
        if match:
            runs[-1]["windows"].append(float(match.group(1)) * 1e9)
    return runs


@pytest.mark.parametrize("stages", [1, 2, 3])
def test_each_measured_edge_follows_one_edge_a_stage(corner, stages):
    cell = timing.Cell("rr_nokit_1", SCHEMATIC, ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), stages=stages)
    runs = delay_runs(timing.delay_deck(cell, corner))

    assert len(runs) == len(timing.SLEWS) * len(timing.LOADS)
    for run in runs:
        rises, data = run["rises"], run["data"]
        assert len(rises) == stages + 2
        measured = [next(rise for rise in rises if rise > window) for window in run["windows"]]
        assert measured == rises[-2:]

        # D changes after every edge but the last, so Q takes at each measured edge the level
        # that D had stages - 1 edges before it, and every stage toggles there
        assert len(data) == stages + 1
        assert all(before < change < after for before, change, after in zip(rises, data, rises[1:]))


def test_pin_energy_windows_follow_one_edge_a_stage(sync2, cell, corner):
    for subject, stages in ((cell, 1), (sync2, 2)):
        deck = timing.pin_deck(subject, corner)
        rises = [clock_rises(line) for line in deck.control if line.startswith("alter @vclk[pwl]")]
        starts = [float(match.group(1)) * 1e9 for line in deck.control
                  if (match := re.match(r"meas tran e_clkr\d+_pwr integ i\(vvpwr\) from=(\S+) ", line))]
        assert len(rises) == len(starts) == len(timing.SLEWS) + 1
        for edges, start in zip(rises, starts):
            assert len([rise for rise in edges if rise < start]) == stages
            assert len(edges) == stages + 2


def test_deck_saves_the_stage_nodes(sync2, cell, corner):
    (save,) = [line for line in timing.Deck(sync2, corner, "delay").text().splitlines() if line.startswith("save ")]
    assert save.split()[-1] == "v(xdut.stage1_q)"
    assert "stage1_q" not in timing.Deck(cell, corner, "delay").text()


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraints_probe_stage_one_inverted(sync2, cell, corner, kind):
    for subject, node, flipped in ((sync2, "xdut.stage1_q", True), (cell, "q", False)):
        deck, searches = timing.constraint_deck(subject, corner, kind)
        text = "\n".join(deck.control)
        measures = re.findall(r"meas tran dlyv when v\((\S+)\)=0\.9 (rise|fall)=1", text)
        ends = re.findall(r"let good = \(dlyv gt 0\) and \(qend (gt|lt) ", text)
        assert {found for found, _ in measures} == {node}
        assert len(searches) == 2 * len(timing.CONSTRAINT_CLOCK_SLEWS) * len(timing.CONSTRAINT_DATA_SLEWS)

        # the first trial of each search, the reference run, is the one with D rising
        captured = {"setup": "rise", "hold": "fall"}[kind]
        expected = {"rise": "fall", "fall": "rise"}[captured] if flipped else captured
        assert measures[0][1] == expected
        assert ends[0] == ("gt" if expected == "rise" else "lt")


def test_pulse_searches_cover_every_stage(sync2, corner):
    deck, searches = timing.pulse_deck(sync2, corner)
    names = [name for name, _, _ in searches]
    assert len(names) == len(set(names)) == 2 * 4 * len(timing.PULSE_SLEWS)
    assert {"whr0_1", "wlf1_1", "whr0", "wlf1"} <= set(names)

    text = "\n".join(deck.control)
    assert len(re.findall(r"meas tran dlyv when v\(xdut\.stage1_q\)", text)) == len(re.findall(r"meas tran dlyv when v\(q\)", text))
    # the output's search runs after a full pulse more of each level than stage 1's
    rises, name = {}, None
    for line in deck.control:
        match = re.match(r"let lo_(\w+) = \d", line)
        if match:
            name = match.group(1)
        elif name and name not in rises and line.startswith("alter @vclk[pwl]"):
            fixed = line[line.index("= [") + 3:line.index("$&t2")].split()
            levels = [float(level) for level in fixed[1::2]]
            rises[name] = sum(1 for low, high in zip(levels, levels[1:]) if low < high)
    assert len(rises) == len(names)
    assert rises["whr0"] == rises["whr0_1"] + 2 == 4
    assert rises["wlf1"] == rises["wlf1_1"] + 2 == 3


@pytest.mark.parametrize("wider", ["stage 1", "output"])
def test_pulse_width_is_the_wider_stage(sync2, corner, wider):
    searches = timing.pulse_deck(sync2, corner)[1]
    values = {}
    for name, level, i in searches:
        values[f"d0_{name}"] = 1e-10
        values[f"pass_lo_{name}"] = 0.0
        values[f"{name}_straddle"] = 1.0
        stage_one = name.endswith("_1")
        values[name] = (0.3e-9 if stage_one == (wider == "stage 1") else 0.2e-9) + 0.01e-9 * i
    found = timing.read_pulses(listed(values), searches, "pulses")
    assert found["high"] == pytest.approx([0.3, 0.31])
    assert found["low"] == pytest.approx([0.3, 0.31])


def sync2_leakage_values(vdd, leakage, cell):
    values = {}
    for k, (clock, data, internal, out) in enumerate(timing.states(cell)):
        values[f"leak{k}"] = leakage[k]
        values[f"qlevel{k}"] = out * vdd
        for stage, level in enumerate(internal, start=1):
            values[f"slevel{k}_{stage}"] = level * vdd
    return values


def test_two_stage_leakage_names_the_internal_level(sync2, corner):
    states = timing.states(sync2)
    assert len(states) == 16
    leakage = [10.0 + k for k in range(len(states))]
    entries = timing.read_leakage(listed(sync2_leakage_values(corner.vdd, leakage, sync2)), sync2, corner, "leakage")

    assert [entry["value"] for entry in entries] == leakage
    assert len({(entry["when"], entry["internal"]["stage1_q"]) for entry in entries}) == 16
    for entry, (clock, data, internal, out) in zip(entries, states):
        assert entry["internal"] == {"stage1_q": internal[0]}
        assert entry["when"] == "&".join(
            ("" if level else "!") + port for port, level in zip(("CLK", "D", "Q"), (clock, data, out)))


@pytest.mark.parametrize("outside", [False, True], ids=["inside", "outside"])
@pytest.mark.parametrize("level", [0, 1])
def test_leakage_state_holds_stage_one(sync2, corner, level, outside):
    values = sync2_leakage_values(corner.vdd, [10.0] * 16, sync2)
    k = next(k for k, (_, _, internal, _) in enumerate(timing.states(sync2)) if internal == (level,))
    margin = timing.SETTLED * corner.vdd * (1 + HAIR if outside else 1 - HAIR)
    values[f"slevel{k}_1"] += margin if level == 0 else -margin

    if outside:
        with pytest.raises(SimulationError, match=f"state {k} did not hold stage1_q at {level}"):
            timing.read_leakage(listed(values), sync2, corner, "leakage")
    else:
        timing.read_leakage(listed(values), sync2, corner, "leakage")


def test_missing_stage_level_fails(sync2, corner):
    values = sync2_leakage_values(corner.vdd, [10.0] * 16, sync2)
    del values["slevel7_1"]
    with pytest.raises(SimulationError, match="no value printed for slevel7_1"):
        timing.read_leakage(listed(values), sync2, corner, "leakage")


def test_states_set_each_stage(sync2, corner):
    deck = timing.Deck(sync2, corner, "states")
    timing.add_states(deck)
    runs = [(deck.control[position], deck.control[position + 1])
            for position, line in enumerate(deck.control) if line.startswith("alter @vclk[pwl]")]
    assert len(runs) == 16

    for (clock_line, data_line), (clock, data, internal, out) in zip(runs, timing.states(sync2)):
        rises = clock_rises(clock_line)
        points = pwl_points(data_line)

        def d_at(time):
            return [level for moment, level in points if moment * 1e9 <= time][-1] / corner.vdd

        # Q takes D at the first edge, stage1_q the complement of D at the second
        assert len(rises) == 2
        assert d_at(rises[0]) == out
        assert d_at(rises[1]) == 1 - internal[0]
        assert points[-1][1] / corner.vdd == data


def test_leakage_deck_prints_the_stage_levels(tmp_path, sync2, corner):
    write_states(tmp_path, count=16)
    deck = timing.leakage_deck(sync2, corner, tmp_path).splitlines()
    assert "let slevel15_1 = v(xs15.stage1_q)" in deck
    assert "print slevel15_1" in deck


def test_two_stage_liberty_record(sync2, corner, monkeypatch):
    monkeypatch.setattr(timing, "LOADS", [0.002, 0.008])
    figures = small_figures([[0.05, 0.09], [0.07, 0.06]], [[0.04, 0.08], [0.05, 0.06]])
    record = char.liberty_record(sync2, corner, figures, SYNC2_AREA)

    assert record["stages"] == 2
    assert record["constraint_node"] == "stage1_q"
    assert record["ff"] == [
        {"state": "IQ1", "state_n": "IQ1_N", "clocked_on": "CLK", "next_state": "D"},
        {"state": "IQ2", "state_n": "IQ2_N", "clocked_on": "CLK", "next_state": "IQ1"},
    ]
    assert record["pins"]["Q"]["function"] == "IQ2"


def test_one_stage_record_keeps_the_kit_names(cell, corner, monkeypatch):
    monkeypatch.setattr(timing, "LOADS", [0.002, 0.008])
    figures = small_figures([[0.05, 0.09], [0.07, 0.06]], [[0.04, 0.08], [0.05, 0.06]])
    record = char.liberty_record(cell, corner, figures, CELL_AREA)
    assert record["ff"] == [char.FLIP_FLOP]
    assert record["pins"]["Q"]["function"] == "IQ"
    assert (record["stages"], record["constraint_node"]) == (1, "Q")


@pytest.fixture
def sync2_answered(tmp_path, monkeypatch, corner, sync2, fake_ngspice):
    """Canned answers of a two-stage run, with a hook that edits the main run's values."""

    def answer(edit=None):
        folder = tmp_path / "answers"
        pulse_searches = timing.pulse_deck(sync2, corner)[1]
        constraint_searches = timing.constraint_deck(sync2, corner, "setup")[1] + \
            timing.constraint_deck(sync2, corner, "hold")[1]
        main = {**delay_values(corner.vdd), **pin_values(corner.vdd), **pulse_values(pulse_searches, WIDTHS)}
        if edit:
            edit(main)
        for name in ("main", "constraints", "leakage"):
            (folder / name).mkdir(parents=True)
        (folder / "main" / "stdout").write_text(printed(main))
        write_states(folder / "main", count=16)
        (folder / "constraints" / "stdout").write_text(printed(constraint_values(constraint_searches)))
        (folder / "leakage" / "stdout").write_text(printed(sync2_leakage_values(corner.vdd, [20.0] * 16, sync2)))
        monkeypatch.setenv("CHAR_ANSWERS", str(folder))
        fake_ngspice("char_canned_ngspice.sh")

    return answer


def sync2_command(tmp_path):
    return command(tmp_path, cell_name=SYNC2_NAME, netlist=SYNC2_SCHEMATIC, schematic=SYNC2_SCHEMATIC, lef=SYNC2_LEF)


def test_main_writes_a_two_stage_record(tmp_path, capsys, sync2_answered):
    sync2_answered()

    assert char.main(sync2_command(tmp_path)) == 0
    assert capsys.readouterr().out.startswith(f"char {SYNC2_NAME} {TT}: ")
    record = json.loads((tmp_path / "out" / f"{SYNC2_NAME}.json").read_text())
    assert record["area"] == pytest.approx(SYNC2_AREA, abs=1e-4)
    assert [ff["state"] for ff in record["ff"]] == ["IQ1", "IQ2"]
    assert len(record["leakage"]) == 16
    assert {entry["internal"]["stage1_q"] for entry in record["leakage"]} == {0, 1}
    assert record["arcs"][0]["cell_rise"][1][3] == pytest.approx(delay("r", 1, 3))

    deck = (tmp_path / "run" / "main" / "main.sp").read_text()
    assert "v(xdut.stage1_q)" in deck
    assert "meas tran dlyv when v(xdut.stage1_q)" in (tmp_path / "run" / "constraints" / "constraints.sp").read_text()


@pytest.mark.parametrize("sense, direction, before", [("r", "rise", 0.0), ("f", "fall", 1.0)])
def test_two_stage_output_that_did_not_move_fails(tmp_path, capsys, corner, sync2_answered, sense, direction, before):
    def still(values):
        tag = f"{sense}2_1"
        for prefix in ("q", "q20", "q80"):
            values[f"{prefix}_{tag}"] = -1
        values[f"qs_{tag}"] = values[f"q0_{tag}"] = before * corner.vdd

    sync2_answered(still)
    assert char.main(sync2_command(tmp_path)) == 1
    assert f"Q did not {direction} at slew {timing.SLEWS[2]} ns, load {timing.LOADS[1]} pF" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("sense", ["r", "f"])
def test_two_stage_output_that_moved_an_edge_early_fails(tmp_path, capsys, corner, sync2_answered, sense):
    def early(values):
        tag = f"{sense}4_4"
        values[f"q0_{tag}"] = values[f"qs_{tag}"]

    sync2_answered(early)
    assert char.main(sync2_command(tmp_path)) == 1
    assert "Q was not settled at the ends of its window" in capsys.readouterr().err


def test_main_needs_the_stage_node_in_the_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    netlist = renamed_schematic(tmp_path, ("stage1_q", "a_992_269"))

    arguments = command(tmp_path, cell_name=SYNC2_NAME, netlist=netlist, schematic=SYNC2_SCHEMATIC, lef=SYNC2_LEF)
    assert char.main(arguments) == 1
    assert f"{netlist} has no node stage1_q in {SYNC2_NAME}" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("schematic", [CASES / "garbled.cdl", CASES / "absent.cdl"], ids=["garbled", "missing"])
def test_main_with_a_bad_schematic_fails(tmp_path, monkeypatch, capsys, schematic):
    monkeypatch.setenv("PATH", str(tmp_path))
    arguments = command(tmp_path, cell_name=SYNC2_NAME, netlist=SYNC2_SCHEMATIC, schematic=schematic, lef=SYNC2_LEF)
    assert char.main(arguments) == 1
    assert capsys.readouterr().err.startswith("char: schematic ")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("scale", sorted(timing.PHASE_SCALE.values()))
def test_high_phase_grows_with_each_stage(scale):
    one = timing.delay_phases(0.15, 0.008, scale)
    assert timing.delay_phases(0.15, 0.008, scale, 1) == one
    assert one[0] == pytest.approx(timing.ramp(0.15) / 2 + scale * (0.4 + 25 * 0.008))
    for stages in (2, 3):
        high, low = timing.delay_phases(0.15, 0.008, scale, stages)
        assert high - one[0] == pytest.approx(0.2 * scale * (stages - 1))
        assert low == one[1]
