import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT))

from resolve_row.char import datasheet, spice  # noqa: E402

LIBERTY = [str(CASES / "char_rr_dfxtp_tg_1.json"), str(CASES / "char_rr_dfxtp_tg_1_ss.json")]
TAU = [str(CASES / f"tau_{name}.json") for name in ("rr_dfxtp_tg_1_tt", "rr_dfxtp_tg_1_ss", "kit_tt", "kit_ss")]


@pytest.fixture
def pdk(tmp_path, monkeypatch):
    lef = tmp_path / "pdk" / datasheet.KIT_LEF
    lef.parent.mkdir(parents=True)
    shutil.copyfile(CASES / "tau_kit.lef", lef)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def reports(folder):
    base = json.loads((CASES / "reference_report.json").read_text())
    paths = []
    for cell in datasheet.CELLS:
        for corner in spice.corners():
            report = dict(base, cell=cell, corner=dict(base["corner"], name=corner.name))
            path = folder / f"{cell}.{corner.name}.reference.json"
            path.write_text(json.dumps(report))
            paths.append(str(path))
    return paths


def build(folder, tau=TAU, name="page"):
    folder.mkdir(parents=True, exist_ok=True)
    page, drawing = folder / "doc" / f"{name}.rst", folder / "doc" / f"{name}_tau.svg"
    arguments = ["--out", str(page), "--plot", str(drawing), *reports(folder), "--liberty", *LIBERTY]
    status = datasheet.main(arguments + (["--tau", *tau] if tau else []))
    return status, page, drawing


def changed_copy(folder, change):
    record = json.loads(Path(TAU[0]).read_text())
    change(record)
    path = folder / "tau.json"
    path.write_text(json.dumps(record))
    return [str(path), *TAU[1:]]


def section(text):
    return text[text.index("Metastability\n"):text.index("Runs\n")]


# table and plot

def test_table_and_plot(tmp_path, pdk):
    status, page, drawing = build(tmp_path)
    assert status == 0
    text = section(page.read_text())
    assert "make tau" in text and ".. image:: page_tau.svg" in text

    rows = text.split("   * - ")[2:]
    assert [row.split("\n")[0:2] for row in rows] == [
        ["tt_025C_1v80", "     - rr_dfxtp_tg_1"], ["tt_025C_1v80", "     - sky130_fd_sc_hd__dfxtp_1"],
        ["ss_100C_1v60", "     - rr_dfxtp_tg_1"], ["ss_100C_1v60", "     - sky130_fd_sc_hd__dfxtp_1"],
    ]
    first = [cell.strip() for cell in rows[0].split("     - ")[2:]]
    # per-period tau of 73.55 ps and 51.6 ps loops, against the kit's 67.55 ps and 49.2 ps (56.93 ps),
    # and the worse loop against the kit's per-period tau, 73.55 / 56.93
    assert first == ["74.1", "73.0", "52.0", "51.2", "73.5 (master)", "60.7", "1.07", "1.29", "21.27"]
    assert [cell.strip() for cell in rows[1].split("     - ")[-3:]] == ["1.00", "1.19", "20.02"]

    svg = drawing.read_text()
    assert svg.startswith("<svg ") and svg.endswith("</svg>\n")
    assert svg.count("<polyline ") == 4
    for label in ("10 ps", "1 ps", "100 fs", "10 fs", "1 fs", "clock-to-Q (ps)", "ss_100C_1v60"):
        assert f">{label}<" in svg


def test_method_without_fit(tmp_path, pdk):
    status, page, _ = build(tmp_path)
    assert status == 0
    text = section(page.read_text())
    ss = text.split("   * - ss_100C_1v60\n     - rr_dfxtp_tg_1\n")[1].split("   * - ")[0]
    assert [cell.strip() for cell in ss.split("     - ")[1:5]] == ["118.4", "116.9", "no fit", "81.6"]
    assert ("The slave loop of rr_dfxtp_tg_1 at ss_100C_1v60 has no fit by bisection slope, and its record gives "
            'the reason "2 points in the deep region, fewer than 3 (decade slopes 31.2, 48.0, 66.5, 70.1 ps)".') in text
    assert text.count("- no fit\n") == 1


def test_curve_without_points(tmp_path, pdk):
    def fail_search(record):
        record["loops"]["master"]["bisect"] = {"points": [], "error": "the bracket does not straddle the boundary"}
        record["loops"]["master"]["tau_ps"] = 73.0
        record.update(tau_ps=73.0, per_period_tau_ps=2 / (1 / 73.0 + 1 / 51.6))

    def drop_deepest(record):
        bisect = record["loops"]["master"]["bisect"]
        bisect["output_points"] = bisect["output_points"][:3]
        bisect["wrong_side"] = [1e-15, 1e-14]

    for change, expected in (
        (fail_search, "There is no curve of rr_dfxtp_tg_1 at tt_025C_1v80, because the bisection of its master "
                      "loop gives no clock-to-Q points."),
        (drop_deepest, "The curve of rr_dfxtp_tg_1 at tt_025C_1v80 has no point at 10 fs and 1 fs, where the "
                       "master loop resolved to the other side of the boundary."),
    ):
        folder = tmp_path / change.__name__
        folder.mkdir()
        status, page, drawing = build(folder, tau=changed_copy(folder, change))
        assert status == 0
        assert expected in page.read_text()
        assert drawing.read_text().count("<polyline ") == (3 if change is fail_search else 4)


def test_output_is_identical_when_rebuilt(tmp_path, pdk):
    first = build(tmp_path / "first")
    second = build(tmp_path / "second", tau=list(reversed(TAU)))
    assert first[0] == second[0] == 0
    assert first[1].read_bytes() == second[1].read_bytes()
    assert first[2].read_bytes() == second[2].read_bytes()


# faults

@pytest.mark.parametrize("tau, message", [
    ([], "no --tau records"),
    ([str(CASES / "tau_missing.json"), *TAU[1:]], "tau_missing.json not found"),
    ([str(CASES / "char_garbled.json"), *TAU[1:]], "char_garbled.json: unreadable"),
    (TAU[1:], "no tau record of rr_dfxtp_tg_1 at tt_025C_1v80"),
    ([*TAU, TAU[0]], "a second tau record"),
])
def test_records_are_checked(tmp_path, pdk, capsys, tau, message):
    status, page, drawing = build(tmp_path, tau=tau)
    assert status == 1
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1
    assert not page.exists() and not drawing.exists()


@pytest.mark.parametrize("change, message", [
    (lambda record: record.update(cell="rr_sync2r_1"), "tau of rr_sync2r_1 at corner tt_025C_1v80 is not part"),
    (lambda record: record["corner"].update(name="ff_n40C_1v95"), "at corner ff_n40C_1v95 is not part"),
    (lambda record: record["loops"]["master"]["bisect"].pop("tau_ps"), "has neither tau_ps nor error"),
    (lambda record: record["loops"]["slave"].update(tau_ps=float("nan")), "loops.slave.tau_ps is not a positive"),
    (lambda record: record.update(per_period_tau_ps=70.0), "does not follow"),
    (lambda record: record.update(worse_loop="slave"), "worse loop"),
    (lambda record: record["loops"]["master"]["bisect"].update(output_points=[]), "holds no points"),
])
def test_garbled_record_fails(tmp_path, pdk, capsys, change, message):
    status, _, _ = build(tmp_path, tau=changed_copy(tmp_path, change))
    assert status == 1
    assert message in capsys.readouterr().err


def test_missing_kit_lef_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    assert build(tmp_path)[0] == 1
    assert "not found" in capsys.readouterr().err


def test_plot_must_sit_beside_the_page(tmp_path, pdk, capsys):
    arguments = ["--out", str(tmp_path / "doc" / "page.rst"), "--plot", str(tmp_path / "page_tau.svg"),
                 *reports(tmp_path), "--liberty", *LIBERTY, "--tau", *TAU]
    assert datasheet.main(arguments) == 1
    assert "in the folder of" in capsys.readouterr().err
    assert datasheet.main(arguments[:2] + arguments[4:]) == 1
    assert "no --plot" in capsys.readouterr().err
