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
from resolve_row.tau import hand  # noqa: E402

BOUNDARY = 1.2345678912345e-10
BOUNDARY_STEPS = 30
WIDEST_X = 0.99 * bench.BALANCE_BRACKET * 2 ** bench.BALANCE_DOUBLINGS + 1.23456789e-12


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
    # the divergence splits x for its first bracket, also when the bracket has been doubled
    first, second = bench.quanta(-bench.BALANCE_BRACKET, bench.BALANCE_BRACKET)
    lines += [f"let x = {-WIDEST_X!r}", *[line for line in bench.split("w", first, second)
                                          if not line.startswith("alterparam")],
              "print wa_ wb_ wc_"]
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


def test_split_of_the_widest_divergence_keeps_every_digit(searched):
    parts = [searched[f"w{part}_"][-1] for part in "abc"]
    assert sum(parts) == pytest.approx(-WIDEST_X, abs=1e-16)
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
        if kind == "ic":
            values[f"{name}_bracket"] = [bench.BALANCE_BRACKET]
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
    assert found["master", "ic"]["bracket"] == bench.BALANCE_BRACKET
    assert "bracket" not in found["master", "bisect"]


@pytest.mark.parametrize("drop", ["ic_slave_straddle", "bisect_master_3", "bisect_master_q2", "ic_master_width",
                                  "bisect_slave_high_side", "ic_master_side2", "ic_slave_bracket"])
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
    for name in spice.BENCH_ENVIRONMENT:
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


@pytest.mark.parametrize("boundary, straddle, bracket", [
    (0.03, 1.0, 0.04),
    (-0.06, 1.0, 0.08),
    (0.1, 1.0, 0.16),
    (-0.3, 1.0, 0.32),
    (0.5, 0.0, 0.32),
])
def test_divergence_bracket_doubles_until_it_straddles(tmp_path, boundary, straddle, bracket):
    trial = [f"let sidev = x gt {boundary!r}", 'set side = "$&sidev"']
    values, _ = spice.run(control_deck(bench.widening_boundary("wide", trial)), tmp_path, "wide")
    # the figures are printed once, for the last bracket tried
    assert values["wide_straddle"] == [straddle]
    assert values["wide_bracket"] == [pytest.approx(bracket)]
    if straddle:
        assert values["wide_width"][-1] <= bench.SEARCH_RESOLUTION["ic"]
        assert values["wide"][-1] == pytest.approx(boundary, abs=2 * bench.SEARCH_RESOLUTION["ic"])


def test_divergence_deck_tries_each_bracket_in_turn(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* nothing\n")
    deck = bench.tau_deck(bench.flop("rr_dfxtp_tg_1", netlist), CORNER, searches=(("ic", "master"),),
                          balance={"master": (0.79, 0.76)})
    assert [line for line in deck if line.startswith("let lo_ic_master = -")] == [
        f"let lo_ic_master = {-bench.BALANCE_BRACKET * 2 ** doubling:.9e}" for doubling in range(bench.BALANCE_DOUBLINGS + 1)
    ]
    assert deck.count("print ic_master_straddle") == 1


# the two-stage synchroniser

from resolve_row import cdl  # noqa: E402

SYNC2 = "rr_sync2_1"
SYNC2_CELL = ROOT / "tests" / "cases" / "tau_sync2_cell.spice"
SYNC2_SCHEMATIC = ROOT / "cells" / SYNC2 / f"{SYNC2}.cdl"
SYNC2_FLOP = bench.flop(SYNC2, SYNC2_CELL)
LATER_SEARCHES = (("ic", "stage2_master"), ("ic", "stage2_slave"))


def test_cell_without_a_loop_table_fails(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(SimulationError, match="no loop nodes are known for rr_sync3_1"):
        bench.flop("rr_sync3_1", netlist)
    code = tau_main.main(["rr_sync3_1", "--corner", "tt_025C_1v80", "--netlist", str(netlist),
                          "--run-dir", str(tmp_path / "run"), "--out", str(tmp_path / "out.json")])
    assert code == 1
    assert "no loop nodes are known for rr_sync3_1" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


SYNC2_LOOPS = bench.LOOPS[SYNC2]


@pytest.mark.parametrize("loops, message", [
    ({}, "begin with nothing, not master slave"),
    ({"master": SYNC2_LOOPS["master"]}, "begin master, not master slave"),
    ({"slave": SYNC2_LOOPS["slave"], "master": SYNC2_LOOPS["master"]}, "begin slave master"),
    ({"master": SYNC2_LOOPS["master"], "slave": SYNC2_LOOPS["slave"], "stage2_slave": SYNC2_LOOPS["stage2_slave"],
      "stage2_master": SYNC2_LOOPS["stage2_master"]}, "not master slave stage2_master stage2_slave"),
    ({"master": SYNC2_LOOPS["master"], "slave": SYNC2_LOOPS["slave"], "stage2_master": SYNC2_LOOPS["stage2_master"]},
     "are master slave stage2_master, not master slave$"),
    ({**SYNC2_LOOPS, "slave": ("s1", "mb1")}, "share the node mb1"),
    ({**SYNC2_LOOPS, "stage2_slave": ("s2",)}, "does not name two nodes"),
    ({**SYNC2_LOOPS, "stage2_slave": ("s2", "")}, "does not name two nodes"),
])
def test_garbled_loop_table_fails(monkeypatch, loops, message):
    monkeypatch.setitem(bench.LOOPS, SYNC2, loops)
    with pytest.raises(SimulationError, match=message):
        bench.flop(SYNC2, SYNC2_CELL)


@pytest.mark.parametrize("output, message", [
    (None, "no output node is known for rr_sync2_1"),
    (("sb1", "fall"), "output sb1 of rr_sync2_1 is neither Q nor a loop node"),
    (("stage1_q", "both"), "output edge both of rr_sync2_1 is neither rise nor fall"),
])
def test_garbled_output_fails(monkeypatch, output, message):
    if output is None:
        monkeypatch.delitem(bench.OUTPUTS, SYNC2)
    else:
        monkeypatch.setitem(bench.OUTPUTS, SYNC2, output)
    with pytest.raises(SimulationError, match=message):
        bench.flop(SYNC2, SYNC2_CELL)


def channel(device):
    return {device["d"], device["s"]}


def test_sync2_loop_table_follows_the_schematic():
    subcircuit = cdl.read(SYNC2_SCHEMATIC)[SYNC2]
    devices, ports, rails = subcircuit["devices"], set(subcircuit["ports"]), {"VGND", "VPWR"}
    loops = list(SYNC2_LOOPS.values())
    assert list(SYNC2_LOOPS) == ["master", "slave", "stage2_master", "stage2_slave"]
    for latch, other in loops:
        # the forward inverter drives the other node from the latch node
        assert sum(device["g"] == latch and channel(device) & rails and other in channel(device)
                   for device in devices) == 2
        # the feedback inverter returns the other node to the latch node through a clocked device
        feedback = [device for device in devices if device["g"] == other and channel(device) & rails
                    and not channel(device) - rails <= ports]
        assert len(feedback) == 2
        for device in feedback:
            (inner,) = channel(device) - rails
            joins = [join for join in devices if channel(join) == {inner, latch}]
            assert len(joins) == 1 and joins[0]["g"] in ("clkn", "clkp")
    # a transmission gate leads into each loop: from the input inverter, then from the loop before
    for source, latch in [("dn", loops[0][0])] + [(loops[index][1], loops[index + 1][0]) for index in range(3)]:
        gate = [device for device in devices if channel(device) == {source, latch}]
        assert sorted(device["g"] for device in gate) == ["clkn", "clkp"]
    # stage 1's output is its slave's other node, and only stage 2's slave reaches Q
    assert SYNC2_LOOPS["slave"][1] == bench.OUTPUTS[SYNC2][0] == "stage1_q"
    assert {device["g"] for device in devices if "Q" in channel(device)} == {loops[-1][1]}


def test_sync2_searches_add_the_divergence_of_stage_2_on_request():
    assert bench.searches_of(SYNC2_FLOP) == bench.SEARCHES
    assert bench.searches_of(SYNC2_FLOP, later=True) == bench.SEARCHES + LATER_SEARCHES
    assert bench.searches_of(FLOP, later=True) == bench.SEARCHES
    assert bench.later_loops(SYNC2_FLOP) == ["stage2_master", "stage2_slave"]


def test_sync2_pieces_are_those_of_each_loop_net():
    found = bench.pieces(SYNC2_FLOP)
    assert found["stage1_q"] == ["stage1_q", "stage1_q__a_992_269t1", "stage1_q__a_992_269t0"]
    assert found["s1"] == ["s1", "s1__a_802_47t0"]
    assert found["m2"] == ["m2"]
    assert list(found) == "m1 mb1 s1 stage1_q m2 mb2 s2 sb2".split()


HIGH, LOW = CORNER.vdd, 0.0
LATCH, OTHER = 0.79, 0.76


@pytest.mark.parametrize("loop, started, clock", [
    # stage 1's master, with its slave behind the open slave gate
    ("master", {"m1": (LATCH, 1), "mb1": (OTHER, -1), "s1": (OTHER, -1), "stage1_q": (LATCH, 1),
                "m2": (HIGH, 0), "mb2": (LOW, 0), "s2": (LOW, 0), "sb2": (HIGH, 0)}, HIGH),
    # stage 1's slave, with stage 2's master behind its open master gate
    ("slave", {"m1": (HIGH, 0), "mb1": (LOW, 0), "s1": (LATCH, 1), "stage1_q": (OTHER, -1),
               "m2": (OTHER, -1), "mb2": (LATCH, 1), "s2": (LOW, 0), "sb2": (HIGH, 0)}, LOW),
    ("stage2_master", {"m1": (HIGH, 0), "mb1": (LOW, 0), "s1": (LOW, 0), "stage1_q": (HIGH, 0),
                       "m2": (LATCH, 1), "mb2": (OTHER, -1), "s2": (OTHER, -1), "sb2": (LATCH, 1)}, HIGH),
    ("stage2_slave", {"m1": (HIGH, 0), "mb1": (LOW, 0), "s1": (LOW, 0), "stage1_q": (HIGH, 0),
                      "m2": (HIGH, 0), "mb2": (LOW, 0), "s2": (LATCH, 1), "sb2": (OTHER, -1)}, LOW),
])
def test_sync2_divergence_starts(loop, started, clock):
    lines = bench.states(SYNC2_FLOP, CORNER, "ic", loop, (LATCH, OTHER))
    expected = []
    for node, (level, sense) in started.items():
        expected += [f"alterparam level_{node} = {level:g}", f"alterparam free_{node} = {sense}"]
    assert lines == expected
    assert bench.clock_wave(CORNER, "ic", loop, 1e-9) == f"alter @vclk[pwl] = [ 0 {clock:g} 1 {clock:g} ]"


def test_sync2_bisection_starts_every_stage_from_d_low():
    lines = bench.states(SYNC2_FLOP, CORNER, "bisect", "slave")
    levels = {"m1": HIGH, "mb1": LOW, "s1": LOW, "stage1_q": HIGH, "m2": HIGH, "mb2": LOW, "s2": LOW, "sb2": HIGH}
    for node, level in levels.items():
        assert f"alterparam level_{node} = {level:g}" in lines and f"alterparam free_{node} = 0" in lines


SYNC2_BALANCE = {loop: (LATCH, OTHER) for loop in SYNC2_LOOPS}


def test_sync2_deck_holds_every_search_once():
    deck = bench.tau_deck(SYNC2_FLOP, CORNER, searches=bench.searches_of(SYNC2_FLOP, later=True),
                          balance=SYNC2_BALANCE)
    for kind, loop in bench.SEARCHES + LATER_SEARCHES:
        assert deck.count(f"print {kind}_{loop}_straddle") == 1
    assert not any(line.startswith("let lo_bisect_stage2") for line in deck)
    stage1 = bench.tau_deck(SYNC2_FLOP, CORNER, balance=SYNC2_BALANCE)
    assert not any("stage2" in line for line in stage1 if line.startswith("print"))


def test_sync2_deck_without_a_stage_2_balance_fails():
    balance = dict(SYNC2_BALANCE)
    del balance["stage2_slave"]
    with pytest.raises(SimulationError, match="stage2_slave loop needs its balanced state"):
        bench.tau_deck(SYNC2_FLOP, CORNER, searches=LATER_SEARCHES, balance=balance)


def output_measures(deck):
    return {line for line in deck if line.startswith("meas tran") and "v(" in line}


def test_sync2_window_is_read_from_stage1_q():
    # stage1_q falls when stage 1 captures D high; Q moves only a cycle later
    deck = bench.tau_deck(SYNC2_FLOP, CORNER, searches=(("bisect", "master"),))
    assert output_measures(deck) == {"meas tran tout when v(xdut.stage1_q)=0.9 fall=last td=4.000000000e-10"}
    flop_deck = bench.tau_deck(bench.Flop("rr_dfxtp_tg_1", SYNC2_CELL, bench.LOOPS["rr_dfxtp_tg_1"]), CORNER,
                               searches=(("bisect", "master"),))
    assert output_measures(flop_deck) == {"meas tran tout when v(q)=0.9 rise=last td=4.000000000e-10"}
    window = bench.window_deck(SYNC2_FLOP, CORNER, [1e-15], 1e-9)
    assert {line.split(" when ")[1].split("=")[0] for line in output_measures(window)} == {"v(xdut.stage1_q)"}


def sync2_values(drop=None):
    values = printed_values()
    for kind, loop in LATER_SEARCHES:
        name = f"{kind}_{loop}"
        values[f"{name}_straddle"] = [1.0]
        values[name] = [0.6]
        values[f"{name}_width"] = [1e-11]
        values[f"{name}_high_side"] = [1.0]
        values[f"{name}_bracket"] = [bench.BALANCE_BRACKET]
        for index, offset in enumerate(bench.OFFSETS[kind]):
            values[f"{name}_{index}"] = [1e-9 - TAU * math.log(offset / bench.OFFSETS[kind][-1])]
            values[f"{name}_side{index}"] = [1.0]
    if drop:
        del values[drop]
    return values


def test_read_of_sync2_gives_stage_2_by_divergence():
    found = bench.read(sync2_values(), SYNC2_FLOP, "test", bench.SEARCHES + LATER_SEARCHES)
    assert sorted(found) == sorted((loop, kind) for kind, loop in bench.SEARCHES + LATER_SEARCHES)
    assert "output_points" not in found["stage2_master", "ic"]
    assert len(found["master", "bisect"]["output_points"]) == len(bench.OFFSETS["bisect"])


@pytest.mark.parametrize("drop", ["ic_stage2_master_straddle", "ic_stage2_slave_4", "ic_stage2_slave_high_side",
                                  "ic_stage2_master_bracket"])
def test_read_of_sync2_missing_a_stage_2_value_fails(drop):
    with pytest.raises(SimulationError):
        bench.read(sync2_values(drop=drop), SYNC2_FLOP, "test", bench.SEARCHES + LATER_SEARCHES)


def test_read_of_sync2_names_stage1_q_when_it_does_not_follow():
    values = sync2_values()
    values["bisect_master_q1"] = [-1.0]
    with pytest.raises(SimulationError, match="stage1_q of point 1e-12 did not follow its master loop"):
        bench.read(values, SYNC2_FLOP, "test")


STAGE1_TAUS = {("master", "bisect"): 70e-12, ("master", "ic"): 71e-12,
               ("slave", "bisect"): 60e-12, ("slave", "ic"): 61e-12}


def test_sync2_record_keeps_stage_2_apart():
    taus = {**STAGE1_TAUS, ("stage2_master", "ic"): 66e-12, ("stage2_slave", "ic"): 58e-12}
    result = tau_main.record(SYNC2_FLOP, CORNER, found_points(taus), 80.0, SYNC2_BALANCE)
    assert result["window_output"] == "stage1_q"
    assert result["worse_loop"] == "master"
    assert result["tau_ps"] == pytest.approx(70.5, rel=1e-6)
    assert sorted(result["later_loops"]) == ["stage2_master", "stage2_slave"]
    assert result["later_loops"]["stage2_master"]["tau_ps"] == pytest.approx(66.0, rel=1e-6)
    assert result["later_loops"]["stage2_slave"]["balance_v"] == [LATCH, OTHER]
    assert result["missing"] == []

    # the window comes from the stage1_q points of the master's deep region
    master = result["loops"]["master"]["bisect"]
    deep = [point for point in master["output_points"] if point[0] in master["deep_offsets"]]
    assert result["window_ns"] == pytest.approx(tau_main.window(deep, 70.5e-12) * 1e9, rel=1e-12)

    figures = tau_main.bench_figures(result, 75.0)
    assert figures["tau_stage2_master_ic_ps"] == pytest.approx(66.0, rel=1e-6)
    assert figures["tau_stage2_slave_ic_ps"] == pytest.approx(58.0, rel=1e-6)
    assert figures["ratio_to_kit"] == pytest.approx(70.5 / 75.0, rel=1e-6)
    assert figures["later_over_stage1"] == pytest.approx(66.0 / 71.0, rel=1e-6)


@pytest.mark.parametrize("stage2, ratio", [
    ((75e-12, 65e-12), 75.0 / 71.0),
    ((50e-12, 72e-12), 72.0 / 71.0),
    ((72e-12, 50e-12), 72.0 / 71.0),
])
def test_later_over_stage1_takes_the_worst_of_each(stage2, ratio):
    taus = {**STAGE1_TAUS, ("stage2_master", "ic"): stage2[0], ("stage2_slave", "ic"): stage2[1]}
    result = tau_main.record(SYNC2_FLOP, CORNER, found_points(taus), 80.0, SYNC2_BALANCE)
    assert tau_main.bench_figures(result, 75.0)["later_over_stage1"] == pytest.approx(ratio, rel=1e-6)


def test_stage1_worse_by_divergence_in_the_slave():
    taus = {("master", "bisect"): 70e-12, ("master", "ic"): 60e-12, ("slave", "bisect"): 60e-12,
            ("slave", "ic"): 68e-12, ("stage2_master", "ic"): 62e-12, ("stage2_slave", "ic"): 64e-12}
    result = tau_main.record(SYNC2_FLOP, CORNER, found_points(taus), 80.0, SYNC2_BALANCE)
    assert tau_main.later_ratio(result) == pytest.approx(64.0 / 68.0, rel=1e-6)


def test_sync2_stage_2_without_a_fit_is_left_out():
    taus = {**STAGE1_TAUS, ("stage2_master", "ic"): 66e-12, ("stage2_slave", "ic"): 58e-12}
    found = found_points(taus, broken={("stage2_slave", "ic")})
    found["stage2_master", "ic"] = {"error": "the bracket does not straddle the boundary", "points": []}
    result = tau_main.record(SYNC2_FLOP, CORNER, found, 80.0, SYNC2_BALANCE)
    assert result["later_loops"]["stage2_slave"]["tau_ps"] is None
    assert "error" in result["later_loops"]["stage2_slave"]["ic"]
    assert result["missing"][0] == "stage2_master loop by ic: the bracket does not straddle the boundary"
    assert result["missing"][1].startswith("stage2_slave loop by ic: ")
    # stage 1's figures stand
    assert result["tau_ps"] == pytest.approx(70.5, rel=1e-6)
    figures = tau_main.bench_figures(result, 75.0)
    assert not {"tau_stage2_master_ic_ps", "tau_stage2_slave_ic_ps", "later_over_stage1"} & set(figures)
    assert figures["agree_pct"] == pytest.approx(100 / 60, rel=1e-6)


def test_flop_record_has_no_later_loops():
    result = tau_main.record(FLOP, CORNER, found_points(STAGE1_TAUS), 12.0)
    assert "later_loops" not in result and result["window_output"] == "Q"
    assert "later_over_stage1" not in tau_main.bench_figures(result, 70.0)


def test_sync2_record_of_stage_1_alone():
    result = tau_main.record(SYNC2_FLOP, CORNER, found_points(STAGE1_TAUS), 80.0)
    assert "later_loops" not in result
    assert "later_over_stage1" not in tau_main.bench_figures(result, 75.0)


def test_later_stages_of_a_flop_fail(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* nothing\n")
    code = tau_main.main(["rr_dfxtp_tg_1", "--corner", "tt_025C_1v80", "--netlist", str(netlist),
                          "--run-dir", str(tmp_path / "run"), "--out", str(tmp_path / "out.json"), "--later-stages"])
    assert code == 1
    assert "rr_dfxtp_tg_1 has no later stages" in capsys.readouterr().err


def test_sync2_slave_bracket_holds_a_capture(tmp_path, monkeypatch):
    # With CLK high for the flip-flop's 180 ps at tt, the slave gate of the extracted rr_sync2_1 never
    # opened far enough to capture, and its bracket held no boundary. One bisection step and one fit
    # point keep the run short.
    netlist = ROOT / "build" / "extracted" / f"{SYNC2}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make extract builds it")
    low, high = bench.DATA_BRACKET["tt"]
    monkeypatch.setitem(bench.SEARCH_RESOLUTION, "bisect", (high - low) / 2)
    monkeypatch.setitem(bench.OFFSETS, "bisect", [1e-11])
    cell = bench.flop(SYNC2, netlist)
    deck = bench.tau_deck(cell, CORNER, searches=(("bisect", "slave"),))
    stop = bench.EDGE + bench.WINDOW["tt"]
    assert bench.clock_wave(CORNER, "bisect", "slave", stop, bench.slave_high(cell, CORNER)) in deck
    values, _ = spice.run("\n".join(deck), tmp_path, "bracket")
    assert values["bisect_slave_straddle"][-1] == 1


# widths in um of stage 1 of rr_sync2_1, those of commit 85f281d with every feedback device widened,
# each device found by its gate and channel nets
WIDE_FEEDBACK = [
    ("m1", {"mb1", "VGND"}, 0.52), ("m1", {"mb1", "VPWR"}, 0.55),
    ("mb1", {"mfb1_p", "VPWR"}, 0.55), ("clkn", {"m1", "mfb1_p"}, 0.55),
    ("clkp", {"m1", "mfb1_n"}, 0.52), ("mb1", {"mfb1_n", "VGND"}, 0.52),
    ("clkp", {"mb1", "s1"}, 0.42), ("clkn", {"mb1", "s1"}, 0.42),
    ("s1", {"stage1_q", "VGND"}, 0.52), ("s1", {"stage1_q", "VPWR"}, 0.64),
    ("stage1_q", {"sfb1_p", "VPWR"}, 0.55), ("clkp", {"s1", "sfb1_p"}, 0.55),
    ("clkn", {"s1", "sfb1_n"}, 0.52), ("stage1_q", {"sfb1_n", "VGND"}, 0.52),
]


def resized(text, widths):
    """The extracted netlist with each listed device at its width, areas and perimeters scaled to match."""
    lines = text.splitlines()
    done = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("X") or not fields[5].startswith("sky130_fd_pr__"):
            continue
        gate, channel = fields[2].split("__")[0], {field.split("__")[0] for field in (fields[1], fields[3])}
        for number, (wanted, nets, width) in enumerate(widths):
            if (gate, channel) != (wanted, nets):
                continue
            params = dict(field.split("=") for field in fields[6:])
            old = float(params["w"])
            params["w"] = f"{width:g}"
            for area in ("ad", "as"):
                params[area] = f"{float(params[area]) * width / old:.5g}"
            for perimeter in ("pd", "ps"):
                params[perimeter] = f"{float(params[perimeter]) + 2 * (width - old):.5g}"
            model = fields[5]
            if "nfet" in model:
                # the narrow nfet model covers widths below 0.42 um
                model = "sky130_fd_pr__special_nfet_01v8" if width < 0.42 else "sky130_fd_pr__nfet_01v8"
            lines[index] = " ".join(fields[:5] + [model] + [f"{name}={value}" for name, value in params.items()])
            done.add(number)
    missing = [widths[number] for number in range(len(widths)) if number not in done]
    if missing:
        pytest.fail(f"no device of the extracted netlist for {missing}")
    return "\n".join(lines) + "\n"


def test_divergence_of_a_master_whose_hand_balance_lies_on_a_fold(tmp_path, monkeypatch):
    # With the stage 1 feedback devices widened, the hand calculation read the master's balance across
    # a fold and put mb1 90 mV low at tt on the netlist of commit 85f281d, where the 40 mV bracket held
    # no boundary. Later drawings fold less, so mb1 is moved down by that much again. A coarse search
    # and one fit point keep the run short.
    netlist = ROOT / "build" / "extracted" / f"{SYNC2}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make extract builds it")
    copy = tmp_path / f"{SYNC2}.spice"
    copy.write_text(resized(netlist.read_text(), WIDE_FEEDBACK))
    monkeypatch.setitem(bench.SEARCH_RESOLUTION, "ic", 1e-3)
    monkeypatch.setitem(bench.OFFSETS, "ic", [1e-3])
    cell = bench.flop(SYNC2, copy)
    latch, other = hand.hand_tau(cell, CORNER, tmp_path / "balance", loops=["master"])["master"]["balance_v"]
    searches = (("ic", "master"),)
    deck = bench.tau_deck(cell, CORNER, searches=searches, balance={"master": (latch, other - 0.09)})
    values, _ = spice.run("\n".join(deck), tmp_path, "fold")
    found = bench.read(values, cell, "fold", searches)["master", "ic"]
    assert "error" not in found, found["error"]
    assert found["bracket"] > bench.BALANCE_BRACKET
    assert abs(found["boundary"]) > bench.BALANCE_BRACKET
    assert len(found["points"]) == 1
