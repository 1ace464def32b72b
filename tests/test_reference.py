import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build/extracted"
KIT = "sky130_fd_sc_hd__dfxtp_1"
INVERTER_NETLIST = EXTRACTED / "sky130_fd_sc_hd__inv_1.spice"

# the package is imported from the work tree, without an install step
sys.path.insert(0, str(ROOT))

from resolve_row.char import datasheet, reference, spice  # noqa: E402
from resolve_row.char.spice import SimulationError  # noqa: E402

TT = "tt_025C_1v80"
ALPHA1 = {"alpha1": reference.PATTERNS["alpha1"]}
LIBERTY = [str(CASES / "char_rr_dfxtp_tg_1.json"), str(CASES / "char_rr_dfxtp_tg_1_ss.json")]
TAU = [str(CASES / f"tau_{name}.json") for name in ("rr_dfxtp_tg_1_tt", "rr_dfxtp_tg_1_ss", "kit_tt", "kit_ss")]


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make views and signoff extract first"
    return path



def control_deck(lines):
    """A deck that runs control lines on a resistor, without models."""
    return "\n".join(["* control lines", "R1 a 0 1k", "V1 a 0 1", ".control", *lines, "op", "quit", ".endc", ".end"])


# power split

@pytest.fixture(scope="module")
def capacitor_run(tmp_path_factory):
    """An inv_1 charging 20 fF through the meter, and four inv_1 inputs beside their mirrored copy."""
    corner = spice.corner(TT)
    vdd = corner.vdd
    period = 1e-9
    start, stop = 0.9e-9, 2.9e-9
    lines = [
        "* power split on a capacitor",
        *spice.header(corner),
        f".include {extracted('sky130_fd_sc_hd__inv_1')}",
        "Vdrv drv_supply 0 {vdd}",
        "Vother other_supply 0 {vdd}",
        f"Vin in 0 pulse({vdd:g} 0 0.5n 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})",
        "Xdrv in 0 0 drv_supply drv_supply out sky130_fd_sc_hd__inv_1",
        "Vq out cap 0",
        "Cload cap 0 20f",
        # four inverter inputs, once as instances and once mirrored
        "Vfour in four 0",
        *[f"Xfour{index} four 0 0 other_supply other_supply free{index} sky130_fd_sc_hd__inv_1" for index in range(4)],
        "Vmirror in mirror 0",
        "Vload load_supply 0 {vdd}",
        *reference.mirrored_load("m", "mirror", 4),
        ".control",
        "tran 10p 3n",
        *reference.split_lines("cap", {"drv": "vdrv"}, "vq", start, stop),
        "meas tran four_charge integ i(vfour) from=0 to=1n",
        "meas tran mirror_charge integ i(vmirror) from=0 to=1n",
        "print cap_drv",
        "print cap_load",
        "print four_charge",
        "print mirror_charge",
        "quit",
        ".endc",
        ".end",
    ]
    values, _ = spice.run("\n".join(lines), tmp_path_factory.mktemp("capacitor"), "capacitor")
    rising_edges = 2
    return values, vdd, rising_edges


def test_split_removes_c_v_squared_per_rising_edge(capacitor_run):
    values, vdd, rising_edges = capacitor_run
    energy = reference.energies(values, "cap", {"drv": "vdrv"}, vdd)
    assert energy["load"] == pytest.approx(rising_edges * 20e-15 * vdd**2, rel=0.03)
    assert energy["drv"] > energy["load"]
    assert reference.internal(energy["drv"], energy["load"]) == pytest.approx(energy["drv"] - energy["load"])


def test_mirrored_load_equals_instances(capacitor_run):
    values, _, _ = capacitor_run
    four = spice.require(values, ["four_charge", "mirror_charge"], "mirror")
    assert four["four_charge"] != 0
    assert four["mirror_charge"] == pytest.approx(four["four_charge"], rel=1e-3)


# clock and data power against pin capacitance

@pytest.fixture(scope="module")
def pin_capacitance(tmp_path_factory):
    """Charge over swing of the CLK net and of the D net with its three loads, and the energy of an unloaded driver."""
    corner = spice.corner(TT)
    vdd = corner.vdd
    lines = [
        "* pin capacitance",
        *spice.header(corner),
        f".include {extracted('sky130_fd_sc_hd__inv_1')}",
        f".include {extracted(KIT)}",
        "Vpwr pwr 0 {vdd}",
        "Vdrv drv_supply 0 {vdd}",
        f"Vclk clk_source 0 pwl(0 0 1n 0 1.04n {vdd:g})",
        f"Vd d_source 0 pwl(0 0 2n 0 2.04n {vdd:g})",
        "Vclkmeter clk_source clk 0",
        "Vdmeter d_source d 0",
        f"Xcell clk d 0 0 pwr pwr q {KIT}",
        *[f"Xload{index} d 0 0 pwr pwr free{index} sky130_fd_sc_hd__inv_1" for index in range(3)],
        # one full output cycle of a driver with nothing on its output
        f"Vin in 0 pwl(0 0 1n 0 1.04n {vdd:g} 2n {vdd:g} 2.04n 0)",
        "Xdrv in 0 0 drv_supply drv_supply out sky130_fd_sc_hd__inv_1",
        ".control",
        "tran 10p 3n",
        "meas tran clk_charge integ i(vclkmeter) from=0.9n to=1.9n",
        "meas tran d_charge integ i(vdmeter) from=1.9n to=2.9n",
        "meas tran drv_charge integ i(vdrv) from=0.9n to=2.9n",
        "print clk_charge",
        "print d_charge",
        "print drv_charge",
        "quit",
        ".endc",
        ".end",
    ]
    values, _ = spice.run("\n".join(lines), tmp_path_factory.mktemp("pins"), "pins")
    found = spice.require(values, ["clk_charge", "d_charge", "drv_charge"], "pins")
    return {
        "clk": found["clk_charge"] / vdd,
        "d": found["d_charge"] / vdd,
        "driver": -found["drv_charge"] * vdd,
    }


def test_clock_and_data_power_match_pin_capacitance(pin_capacitance, tmp_path):
    corner = spice.corner(TT)
    vdd = corner.vdd
    deck = reference.deck(KIT, extracted(KIT), INVERTER_NETLIST, corner, loads=(4,), patterns=ALPHA1, searches=(), optima=())
    values, _ = spice.run(deck, tmp_path, "bench")
    figures = reference.read_patterns(values, corner, loads=(4,), patterns=ALPHA1)["alpha1"][4]

    # CLK rises once a cycle and D once in two; each driver also spends its own unloaded energy per output cycle
    clock_rate = 1 / reference.PERIOD
    data_rate = clock_rate * reference.activity(ALPHA1["alpha1"]["bits"]) / 2
    clock_expected = (pin_capacitance["clk"] * vdd**2 + pin_capacitance["driver"]) * clock_rate * 1e6
    data_expected = (pin_capacitance["d"] * vdd**2 + pin_capacitance["driver"]) * data_rate * 1e6

    # a factor of 1.4 either way, so that a factor of 2 is caught
    assert 1 / 1.4 < figures["clock_uw"] / clock_expected < 1.4
    assert 1 / 1.4 < figures["data_uw"] / data_expected < 1.4


# products

def test_pdp_and_edp_from_their_factors():
    assert reference.pdp(15.0, 600.0) == pytest.approx(9.0)
    assert reference.edp(15.0, 4000.0, 600.0) == pytest.approx(36000.0)

    results = {"random": {4: {"total_uw": 15.0}}}
    reference.products(results, {4: 600.0}, period=4e-9)
    assert results["random"][4]["pdp_fj"] == pytest.approx(9.0)
    assert results["random"][4]["edp_fj_ps"] == pytest.approx(36000.0)
    assert results["random"][4]["clock_to_q_ps"] == 600.0


# picks of the worse, least and greatest

@pytest.mark.parametrize("rise, fall", [(120.0, 150.0), (150.0, 120.0)])
def test_clock_to_q_is_the_worse_direction(rise, fall):
    results = {"alpha1": {4: {"clock_to_q_rise_ps": rise, "clock_to_q_fall_ps": fall}}}
    assert reference.load_delays(results) == {4: 150.0}


@pytest.mark.parametrize("first, second", [(40.0, 55.0), (55.0, 40.0)])
def test_setup_hold_and_optimum_are_the_larger_direction(first, second):
    timing = {}
    for figure in ("setup", "hold", "optimum"):
        timing[f"{figure}_rise_ps"] = first
        timing[f"{figure}_fall_ps"] = second
    timing["optimum_rise_d_to_q_ps"] = first + 300
    timing["optimum_fall_d_to_q_ps"] = second + 300
    summary = reference.summarise(timing)
    assert summary["setup_ps"] == summary["hold_ps"] == summary["optimum_ps"] == 55.0
    assert summary["optimum_d_to_q_ps"] == 355.0


def test_negative_hold_picks_the_later_direction():
    assert reference.summarise({"hold_rise_ps": -120.0, "hold_fall_ps": -70.0})["hold_ps"] == -70.0
    assert reference.summarise({"hold_rise_ps": -70.0, "hold_fall_ps": -120.0})["hold_ps"] == -70.0


@pytest.mark.parametrize("minimum", [0.23, 0.71])
def test_golden_search_finds_the_least(minimum, tmp_path):
    body = [f"let f = (x - {minimum}) * (x - {minimum})", "let value = 10 * x"]
    lines = ["let x = 0", "let f = 0", "let value = 0"] + reference.golden("least", body, "0", "1", 14)
    values, _ = spice.run(control_deck(lines), tmp_path, "golden")
    found = spice.require(values, ["least", "least_x", "least_f"], "golden")
    assert found["least_x"] == pytest.approx(minimum, abs=0.01)
    assert found["least"] == pytest.approx(10 * found["least_x"])
    assert found["least_f"] == pytest.approx((found["least_x"] - minimum) ** 2)


def test_golden_tie_moves_up(tmp_path):
    body = ["let f = 1", "let value = x"]
    lines = ["let x = 0", "let f = 0", "let value = 0"] + reference.golden("flat", body, "0", "1", 3)
    lines += ["print a_flat"]
    values, _ = spice.run(control_deck(lines), tmp_path, "golden")
    assert values["a_flat"][-1] > 0


# brackets

def test_bracket_that_does_not_straddle_fails(tmp_path):
    corner = spice.corner(TT)
    searches = ("setup_rise",)
    # both ends pass, so the boundary is below the bracket
    deck = reference.deck(
        KIT, extracted(KIT), INVERTER_NETLIST, corner, loads=(4,), patterns=ALPHA1, searches=searches, optima=(),
        brackets={"setup_rise": (400e-12, 600e-12)}, steps=1,
    )
    values, _ = spice.run(deck, tmp_path, "straddle")
    with pytest.raises(SimulationError, match="does not straddle"):
        reference.read_timing(values, KIT, searches=searches, optima=())


def test_unprinted_straddle_fails():
    values = {"failures": [0.0], "pin_setup_rise": [2e-10], "setup_rise": [3e-10]}
    with pytest.raises(SimulationError, match="printed no result"):
        reference.read_timing(values, KIT, searches=("setup_rise",), optima=())


def test_failed_measures_fail():
    values = {"failures": [2.0], "setup_rise_straddle": [1.0], "setup_rise": [3e-10], "pin_setup_rise": [2e-10]}
    with pytest.raises(SimulationError, match="measures of the timing trials failed"):
        reference.read_timing(values, KIT, searches=("setup_rise",), optima=())


# ngspice output

def run_command(tmp_path):
    out = tmp_path / "out.json"
    status = reference.main([
        "reference_cell", "--corner", TT,
        "--netlist", str(CASES / "reference_cell.spice"),
        "--inverter", str(CASES / "reference_inv_1.spice"),
        "--run-dir", str(tmp_path / "run"), "--out", str(out),
    ])
    return status, out


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, out = run_command(tmp_path)
    assert status == 1 and not out.exists()
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, capsys, fake_ngspice):
    fake_ngspice("reference_garbled_ngspice.sh")
    status, out = run_command(tmp_path)
    assert status == 1 and not out.exists()
    assert "unparsed value line" in capsys.readouterr().err


def test_silent_ngspice_fails(tmp_path, monkeypatch, capsys, fake_ngspice):
    fake_ngspice("reference_silent_ngspice.sh")
    status, out = run_command(tmp_path)
    assert status == 1 and not out.exists()
    assert "no value printed for alpha1_n4_clk" in capsys.readouterr().err


def test_wrong_ports_fail(tmp_path):
    with pytest.raises(SimulationError, match="expected CLK D VGND VNB VPB VPWR Q"):
        reference.check_ports(CASES / "reference_inv_1.spice", "sky130_fd_sc_hd__inv_1", reference.CELL_PORTS)


# patterns

def test_random_pattern_is_the_stated_lfsr():
    assert reference.lfsr(0b0111, 8) == [1, 1, 1, 0, 0, 0, 1, 0]
    assert reference.activity(reference.PATTERNS["random"]["bits"]) == 0.5
    assert reference.activity(reference.PATTERNS["alpha1"]["bits"]) == 1.0
    # a maximal 4-bit sequence repeats after 15 bits
    assert reference.lfsr(0b0111, 30)[:15] == reference.lfsr(0b0111, 30)[15:]


@pytest.mark.parametrize("name", list(reference.PATTERNS))
def test_window_holds_each_toggle_once(name):
    bits = reference.PATTERNS[name]["bits"]
    sequence, first, start, stop = reference.timeline(bits)
    assert stop - start == pytest.approx(len(bits) * reference.PERIOD)
    window = sequence[first - 1:first + len(bits) + 1]
    # Q toggles at the window's edges, D a quarter period after each
    q_toggles = sum(window[index] != window[index - 1] for index in range(1, len(bits) + 1))
    d_toggles = sum(window[index + 1] != window[index] for index in range(1, len(bits) + 1))
    assert q_toggles == d_toggles == round(reference.activity(bits) * len(bits))


# datasheet

def build_page(arguments):
    """datasheet.main with the tau records and a plot beside the page."""
    out = Path(arguments[arguments.index("--out") + 1])
    return datasheet.main([*arguments, "--plot", str(out.with_name("page_tau.svg")), "--tau", *TAU])


def reports(tmp_path, skip=()):
    base = json.loads((CASES / "reference_report.json").read_text())
    paths = []
    for cell in datasheet.CELLS:
        for number, corner in enumerate(spice.corners()):
            if (cell, corner.name) in skip:
                continue
            report = json.loads(json.dumps(base))
            report["cell"] = cell
            report["corner"]["name"] = corner.name
            report["results"]["random"]["4"]["total_uw"] += number + (cell == datasheet.KIT)
            path = tmp_path / f"{cell}.{corner.name}.json"
            path.write_text(json.dumps(report))
            paths.append(path)
    return paths


def test_datasheet_is_deterministic(tmp_path):
    paths = reports(tmp_path)
    first, second = tmp_path / "first.rst", tmp_path / "second.rst"
    assert build_page(["--out", str(first), *map(str, paths), "--liberty", *LIBERTY]) == 0
    assert build_page(["--out", str(second), *map(str, reversed(paths)), "--liberty", *reversed(LIBERTY)]) == 0
    text = first.read_text()
    assert text == second.read_text()
    assert "resolve_row.char.datasheet" in text and "make docs" in text
    assert "Design of Memory Elements for High-Speed Applications, section 3c" in text
    assert text.index("rr_dfxtp_tg_1\n") < text.index(f"{datasheet.KIT}\n")


def test_datasheet_needs_every_cell_and_corner(tmp_path, capsys):
    paths = reports(tmp_path, skip={(datasheet.KIT, "ss_100C_1v60")})
    assert build_page(["--out", str(tmp_path / "page.rst"), *map(str, paths), "--liberty", *LIBERTY]) == 1
    assert "no report of sky130_fd_sc_hd__dfxtp_1 at ss_100C_1v60" in capsys.readouterr().err
    assert not (tmp_path / "page.rst").exists()


def test_datasheet_rejects_garbled_report(tmp_path, capsys):
    paths = reports(tmp_path)
    paths[0].write_text("{ not json")
    assert build_page(["--out", str(tmp_path / "page.rst"), *map(str, paths), "--liberty", *LIBERTY]) == 1
    assert "datasheet:" in capsys.readouterr().err


def test_datasheet_rejects_missing_figure(tmp_path, capsys):
    paths = reports(tmp_path)
    report = json.loads(paths[1].read_text())
    del report["timing"]["setup_ps"]
    paths[1].write_text(json.dumps(report))
    assert build_page(["--out", str(tmp_path / "page.rst"), *map(str, paths), "--liberty", *LIBERTY]) == 1
    assert "timing.setup_ps" in capsys.readouterr().err


# Liberty figures on the datasheet

def test_datasheet_needs_a_record_of_each_corner(tmp_path, capsys):
    paths = reports(tmp_path)
    assert build_page(["--out", str(tmp_path / "page.rst"), *map(str, paths), "--liberty", LIBERTY[0]]) == 1
    assert "no characterisation record of rr_dfxtp_tg_1 at ss_100C_1v60" in capsys.readouterr().err


def test_datasheet_rejects_a_second_record(tmp_path, capsys):
    paths = reports(tmp_path)
    arguments = ["--out", str(tmp_path / "page.rst"), *map(str, paths), "--liberty", *LIBERTY, LIBERTY[0]]
    assert build_page(arguments) == 1
    assert "a second characterisation record" in capsys.readouterr().err


def test_datasheet_rejects_garbled_record(tmp_path, capsys):
    paths = reports(tmp_path)
    garbled = CASES / "char_garbled.json"
    assert build_page(["--out", str(tmp_path / "page.rst"), *map(str, paths), "--liberty", str(garbled), LIBERTY[1]]) == 1
    assert "char_garbled.json" in capsys.readouterr().err


def test_datasheet_rejects_different_grids(tmp_path, capsys):
    paths = reports(tmp_path)
    record = json.loads(Path(LIBERTY[1]).read_text())
    record["arcs"][0]["index_2"] = [0.0005, 0.009, 0.05]
    other = tmp_path / "ss.json"
    other.write_text(json.dumps(record))
    assert build_page(["--out", str(tmp_path / "page.rst"), *map(str, paths), "--liberty", LIBERTY[0], str(other)]) == 1
    assert "different delay grids" in capsys.readouterr().err


@pytest.mark.parametrize("grid, expected", [([0.005, 0.05], "load 5 fF"), ([0.05, 0.01], "load 10 fF")])
def test_datasheet_quotes_the_nearest_grid_point(tmp_path, grid, expected):
    paths = reports(tmp_path)
    liberty = []
    for source in LIBERTY:
        record = json.loads(Path(source).read_text())
        arc = record["arcs"][0]
        arc["index_2"] = grid
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            arc[key] = [row[: len(grid)] for row in arc[key]]
        path = tmp_path / Path(source).name
        path.write_text(json.dumps(record))
        liberty.append(str(path))
    page = tmp_path / "page.rst"
    assert build_page(["--out", str(page), *map(str, paths), "--liberty", *liberty]) == 0
    assert expected in page.read_text()
