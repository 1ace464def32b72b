import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from resolve_row.tau import fit  # noqa: E402
from resolve_row.tau.fit import FitError  # noqa: E402

TAU = 70e-12


def clock_to_q(offsets, tau=TAU, base=1.0e-9, shallow=()):
    """Synthetic clock-to-Q at each offset; offsets in shallow resolve late, as outside the deep region."""
    return [
        (offset, base - tau * math.log(offset / 1e-15) + (60e-12 if offset in shallow else 0.0))
        for offset in offsets
    ]


BISECT_OFFSETS = [1e-11, 1e-12, 1e-13, 1e-14, 1e-15]
IC_OFFSETS = [1e-3, 1e-4, 1e-5, 1e-6, 1e-7, 1e-8, 1e-9]


# fits

def test_bisection_slope_recovers_tau_past_a_shallow_decade():
    points = clock_to_q(BISECT_OFFSETS, shallow=(1e-11,))
    result = fit.fit(points)
    assert result.tau == pytest.approx(TAU, rel=1e-9)
    assert result.offsets == (1e-12, 1e-13, 1e-14, 1e-15)


def test_divergence_slope_recovers_tau():
    points = [(offset, 0.4e-9 - 55e-12 * math.log(offset)) for offset in IC_OFFSETS]
    result = fit.fit(points)
    assert result.tau == pytest.approx(55e-12, rel=1e-9)
    assert len(result.offsets) == len(IC_OFFSETS)
    assert result.time_at(1e-6) == pytest.approx(0.4e-9 - 55e-12 * math.log(1e-6), rel=1e-12)


def test_order_of_points_does_not_matter():
    points = clock_to_q(BISECT_OFFSETS, shallow=(1e-11,))
    assert fit.fit(list(reversed(points))) == fit.fit(points)


def from_slopes(slopes, deepest=1.0e-9):
    """Points from 10 ps down, whose decades gain the given slopes, widest decade first."""
    points, time = [(1e-15, deepest)], deepest
    offset = 1e-15
    for slope in reversed(slopes):
        offset *= 10
        time -= slope * math.log(10)
        points.append((offset, time))
    return points


def test_two_deep_points_fail():
    with pytest.raises(FitError, match="2 points in the deep region, fewer than 3"):
        fit.fit(from_slopes([30e-12, 45e-12, 60e-12, 70e-12]))


def test_three_deep_points_pass():
    result = fit.fit(from_slopes([30e-12, 45e-12, 70e-12, 70e-12]))
    assert result.offsets == pytest.approx((1e-13, 1e-14, 1e-15))
    assert result.tau == pytest.approx(70e-12, rel=1e-9)


def test_noisy_deepest_point_is_left_out():
    result = fit.fit(from_slopes([40e-12, 70e-12, 70e-12, 20e-12]))
    assert result.offsets == pytest.approx((1e-12, 1e-13, 1e-14))
    assert result.tau == pytest.approx(70e-12, rel=1e-9)


def test_longest_run_wins_and_the_larger_slopes_on_a_tie():
    assert fit.deep_region(from_slopes([50e-12, 70e-12, 70e-12, 70e-12]))[0][0] == pytest.approx(1e-12)
    assert fit.deep_region(from_slopes([50e-12, 50e-12, 70e-12, 70e-12]))[0][0] == pytest.approx(1e-13)
    assert fit.deep_region(from_slopes([70e-12, 70e-12, 50e-12, 50e-12]))[0][0] == pytest.approx(1e-11)


def test_floor_past_a_collapse_is_never_the_plateau():
    # the real plateau of the slave divergence at ss and a flat floor below it
    points = from_slopes([246.3e-12, 231.1e-12, 151.0e-12, 40.0e-12, 1.00e-12, 0.95e-12])
    result = fit.fit(points)
    assert result.tau == pytest.approx(238.7e-12, rel=0.01)
    with pytest.raises(FitError):
        fit.fit(from_slopes([201e-12, 95e-12, 3.0e-12, 2.9e-12, 2.8e-12]))


@pytest.mark.parametrize("ratio, first, length", [(0.49, 1e-10, 3), (0.51, 1e-12, 4)])
def test_collapse_just_past_half(ratio, first, length):
    # below half the series ends, so the longer run of smaller slopes deeper down is never used
    region = fit.deep_region(from_slopes([70e-12, 70e-12] + [70e-12 * ratio] * 3))
    assert region[0][0] == pytest.approx(first)
    assert len(region) == length


@pytest.mark.parametrize("ratio, deep", [(1.110, 5), (1.112, 4)])
def test_decades_agree_within_ten_percent_of_the_larger(ratio, deep):
    # the widest decade differs from the rest by just under and just over the agreement
    assert len(fit.deep_region(from_slopes([TAU * ratio, TAU, TAU, TAU]))) == deep
    assert len(fit.deep_region(from_slopes([TAU / ratio, TAU, TAU, TAU]))) == deep


def test_time_that_falls_with_the_offset_fails():
    points = [(offset, 1e-9 + TAU * math.log(offset / 1e-15)) for offset in BISECT_OFFSETS]
    with pytest.raises(FitError):
        fit.fit(points)


@pytest.mark.parametrize("points, message", [
    ([], "no fit points"),
    ([(1e-12, float("nan")), (1e-13, 1e-9), (1e-14, 1.1e-9)], "not finite"),
    ([(0.0, 1e-9), (1e-13, 1e-9), (1e-14, 1.1e-9)], "not positive"),
    ([(1e-13, 1e-9), (1e-13, 1.1e-9), (1e-14, 1.2e-9)], "share an offset"),
])
def test_garbled_points_fail(points, message):
    with pytest.raises(FitError, match=message):
        fit.fit(points)


# loops

@pytest.mark.parametrize("loops, worse", [
    ({"master": 71e-12, "slave": 60.5e-12}, "master"),
    ({"master": 60.5e-12, "slave": 71e-12}, "slave"),
])
def test_worse_loop_has_the_larger_tau(loops, worse):
    assert fit.worse_loop(loops) == worse


def test_worse_loop_of_nothing_fails():
    with pytest.raises(FitError):
        fit.worse_loop({})


@pytest.mark.parametrize("first, second", [(70.0, 77.0), (77.0, 70.0)])
def test_disagreement_over_the_smaller_value(first, second):
    assert fit.disagreement(first, second) == pytest.approx(10.0)


@pytest.mark.parametrize("first, second", [(0.0, 70.0), (70.0, -1.0)])
def test_disagreement_needs_positive_values(first, second):
    with pytest.raises(FitError):
        fit.disagreement(first, second)


def test_kit_tau_is_the_harmonic_mean_of_its_loops():
    assert fit.kit_tau(60.0, 90.0) == pytest.approx(72.0)
    assert fit.kit_tau(90.0, 60.0) == pytest.approx(72.0)
    assert fit.kit_tau(70.0, 70.0) == pytest.approx(70.0)


def test_kit_tau_needs_positive_loops():
    with pytest.raises(FitError):
        fit.kit_tau(0.0, 70.0)


# searches and parameter splitting, in ngspice without models

from resolve_row.char import spice  # noqa: E402
from resolve_row.char import search  # noqa: E402
from resolve_row.char.spice import SimulationError  # noqa: E402
from resolve_row.tau import __main__ as tau_main  # noqa: E402
from resolve_row.tau import bench  # noqa: E402

BOUNDARY = 1.2345678912345e-10
BOUNDARY_STEPS = 30


def control_deck(lines):
    return "\n".join(["* control lines", "R1 a 0 1k", "V1 a 0 1", ".control", *lines, "quit", ".endc", ".end"])


def outcome(sense):
    return [f"let sidev = x {sense} {BOUNDARY!r}", 'set side = "$&sidev"']


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    lines = []
    lines += search.boundary("above", outcome("gt"), -1e-10, 3e-10, BOUNDARY_STEPS)
    lines += search.boundary("below", outcome("lt"), -1e-10, 3e-10, BOUNDARY_STEPS)
    lines += search.boundary("outside", outcome("gt"), 2e-10, 3e-10, BOUNDARY_STEPS)
    first, second = bench.quanta(-1e-10, 3e-10)
    lines += ["let x = 1.234567891234e-10", *[line for line in bench.split("t", first, second)
                                                if not line.startswith("alterparam")],
              "print ta_ tb_ tc_"]
    values, _ = spice.run(control_deck(lines), tmp_path_factory.mktemp("boundary"), "boundary")
    return values


@pytest.mark.parametrize("name", ["above", "below"])
def test_boundary_either_way_up(searched, name):
    found = searched[name][-1]
    width = searched[f"{name}_width"][-1]
    assert searched[f"{name}_straddle"][-1] == 1
    assert width == pytest.approx(4e-10 / 2 ** BOUNDARY_STEPS, rel=1e-6)
    # the result lies on the side of the high end, whichever outcome that is
    assert found > BOUNDARY - 1e-20
    # printed to eleven digits
    assert abs(found - BOUNDARY) <= width + 1e-20


def test_boundary_outside_the_bracket_is_no_straddle(searched):
    assert searched["outside_straddle"][-1] == 0


def test_split_keeps_every_digit(searched):
    parts = [searched[f"t{part}_"][-1] for part in "abc"]
    assert sum(parts) == pytest.approx(1.234567891234e-10, abs=1e-24)
    # each part survives the six digits of a substituted vector
    for part in parts[:2]:
        assert float(f"{part:.5e}") == pytest.approx(part, rel=1e-12, abs=1e-30)



def loop_deck(rails_at):
    """Two nodes of xdut that part towards the rails, reaching them at rails_at, run by point_run."""
    transient = "tran 1e-12 3e-9 0 1e-11"
    return "\n".join([
        "* a loop that parts",
        ".subckt pair out",
        f"va a 0 pwl(0 0.9 {rails_at!r} 0 5e-9 0)",
        f"vb b 0 pwl(0 0.9 {rails_at!r} 1.8 5e-9 1.8)",
        "rout b out 1k",
        ".ends",
        "xdut out pair",
        "rload out 0 1k",
        "vnow now 0 pwl(0 0 1 1)",
        ".control",
        *bench.point_run(transient, ("a", "b"), 0.2e-9, 0.3e-9, 1.8),
        "let last = time[length(time) - 1]",
        "print last",
        "quit",
        ".endc",
        ".end",
    ])


@pytest.mark.parametrize("rails_at, last", [(1e-9, 0.9e-9 + 0.3e-9), (4e-9, 3e-9)])
def test_point_run_halts_at_the_rails_and_runs_on_for_the_margin(tmp_path, rails_at, last):
    # the nodes stand at the rails (5 and 95 percent of 1.8 V) at 0.9 of rails_at; a run that does
    # not get there by the end of the window ends with the window
    values, _ = spice.run(loop_deck(rails_at), tmp_path, "loop")
    assert values["last"][-1] == pytest.approx(last, abs=15e-12)


# reading the deck's values

FLOP = bench.Flop("rr_dfxtp_tg_1", Path("unused.spice"), bench.LOOPS["rr_dfxtp_tg_1"])


def printed_values(drop=None, straddle=1.0, first_time=None):
    values = {}
    for kind, loop in bench.SEARCHES:
        name = f"{kind}_{loop}"
        values[f"{name}_straddle"] = [straddle]
        values[name] = [1e-10 if kind == "bisect" else 0.6]
        values[f"{name}_width"] = [1e-17]
        values[f"{name}_high_side"] = [1.0]
        for index, offset in enumerate(bench.OFFSETS[kind]):
            values[f"{name}_{index}"] = [1e-9 - TAU * math.log(offset / bench.OFFSETS[kind][-1])]
            values[f"{name}_side{index}"] = [1.0]
            if name == "bisect_master":
                values[f"{name}_q{index}"] = [values[f"{name}_{index}"][0] + 0.1e-9]
    if first_time is not None:
        values["bisect_master_0"] = [first_time]
    if drop:
        del values[drop]
    return values


def test_read_gives_every_search():
    found = bench.read(printed_values(), FLOP, "test")
    assert sorted(found) == sorted((loop, kind) for kind, loop in bench.SEARCHES)
    assert len(found["master", "bisect"]["output_points"]) == len(bench.OFFSETS["bisect"])
    assert "output_points" not in found["slave", "bisect"]


@pytest.mark.parametrize("drop", ["ic_slave_straddle", "bisect_master_3", "bisect_master_q2", "ic_master_width",
                                  "bisect_slave_high_side", "ic_master_side2"])
def test_read_missing_value_fails(drop):
    with pytest.raises(SimulationError):
        bench.read(printed_values(drop=drop), FLOP, "test")


def test_read_without_straddle_keeps_the_reason():
    found = bench.read(printed_values(straddle=0.0), FLOP, "test")
    assert found["master", "ic"] == {"error": "the bracket does not straddle the boundary", "points": []}


def test_point_on_the_other_side_is_left_out():
    values = printed_values()
    values["ic_slave_side6"] = [0.0]
    found = bench.read(values, FLOP, "test")
    assert found["slave", "ic"]["wrong_side"] == [1e-9]
    assert [offset for offset, _ in found["slave", "ic"]["points"]] == bench.OFFSETS["ic"][:-1]


def test_points_past_one_on_the_other_side_are_left_out_too():
    values = printed_values()
    values["ic_master_side3"] = [0.0]
    found = bench.read(values, FLOP, "test")
    assert found["master", "ic"]["wrong_side"] == bench.OFFSETS["ic"][3:]
    assert [offset for offset, _ in found["master", "ic"]["points"]] == bench.OFFSETS["ic"][:3]


def test_read_time_before_the_origin_fails():
    with pytest.raises(SimulationError, match="before its origin"):
        bench.read(printed_values(first_time=-1e-12), FLOP, "test")


# records

def found_points(taus, broken=()):
    """Search results whose points follow the given tau of each loop and method."""
    found = {}
    for (loop, kind), tau in taus.items():
        offsets = bench.OFFSETS[kind]
        points = [(offset, 1e-9 - tau * math.log(offset / offsets[-1])) for offset in offsets]
        if (loop, kind) in broken:
            points = [(offset, 1e-9 + 1e-12 * index * index) for index, (offset, _) in enumerate(points)]
        found[loop, kind] = {"boundary": 1e-10, "width": 1e-17, "points": points}
        if (loop, kind) == ("master", "bisect"):
            found[loop, kind]["output_points"] = [(offset, time + 0.1e-9) for offset, time in points]
    return found


CORNER = spice.Corner("tt_025C_1v80", "tt", 1.8, 25.0)


@pytest.mark.parametrize("master, slave, worse", [(70e-12, 60e-12, "master"), (60e-12, 70e-12, "slave")])
def test_record_takes_the_worse_loop(master, slave, worse):
    taus = {("master", "bisect"): master, ("master", "ic"): master * 1.02,
            ("slave", "bisect"): slave, ("slave", "ic"): slave * 0.97}
    result = tau_main.record(FLOP, CORNER, found_points(taus), 12.0)
    assert result["worse_loop"] == worse
    assert result["tau_ps"] == pytest.approx(max(master * 1.01, slave * 0.985) * 1e12, rel=1e-6)
    assert result["agree_pct"] == pytest.approx(100 * 0.03 / 0.97, rel=1e-6)
    assert result["per_period_tau_ps"] == pytest.approx(2e12 / (1 / (master * 1.01) + 1 / (slave * 0.985)), rel=1e-6)
    assert result["missing"] == []


@pytest.mark.parametrize("master_spread, slave_spread", [(1.05, 1.02), (1.02, 1.05)])
def test_agreement_is_the_worse_loop(master_spread, slave_spread):
    taus = {("master", "bisect"): 70e-12, ("master", "ic"): 70e-12 * master_spread,
            ("slave", "bisect"): 60e-12, ("slave", "ic"): 60e-12 * slave_spread}
    result = tau_main.record(FLOP, CORNER, found_points(taus), 12.0)
    assert result["agree_pct"] == pytest.approx(5.0, rel=1e-6)


def test_record_keeps_a_method_without_fit_and_leaves_out_agreement():
    taus = {("master", "bisect"): 70e-12, ("master", "ic"): 71e-12, ("slave", "bisect"): 60e-12, ("slave", "ic"): 61e-12}
    result = tau_main.record(FLOP, CORNER, found_points(taus, broken={("slave", "bisect")}), 12.0)
    assert result["agree_pct"] is None
    assert result["loops"]["slave"]["tau_ps"] == pytest.approx(61.0, rel=1e-6)
    assert "error" in result["loops"]["slave"]["bisect"]
    assert len(result["missing"]) == 1
    figures = tau_main.bench_figures(result, 70.0)
    assert "agree_pct" not in figures and "tau_slave_bisect_ps" not in figures
    assert figures["ratio_to_kit"] == pytest.approx(result["tau_ps"] / 70.0)


def test_record_of_a_loop_with_no_fit_fails():
    taus = {("master", "bisect"): 70e-12, ("master", "ic"): 71e-12, ("slave", "bisect"): 60e-12, ("slave", "ic"): 61e-12}
    with pytest.raises(SimulationError, match="slave loop has no fit"):
        tau_main.record(FLOP, CORNER, found_points(taus, broken={("slave", "bisect"), ("slave", "ic")}), 12.0)


def test_window_by_hand():
    # clock-to-Q of 1.2 ns at 1 fs with tau 70 ps reaches the clock edge at 1e-15 exp(1.2 ns / 70 ps)
    points = [(offset, 1.2e-9 - 70e-12 * math.log(offset / 1e-15)) for offset in (1e-13, 1e-14, 1e-15)]
    assert tau_main.window(points, 70e-12) == pytest.approx(1e-15 * math.exp(1.2e-9 / 70e-12), rel=1e-9)
    # a larger tau turns the line about the centre of the points, at 1e-14 s and 1.2 ns - 70 ps ln 10
    centre_time = 1.2e-9 - 70e-12 * math.log(10)
    assert tau_main.window(points, 80e-12) == pytest.approx(1e-14 * math.exp(centre_time / 80e-12), rel=1e-9)


def test_window_without_points_fails():
    with pytest.raises(FitError):
        tau_main.window([], 70e-12)


# the command

def kit_record(path, corner="tt_025C_1v80", value=70.0):
    path.write_text(json.dumps({"cell": "sky130_fd_sc_hd__dfxtp_1", "corner": {"name": corner},
                                "per_period_tau_ps": value}))
    return path


def test_kit_figure(tmp_path):
    assert tau_main.kit_figure(kit_record(tmp_path / "kit.json"), CORNER) == 70.0


@pytest.mark.parametrize("corner, value, message", [
    ("ss_100C_1v60", 70.0, "is for ss_100C_1v60"),
    ("tt_025C_1v80", 0.0, "gives kit tau"),
    ("tt_025C_1v80", float("nan"), "gives kit tau"),
])
def test_kit_figure_refuses_a_wrong_record(tmp_path, corner, value, message):
    with pytest.raises(SimulationError, match=message):
        tau_main.kit_figure(kit_record(tmp_path / "kit.json", corner, value), CORNER)


def test_kit_figure_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        tau_main.kit_figure(tmp_path / "kit.json", CORNER)
    (tmp_path / "kit.json").write_text("{ per_period")
    with pytest.raises(SimulationError, match="unreadable"):
        tau_main.kit_figure(tmp_path / "kit.json", CORNER)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in tau_main.BENCH_ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert tau_main.main(["rr_dfxtp_tg_1", "--bench", "--kit-dir", "build/tau"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_unknown_flop_fails(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* nothing\n")
    code = tau_main.main(["nokit_dfxtp_1", "--corner", "tt_025C_1v80", "--netlist", str(netlist),
                          "--run-dir", str(tmp_path / "run"), "--out", str(tmp_path / "out.json")])
    assert code == 1
    assert "no loop nodes are known for nokit_dfxtp_1" in capsys.readouterr().err


@pytest.mark.parametrize("script", ["char_garbled_ngspice.sh", "char_unfinished_ngspice.sh", "char_erring_ngspice.sh"])
def test_garbled_or_missing_ngspice_output_fails(tmp_path, fake_ngspice, script):
    fake_ngspice(script)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(SimulationError):
        tau_main.measure(bench.flop("rr_dfxtp_tg_1", netlist), CORNER, tmp_path / "run")


def test_silent_ngspice_output_fails(tmp_path, fake_ngspice):
    fake_ngspice("silent_ngspice.sh")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(SimulationError):
        tau_main.measure(bench.flop("rr_dfxtp_tg_1", netlist), CORNER, tmp_path / "run")


def test_record_lists_a_search_without_straddle():
    taus = {("master", "bisect"): 70e-12, ("master", "ic"): 71e-12, ("slave", "bisect"): 60e-12, ("slave", "ic"): 61e-12}
    found = found_points(taus)
    found["slave", "ic"] = {"error": "the bracket does not straddle the boundary", "points": []}
    result = tau_main.record(FLOP, CORNER, found, 12.0)
    assert result["missing"] == ["slave loop by ic: the bracket does not straddle the boundary"]
    assert result["loops"]["slave"]["tau_ps"] == pytest.approx(60.0, rel=1e-6)
    assert result["agree_pct"] is None


# divergence about the balanced state

def test_divergence_moves_the_loop_across_its_separatrix():
    lines = bench.states(FLOP, CORNER, "ic", "master", (0.79, 0.76))
    # m and sb rise with x, mb and s (joined through the open slave gate) fall
    for node, level, sense in (("m", 0.79, 1), ("sb", 0.79, 1), ("mb", 0.76, -1), ("s", 0.76, -1)):
        assert f"alterparam level_{node} = {level:g}" in lines
        assert f"alterparam free_{node} = {sense}" in lines


def test_divergence_of_the_slave_keeps_the_master_at_its_levels():
    lines = bench.states(FLOP, CORNER, "ic", "slave", (0.80, 0.76))
    assert "alterparam level_s = 0.8" in lines and "alterparam free_s = 1" in lines
    assert "alterparam level_sb = 0.76" in lines and "alterparam free_sb = -1" in lines
    assert f"alterparam level_m = {CORNER.vdd:g}" in lines and "alterparam free_m = 0" in lines


def test_divergence_without_a_balance_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(SimulationError, match="needs its balanced state"):
        bench.tau_deck(bench.flop("rr_dfxtp_tg_1", netlist), CORNER, searches=(("ic", "slave"),),
                       balance={"master": (0.79, 0.76)})


def test_divergence_bracket_is_centred_on_the_balance(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* nothing\n")
    deck = bench.tau_deck(bench.flop("rr_dfxtp_tg_1", netlist), CORNER, searches=(("ic", "master"),),
                          balance={"master": (0.79, 0.76)})
    low = float(next(line for line in deck if line.startswith("let lo_ic_master")).split("=")[1])
    high = float(next(line for line in deck if line.startswith("let hi_ic_master")).split("=")[1])
    assert (low, high) == pytest.approx((-bench.BALANCE_BRACKET, bench.BALANCE_BRACKET), abs=1e-12)
