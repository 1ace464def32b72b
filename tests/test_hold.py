import json
import math
from pathlib import Path

import pytest

from resolve_row import hold
from resolve_row.char import spice
from resolve_row.char.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = ROOT / "cells" / "rr_sync2_1" / "rr_sync2_1.cdl"
TT = "tt_025C_1v80"
VDD = 1.8


def canned(name):
    return json.loads((CASES / name).read_text())


# margins from canned crossing times

def test_just_positive_margin():
    found = hold.figures(canned("hold_just_positive.json"))
    assert found["margin_ps"] == pytest.approx(0.5, abs=1e-6)
    assert found["stage1_q_slow_fall_shut_ps"] == pytest.approx(100.0, abs=1e-6)
    assert found["stage1_q_slow_fall_arrive_ps"] == pytest.approx(100.5, abs=1e-6)


def test_just_negative_margin():
    found = hold.figures(canned("hold_just_negative.json"))
    assert found["margin_ps"] == pytest.approx(-0.5, abs=1e-6)
    assert found["margin_slow_ps"] == pytest.approx(-0.5, abs=1e-6)
    assert found["margin_sharp_ps"] == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("name, worse, better", [
    ("hold_sharp_worse.json", "sharp", "slow"),
    ("hold_slow_worse.json", "slow", "sharp"),
])
def test_smaller_slew_is_kept(name, worse, better):
    found = hold.figures(canned(name))
    assert found[f"margin_{worse}_ps"] == pytest.approx(25.0, abs=1e-6)
    assert found[f"margin_{better}_ps"] == pytest.approx(40.0, abs=1e-6)
    assert found["margin_ps"] == pytest.approx(25.0, abs=1e-6)


@pytest.mark.parametrize("nfet, pfet", [(60e-12, 100e-12), (100e-12, 60e-12)])
@pytest.mark.parametrize("first, second", [(130e-12, 150e-12), (150e-12, 130e-12)])
def test_later_device_and_earlier_piece(nfet, pfet, first, second):
    edge = {"edge": 2, "slew": "slow", "direction": "fall", "clock_s": 0.0,
            "shut_s": {"nfet": nfet, "pfet": pfet}, "arrive_s": {"a": first, "b": second}}
    shut, arrive, margin = hold.edge_margin(edge)
    assert shut == pytest.approx(100e-12)
    assert arrive == pytest.approx(130e-12)
    assert margin == pytest.approx(30e-12)


@pytest.mark.parametrize("nfet, pfet, direction, expected", [
    (60e-12, 100e-12, "fall", 70e-12),
    (60e-12, 100e-12, "rise", 30e-12),
    (100e-12, 60e-12, "fall", 30e-12),
    (100e-12, 60e-12, "rise", 70e-12),
])
def test_strong_device_follows_the_new_level(nfet, pfet, direction, expected):
    edge = {"edge": 2, "slew": "slow", "direction": direction, "clock_s": 0.0,
            "shut_s": {"nfet": nfet, "pfet": pfet}, "arrive_s": {"a": 130e-12}}
    assert hold.strong_margin(edge) == pytest.approx(expected)


@pytest.mark.parametrize("name, message", [
    ("hold_missing_shut.json", "does not shut"),
    ("hold_missing_arrival.json", "does not move"),
    ("hold_one_slew.json", "slew only"),
])
def test_incomplete_record_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        hold.figures(canned(name))


def test_record_without_boundaries_fails():
    record = canned("hold_just_positive.json")
    record["boundaries"] = []
    with pytest.raises(SimulationError, match="no stage boundary"):
        hold.figures(record)


# crossings, levels and waveform files

def test_crossing_inside_and_past_the_window():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.0, 1.0, 1.0]
    assert hold.crossing(times, values, 0.5, "rise", 0.0, 3.0) == pytest.approx(1.5)
    assert hold.crossing(times, values, 0.5, "rise", 0.0, 1.5) == pytest.approx(1.5)
    assert hold.crossing(times, values, 0.5, "rise", 0.0, 1.49) is None
    assert hold.crossing(times, values, 0.5, "rise", 1.51, 3.0) is None
    assert hold.crossing(times, values, 0.5, "fall", 0.0, 3.0) is None


def test_first_crossing_is_taken():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.0, 0.0, 1.0, 0.0, 0.0]
    assert hold.crossing(times, values, 0.5, "fall", 0.0, 4.0) == pytest.approx(0.5)
    assert hold.crossing(times, values, 0.5, "fall", 1.0, 4.0) == pytest.approx(2.5)


def test_logic_levels_just_past_the_band():
    band = hold.LEVEL_BAND * VDD
    assert hold.logic(band, VDD) == 0
    assert hold.logic(band + 1e-6, VDD) is None
    assert hold.logic(VDD - band, VDD) == 1
    assert hold.logic(VDD - band - 1e-6, VDD) is None


def test_misses_count_wrong_and_undecided_levels():
    checks = [{"expected": 1, "level": 1}, {"expected": 1, "level": 0}, {"expected": 0, "level": None}]
    assert hold.misses(checks) == 2


@pytest.mark.parametrize("name, message", [
    ("hold_garbled.txt", "unparsed"),
    ("hold_ragged.txt", "fields"),
    ("hold_absent.txt", "not written"),
])
def test_bad_waveform_file_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        hold.read_waves(CASES / name)


# netlist reading

def test_master_gate_devices_of_the_schematic():
    _, body = hold.subcircuit(SCHEMATIC, "rr_sync2_1")
    gates = hold.gate_devices(hold.devices(body), hold.BOUNDARIES["rr_sync2_1"][0])
    assert gates["nfet"].name == "XMNTM2"
    assert gates["pfet"].name == "XMPTM2"
    assert (gates["nfet"].width, gates["pfet"].width) == (0.36, 0.42)


def test_missing_master_gate_device_fails(tmp_path):
    netlist = tmp_path / "rr_sync2_1.cdl"
    netlist.write_text("\n".join(line for line in SCHEMATIC.read_text().splitlines()
                                 if not line.startswith("XMPTM2")) + "\n")
    _, body = hold.subcircuit(netlist, "rr_sync2_1")
    with pytest.raises(SimulationError, match="0 pfets"):
        hold.gate_devices(hold.devices(body), hold.BOUNDARIES["rr_sync2_1"][0])


def test_late_copy_moves_every_clocked_device_of_stage_2():
    header, body = hold.subcircuit(SCHEMATIC, "rr_sync2_1")
    lines = hold.late_subcircuit(header, body, "rr_sync2_1", hold.BOUNDARIES["rr_sync2_1"])
    moved = sorted(line.split()[0] for line in lines if " late_clk" in line and not line.startswith(".subckt"))
    assert moved == sorted(["XMNTM2", "XMPTM2", "XMPMB22", "XMNMB22", "XMNTS2", "XMPTS2", "XMPSB22", "XMNSB22"])


# command line

def test_missing_netlist_fails(tmp_path, capsys):
    status = hold.main(["rr_sync2_1", "--corner", TT, "--netlist", str(tmp_path / "absent.spice"),
                        "--run-dir", str(tmp_path / "run")])
    assert status == 1
    assert "not found" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    status = hold.main(["rr_sync2_1", "--corner", "nokit_corner", "--netlist", str(SCHEMATIC),
                        "--run-dir", str(tmp_path / "run")])
    assert status == 1
    assert "nokit_corner" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    status = hold.main(["rr_dfxtp_tg_1", "--corner", TT, "--netlist", str(SCHEMATIC),
                        "--run-dir", str(tmp_path / "run")])
    assert status == 1
    assert "no stage boundaries" in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in spice.BENCH_ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert hold.main(["rr_sync2_1", "--bench"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_bench_with_unreadable_corner_fails(tmp_path, monkeypatch, capsys):
    settings = {"SIGNOFF_CORNER": TT, "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1v8", "SIGNOFF_TEMP": "25",
                "SIGNOFF_HEADER": str(SCHEMATIC), "SIGNOFF_NETLIST": str(SCHEMATIC), "SIGNOFF_DIR": str(tmp_path)}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    assert hold.main(["rr_sync2_1", "--bench"]) == 1
    assert "unreadable corner" in capsys.readouterr().err


def test_clock_that_never_shuts_fails(tmp_path, fake_ngspice, capsys):
    fake_ngspice("hold_flat_ngspice.sh")
    status = hold.main(["rr_sync2_1", "--corner", TT, "--netlist", str(SCHEMATIC),
                        "--run-dir", str(tmp_path / "run")])
    assert status == 1
    assert "does not shut" in capsys.readouterr().err


def test_late_copy_shorter_than_a_step_fails(tmp_path, capsys):
    status = hold.main(["rr_sync2_1", "--corner", TT, "--netlist", str(SCHEMATIC),
                        "--run-dir", str(tmp_path / "run"), "--late", "1e-12"])
    assert status == 1
    assert "shorter than the largest step" in capsys.readouterr().err


def test_simulator_error_fails(tmp_path, fake_ngspice, capsys):
    fake_ngspice("erring_ngspice.sh")
    status = hold.main(["rr_sync2_1", "--corner", TT, "--netlist", str(SCHEMATIC),
                        "--run-dir", str(tmp_path / "run")])
    assert status == 1
    assert "errors" in capsys.readouterr().err


# the functional check, one run of the bench on the schematic: D changes every cycle just after
# the capture window, so Q after each edge must equal D of two edges before, and a copy whose
# stage 2 clocks come 1 ns late must show the race at every edge

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("hold_schematic")
    record = hold.measure("rr_sync2_1", SCHEMATIC, spice.corner(TT), run_dir, late=1e-9)
    return record, hold.figures(record)


def test_functional_schematic_tt(schematic_run):
    record, found = schematic_run
    assert found["q_checked"] == 4
    assert [check["edge"] for check in record["q_checks"]] == [2, 3, 4, 5]
    assert found["q_misses"] == 0, record["q_checks"]
    assert found["stage_misses"] == 0, record["stage_checks"]


def test_late_stage_2_clocks_race(schematic_run):
    record, found = schematic_run
    assert found["late_q_misses"] == found["q_checked"]
    for check in record["late_q_checks"]:
        assert check["level"] == 1 - check["expected"], check


def test_schematic_margin_is_measured(schematic_run):
    _, found = schematic_run
    assert math.isfinite(found["margin_ps"])
    assert 0.4 < found["vtn_v"] < 0.8
    assert 0.4 < found["vtp_v"] < 0.9
