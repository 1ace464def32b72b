import json

import pytest

from resolve_row.char import cost


def record(folder, name, cell, corner, seconds):
    path = folder / name
    path.write_text(json.dumps({"cell": cell, "corner": {"name": corner}, "cpu_seconds": seconds}))
    return path


def test_sum_within_and_just_over(tmp_path):
    liberty = [
        record(tmp_path, "a.json", "cell_a", "tt", cost.BUDGET - 60.0),
        record(tmp_path, "b.json", "cell_b", "tt", cost.BUDGET - 60.0),
    ]
    reference = [
        record(tmp_path, "a.ref.json", "cell_a", "tt", 60.0),
        record(tmp_path, "b.ref.json", "cell_b", "tt", 60.1),
    ]
    rows = cost.table(liberty, reference)

    assert rows[0][:2] == ("cell_a", "tt")
    assert rows[0][4] == pytest.approx(cost.BUDGET)
    assert rows[0][5] is True
    assert rows[1][4] == pytest.approx(cost.BUDGET + 0.1)
    assert rows[1][5] is False


def test_records_pair_by_cell_and_corner(tmp_path):
    liberty = [record(tmp_path, "tt.json", "cell", "tt", 100.0), record(tmp_path, "ss.json", "cell", "ss", 120.0)]
    reference = [record(tmp_path, "ss.ref.json", "cell", "ss", 50.0), record(tmp_path, "tt.ref.json", "cell", "tt", 40.0)]

    totals = {(row[0], row[1]): row[4] for row in cost.table(liberty, reference)}
    assert totals == {("cell", "ss"): 170.0, ("cell", "tt"): 140.0}


def test_missing_reference_fails(tmp_path):
    liberty = [record(tmp_path, "a.json", "cell", "tt", 100.0)]
    with pytest.raises(cost.CostError, match="no reference record"):
        cost.table(liberty, [])


def test_second_record_fails(tmp_path):
    liberty = [record(tmp_path, "a.json", "cell", "tt", 100.0), record(tmp_path, "b.json", "cell", "tt", 90.0)]
    reference = [record(tmp_path, "r.json", "cell", "tt", 10.0)]
    with pytest.raises(cost.CostError, match="a second liberty record"):
        cost.table(liberty, reference)


@pytest.mark.parametrize("content", ["{not json", '{"cell": "c", "corner": {"name": "tt"}}', '{"cell": "c", "corner": {"name": "tt"}, "cpu_seconds": 0}', '[]'])
def test_garbled_record_fails(tmp_path, content):
    path = tmp_path / "bad.json"
    path.write_text(content)
    with pytest.raises(cost.CostError):
        cost.seconds(path)


def test_absent_record_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.seconds(tmp_path / "absent.json")


def test_main_prints_verdict(tmp_path, capsys):
    liberty = record(tmp_path, "a.json", "cell", "tt", 150.0)
    reference = record(tmp_path, "r.json", "cell", "tt", 40.0)
    assert cost.main(["--liberty", str(liberty), "--reference", str(reference)]) == 0
    assert "150.0 + 40.0 = 190.0 CPU s, over the budget of 180" in capsys.readouterr().out


def test_cell_without_reference_bench(tmp_path):
    liberty = [
        record(tmp_path, "flop.json", "flop", "tt", 120.0),
        record(tmp_path, "sync2.json", "rr_sync2_1", "tt", cost.BUDGET),
        record(tmp_path, "sync2_ss.json", "rr_sync2_1", "ss", cost.BUDGET + 0.1),
    ]
    reference = [record(tmp_path, "flop.ref.json", "flop", "tt", 60.0)]
    rows = {(row[0], row[1]): row[2:] for row in cost.table(liberty, reference, without_reference=["rr_sync2_1"])}

    assert rows[("flop", "tt")] == (120.0, 60.0, 180.0, True)
    assert rows[("rr_sync2_1", "tt")] == (cost.BUDGET, None, cost.BUDGET, True)
    assert rows[("rr_sync2_1", "ss")][3] is False


def test_named_cell_with_reference_record_fails(tmp_path):
    liberty = [record(tmp_path, "sync2.json", "rr_sync2_1", "tt", 100.0)]
    reference = [record(tmp_path, "sync2.ref.json", "rr_sync2_1", "tt", 40.0)]
    with pytest.raises(cost.CostError, match="has a reference record but is named as without"):
        cost.table(liberty, reference, without_reference=["rr_sync2_1"])


def test_named_cell_without_liberty_record_fails(tmp_path):
    liberty = [record(tmp_path, "flop.json", "flop", "tt", 100.0)]
    reference = [record(tmp_path, "flop.ref.json", "flop", "tt", 40.0)]
    with pytest.raises(cost.CostError, match="no liberty record of rr_sync2_1"):
        cost.table(liberty, reference, without_reference=["rr_sync2_1"])


def test_other_cells_still_need_their_reference(tmp_path):
    liberty = [record(tmp_path, "flop.json", "flop", "tt", 100.0), record(tmp_path, "s.json", "rr_sync2_1", "tt", 90.0)]
    with pytest.raises(cost.CostError, match="flop at tt has no reference record"):
        cost.table(liberty, [], without_reference=["rr_sync2_1"])


def test_main_prints_a_cell_without_reference(tmp_path, capsys):
    flop = record(tmp_path, "a.json", "flop", "tt", 150.0)
    sync = record(tmp_path, "s.json", "rr_sync2_1", "tt", 190.0)
    reference = record(tmp_path, "r.json", "flop", "tt", 20.0)
    arguments = ["--liberty", str(flop), str(sync), "--reference", str(reference), "--without-reference", "rr_sync2_1"]
    assert cost.main(arguments) == 0
    out = capsys.readouterr().out
    assert "characterisation flop tt: 150.0 + 20.0 = 170.0 CPU s, within the budget of 180" in out
    assert "characterisation rr_sync2_1 tt: 190.0 (no reference bench) = 190.0 CPU s, over the budget of 180" in out


def test_empty_without_reference_list_is_read(tmp_path, capsys):
    liberty = record(tmp_path, "a.json", "flop", "tt", 150.0)
    reference = record(tmp_path, "r.json", "flop", "tt", 20.0)
    assert cost.main(["--liberty", str(liberty), "--reference", str(reference), "--without-reference"]) == 0
    assert "150.0 + 20.0 = 170.0 CPU s" in capsys.readouterr().out
