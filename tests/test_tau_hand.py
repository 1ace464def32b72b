import json
import math
import re
from pathlib import Path

import pytest

from resolve_row.char import spice
from resolve_row.char.spice import SimulationError
from resolve_row.tau import bench, hand

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TT = "tt_025C_1v80"
CELL = "rr_dfxtp_tg_1"
LOOP_CELL = CASES / "tau_hand_cell.spice"

# simulated tau of the extracted rr_dfxtp_tg_1 at tt, which the hand figure must
# match within a factor of 1.5
SIMULATED_PS = {"master": 74.0, "slave": 66.0}
AGREEMENT = 1.5

# what tau_hand_canned_ngspice.sh prints for the master loop
MASTER = {
    "master_crossings": 1.0,
    "master_v0": 0.7896724,
    "master_v1": 0.7614398,
    "master_i1_up": -9.139444757e-08,
    "master_i1_down": 9.0976337574e-08,
    "master_i0_up": -6.920564122e-08,
    "master_i0_down": 7.0034977817e-08,
    "master_q0": -2.454721013e-05,
    "master_q1": -4.024432404e-05,
}


def listed(values):
    return {name: [value] for name, value in values.items()}


@pytest.fixture(scope="module")
def corner():
    return spice.corner(TT)


# the formula

def test_symmetric_loop_is_c_over_g():
    tau = hand.loop_tau(5e-15, 5e-15, 80e-6, 80e-6)

    assert tau == pytest.approx(62.5e-12)
    assert tau == pytest.approx(2 * 5e-15 / (80e-6 + 80e-6))


def test_asymmetric_loop():
    # sqrt(4 fF 9 fF / (100 uS 25 uS)) = sqrt(36 / 2500) ns
    assert hand.loop_tau(4e-15, 9e-15, 100e-6, 25e-6) == pytest.approx(120e-12)
    assert hand.loop_tau(9e-15, 4e-15, 25e-6, 100e-6) == pytest.approx(120e-12)


INPUTS = (4e-15, 9e-15, 100e-6, 25e-6)
NAMES = ("c0", "c1", "g_fwd", "g_fb")


@pytest.mark.parametrize("position", range(4), ids=NAMES)
@pytest.mark.parametrize("value", [0.0, -1e-18, math.nan, math.inf, -math.inf])
def test_input_past_its_limit_fails(position, value):
    inputs = list(INPUTS)
    inputs[position] = value
    with pytest.raises(ValueError, match=f"^{NAMES[position]} is"):
        hand.loop_tau(*inputs)


@pytest.mark.parametrize("position", range(4), ids=NAMES)
def test_small_input_passes(position):
    inputs = list(INPUTS)
    inputs[position] = 1e-18
    c0, c1, g_fwd, g_fb = inputs
    assert hand.loop_tau(*inputs) == pytest.approx(math.sqrt(c0 * c1 / (g_fwd * g_fb)))


def test_tau_beyond_a_float_fails():
    with pytest.raises(ValueError, match="out of range"):
        hand.loop_tau(1e300, 1e300, 1e-300, 1e-300)


# the netlist copy

def test_copy_adds_the_loop_nodes_as_ports():
    original = LOOP_CELL.read_text().splitlines()
    copy = hand.loop_netlist(bench.flop(CELL, LOOP_CELL)).splitlines()

    assert copy[1] == ".subckt rr_dfxtp_tg_1 CLK D VGND VNB VPB VPWR Q m mb s sb"
    assert copy[0] == original[0]
    assert copy[2:] == original[3:]


@pytest.mark.parametrize(
    "old, new, message",
    [
        (".subckt rr_dfxtp_tg_1", ".subckt rr_dfxtp_tg_2", "holds 0 subcircuits rr_dfxtp_tg_1"),
        ("+ VPWR Q", "+ Q VPWR", "ports of rr_dfxtp_tg_1 are CLK D VGND VNB VPB Q VPWR"),
        ("+ VPWR Q", "+ VPWR", "ports of rr_dfxtp_tg_1 are CLK D VGND VNB VPB VPWR,"),
        (" sb ", " sbx ", "has no node sb$"),
        (".ends", "", "has no .ends"),
    ],
    ids=["name", "order", "count", "node", "ends"],
)
def test_faulty_netlist_fails(tmp_path, old, new, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(LOOP_CELL.read_text().replace(old, new))
    with pytest.raises(SimulationError, match=message):
        hand.loop_netlist(bench.flop(CELL, netlist))


def test_second_subcircuit_of_the_same_name_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(LOOP_CELL.read_text() * 2)
    with pytest.raises(SimulationError, match="holds 2 subcircuits"):
        hand.loop_netlist(bench.flop(CELL, netlist))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        hand.loop_netlist(bench.flop(CELL, tmp_path / "cell.spice"))


# reading the printed values

def test_read_loop_worked_numbers(corner):
    parts = hand.read_loop(listed(MASTER), "master", corner)

    assert parts["balance_v"] == (0.7896724, 0.7614398)
    assert parts["g_fwd_us"] == pytest.approx((9.139444757e-08 + 9.0976337574e-08) / 2e-3 * 1e6)
    assert parts["g_fb_us"] == pytest.approx(69.6203095)
    assert parts["c0_ff"] == pytest.approx(2.454721013e-05 / (2 * math.pi * 1e9) * 1e15)
    assert parts["c1_ff"] == pytest.approx(6.405083)
    assert parts["tau_ps"] == pytest.approx(math.sqrt(3.906810 * 6.405083 / (91.185393 * 69.620310)) * 1e3, rel=1e-6)


@pytest.mark.parametrize("crossings", [0.0, 2.0, 3.0])
def test_loop_without_a_single_balance_fails(corner, crossings):
    values = dict(MASTER, master_crossings=crossings)
    with pytest.raises(SimulationError, match=f"changes sign {crossings:g} times"):
        hand.read_loop(listed(values), "master", corner)


@pytest.mark.parametrize("name", sorted(MASTER))
def test_missing_value_fails(corner, name):
    values = dict(MASTER)
    del values[name]
    with pytest.raises(SimulationError, match=f"no value printed for {name}"):
        hand.read_loop(listed(values), "master", corner)


@pytest.mark.parametrize("name", sorted(MASTER))
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_value_that_is_not_finite_fails(corner, name, value):
    values = dict(MASTER, **{name: value})
    with pytest.raises(SimulationError, match=f"no finite value for {name}"):
        hand.read_loop(listed(values), "master", corner)


@pytest.mark.parametrize("name", ["master_v0", "master_v1"])
@pytest.mark.parametrize("voltage", [0.0, -1e-6, 1.8, 1.8 + 1e-6])
def test_balance_outside_the_supply_fails(corner, name, voltage):
    values = dict(MASTER, **{name: voltage})
    with pytest.raises(SimulationError, match="outside the supply"):
        hand.read_loop(listed(values), "master", corner)


@pytest.mark.parametrize(
    "changed, part",
    [
        ({"master_i1_up": 9.0976337574e-08, "master_i1_down": -9.139444757e-08}, "g_fwd"),
        ({"master_i0_up": 7.0e-08, "master_i0_down": 7.0e-08}, "g_fb"),
        ({"master_q0": 2.454721013e-05}, "c0"),
        ({"master_q1": 0.0}, "c1"),
    ],
    ids=["g_fwd reversed", "g_fb flat", "c0 negative", "c1 zero"],
)
def test_part_that_is_not_positive_fails(corner, changed, part):
    values = dict(MASTER, **changed)
    with pytest.raises(SimulationError, match=f"master loop: {part} is"):
        hand.read_loop(listed(values), "master", corner)


# runs on a fake ngspice

def test_canned_run(tmp_path, fake_ngspice, corner):
    fake_ngspice("tau_hand_canned_ngspice.sh")
    result = hand.hand_tau(bench.flop(CELL, LOOP_CELL), corner, tmp_path / "run")

    assert result["master"]["tau_ps"] == pytest.approx(62.783, abs=1e-3)
    assert result["slave"]["tau_ps"] == pytest.approx(58.651, abs=1e-3)
    assert result["slave"]["balance_v"] == (0.7966059, 0.7612167)
    assert result["cpu_seconds"] >= 0

    deck = (tmp_path / "run" / "hand.sp").read_text()
    copy = tmp_path / "run" / f"{CELL}.loops.spice"
    assert deck.startswith(f"* hand tau of {CELL} at {TT}")
    assert f".include {copy}" in deck
    assert "xdut clk 0 0 0 vdd vdd q m mb s sb rr_dfxtp_tg_1" in deck
    assert deck.index("alter vclk dc = 1.8") < deck.index("dc vhold_m ") < deck.index("alter vclk dc = 0")
    assert deck.index("alter vclk dc = 0") < deck.index("dc vhold_s ")
    assert copy.read_text() == hand.loop_netlist(bench.flop(CELL, LOOP_CELL))


@pytest.mark.parametrize(
    "script, message",
    [
        ("tau_hand_garbled_ngspice.sh", "unparsed value line: master_v0 = 7.89.67240000e-01"),
        ("tau_hand_silent_ngspice.sh", "master loop: no value printed for master_crossings"),
        ("tau_hand_erring_ngspice.sh", "no such vector coarse_"),
    ],
)
def test_failing_ngspice_fails(tmp_path, fake_ngspice, corner, script, message):
    fake_ngspice(script)
    with pytest.raises(SimulationError, match=message):
        hand.hand_tau(bench.flop(CELL, LOOP_CELL), corner, tmp_path / "run")


# command line

def arguments(tmp_path, cell=CELL, corner=TT, netlist=LOOP_CELL):
    return [cell, "--corner", corner, "--netlist", str(netlist), "--run-dir", str(tmp_path / "run"), "--out", str(tmp_path / "hand.json")]


def test_command_line_writes_the_record(tmp_path, fake_ngspice, capsys):
    fake_ngspice("tau_hand_canned_ngspice.sh")
    assert hand.main(arguments(tmp_path)) == 0

    record = json.loads((tmp_path / "hand.json").read_text())
    assert record["cell"] == CELL
    assert record["corner"] == TT
    assert record["master"]["balance_v"] == [0.7896724, 0.7614398]
    assert record["slave"]["tau_ps"] == pytest.approx(58.651, abs=1e-3)
    assert "tau 62.8 ps" in capsys.readouterr().out


@pytest.mark.parametrize(
    "change, message",
    [
        ({"cell": "nokit_dfxtp_1"}, "no loop nodes are known for nokit_dfxtp_1"),
        ({"corner": "nokit_025C_1v80"}, "corner nokit_025C_1v80 is not in"),
        ({"netlist": CASES / "tau_hand_missing.spice"}, "tau_hand_missing.spice not found"),
    ],
    ids=["cell", "corner", "netlist"],
)
def test_command_line_failure_is_one_line(tmp_path, capsys, change, message):
    assert hand.main(arguments(tmp_path, **change)) == 1

    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert message in error
    assert not (tmp_path / "hand.json").exists()


def test_command_line_without_an_argument_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        hand.main(arguments(tmp_path)[:-2])

    assert stop.value.code == 1
    error = capsys.readouterr().err
    assert error == "hand tau: the following arguments are required: --out\n"


def test_command_line_joins_ngspice_errors(tmp_path, fake_ngspice, capsys):
    fake_ngspice("tau_hand_erring_ngspice.sh")
    assert hand.main(arguments(tmp_path)) == 1

    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert "no such vector coarse_" in error
    assert 'RHS "coarse_ - 0.005" invalid' in error
    assert not (tmp_path / "hand.json").exists()


# ngspice on the extracted cell

def test_extracted_cell_at_tt(tmp_path, corner):
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    before = netlist.read_bytes()
    result = hand.hand_tau(bench.flop(CELL, netlist), corner, tmp_path)

    assert netlist.read_bytes() == before
    for loop, simulated in SIMULATED_PS.items():
        parts = result[loop]
        assert all(0 < voltage < corner.vdd for voltage in parts["balance_v"])
        assert 1 / AGREEMENT <= simulated / parts["tau_ps"] <= AGREEMENT


# the two-stage synchroniser

SYNC2 = "rr_sync2_1"
SYNC2_CELL = CASES / "tau_sync2_cell.spice"
SYNC2_NODES = "m1 mb1 s1 stage1_q m2 mb2 s2 sb2"


def test_copy_of_sync2_adds_the_nodes_of_both_stages():
    copy = hand.loop_netlist(bench.flop(SYNC2, SYNC2_CELL)).splitlines()

    assert copy[1] == f".subckt rr_sync2_1 CLK D VGND VNB VPB VPWR Q {SYNC2_NODES}"
    assert copy[2:] == SYNC2_CELL.read_text().splitlines()[3:]


@pytest.mark.parametrize("node", ["mb1", "stage1_q", "sb2"])
def test_sync2_without_a_loop_node_fails(tmp_path, node):
    # the net's pieces (stage1_q__*) stay, and do not stand for the net
    netlist = tmp_path / "cell.spice"
    netlist.write_text(re.sub(rf"\b{node}\b", f"{node}x", SYNC2_CELL.read_text()))
    with pytest.raises(SimulationError, match=f"has no node {node}$"):
        hand.loop_netlist(bench.flop(SYNC2, netlist))


def test_canned_run_of_sync2(tmp_path, fake_ngspice, corner):
    fake_ngspice("tau_sync2_hand_canned_ngspice.sh")
    result = hand.hand_tau(bench.flop(SYNC2, SYNC2_CELL), corner, tmp_path / "run")

    assert list(result) == ["master", "slave", "stage2_master", "stage2_slave", "cpu_seconds"]
    assert result["master"]["tau_ps"] == pytest.approx(62.783, abs=1e-3)
    assert result["stage2_slave"]["tau_ps"] == pytest.approx(58.651, abs=1e-3)
    # stage1_q also carries stage 2's master gate, so the slave's C1 is larger than stage 2's
    assert result["slave"]["c1_ff"] == pytest.approx(4.4213e-5 / (2 * math.pi * 1e9) * 1e15)
    assert result["slave"]["c1_ff"] > result["stage2_slave"]["c1_ff"]
    assert result["stage2_master"]["balance_v"] == (0.789511, 0.761502)

    # each loop is swept with the clock level that closes it
    deck = (tmp_path / "run" / "hand.sp").read_text()
    assert f"xdut clk 0 0 0 vdd vdd q {SYNC2_NODES} rr_sync2_1" in deck
    order = ["alter vclk dc = 1.8", "dc vhold_m1 ", "alter vclk dc = 0", "dc vhold_s1 ",
             "alter vclk dc = 1.8", "dc vhold_m2 ", "alter vclk dc = 0", "dc vhold_s2 "]
    position = 0
    for line in order:
        position = deck.index(line, position) + len(line)


def test_sync2_run_without_stage_2_figures_fails(tmp_path, fake_ngspice, corner):
    # the flop's canned output holds stage 1 alone
    fake_ngspice("tau_hand_canned_ngspice.sh")
    with pytest.raises(SimulationError, match="stage2_master loop: no value printed for stage2_master_crossings"):
        hand.hand_tau(bench.flop(SYNC2, SYNC2_CELL), corner, tmp_path / "run")


def test_command_line_prints_every_loop_of_sync2(tmp_path, fake_ngspice, capsys):
    fake_ngspice("tau_sync2_hand_canned_ngspice.sh")
    assert hand.main(arguments(tmp_path, cell=SYNC2, netlist=SYNC2_CELL)) == 0

    record = json.loads((tmp_path / "hand.json").read_text())
    assert [key for key in record if key not in ("cell", "corner", "cpu_seconds")] == \
        ["master", "slave", "stage2_master", "stage2_slave"]
    printed = capsys.readouterr().out
    assert "  stage2_slave: balance 0.7966 V / 0.7612 V" in printed


def test_stage_1_alone_of_sync2(tmp_path, fake_ngspice, corner):
    # the flop's canned output holds stage 1 alone, which is all that is asked for
    fake_ngspice("tau_hand_canned_ngspice.sh")
    result = hand.hand_tau(bench.flop(SYNC2, SYNC2_CELL), corner, tmp_path / "run", loops=["master", "slave"])
    assert list(result) == ["master", "slave", "cpu_seconds"]
    deck = (tmp_path / "run" / "hand.sp").read_text()
    assert "dc vhold_m1 " in deck and "dc vhold_s1 " in deck and "vhold_m2 " in deck
    assert "dc vhold_m2 " not in deck and "dc vhold_s2 " not in deck


def test_unknown_loop_fails(tmp_path, corner):
    with pytest.raises(SimulationError, match="rr_sync2_1 has no loop stage3_master"):
        hand.hand_tau(bench.flop(SYNC2, SYNC2_CELL), corner, tmp_path / "run", loops=["master", "stage3_master"])
