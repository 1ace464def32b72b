import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from resolve_row import cdl, study  # noqa: E402

SOURCE = ROOT / "cells" / "rr_sync2_1" / "rr_sync2_1.cdl"
FLIP_FLOP = {
    "XMNMF": 0.52, "XMPMF": 0.55, "XMNSF": 0.52, "XMPSF": 0.64,
    "XMNMB1": 0.36, "XMPMB1": 0.42, "XMNSB1": 0.36, "XMPSB1": 0.42,
    "XMNMB2": 0.36, "XMPMB2": 0.42, "XMNSB2": 0.36, "XMPSB2": 0.42,
    "XMNTS": 0.42, "XMPTS": 0.42,
}


def sizing(tmp_path, *variants):
    lines = []
    for name, widths in variants:
        lines += ["[[variant]]", f'name = "{name}"', "[variant.widths]"]
        lines += [f"{device} = {width}" for device, width in widths.items()]
    path = tmp_path / "sizing.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_study_table_sizes_every_stage_device():
    found = study.variants()
    assert "flip-flop" in found
    for entry in found.values():
        assert set(entry["widths"]) == set(study.STAGE_DEVICES)


@pytest.mark.parametrize("width, good", [(0.35, False), (0.36, True), (2.0, True), (2.01, False)])
def test_width_limits(tmp_path, width, good):
    path = sizing(tmp_path, ("a", {**FLIP_FLOP, "XMPMB1": width}))
    if good:
        assert study.variants(path)["a"]["widths"]["XMPMB1"] == width
    else:
        with pytest.raises(study.StudyError, match="width"):
            study.variants(path)


def test_a_missing_device_fails(tmp_path):
    widths = dict(FLIP_FLOP)
    del widths["XMNTS"]
    with pytest.raises(study.StudyError, match="no width for XMNTS"):
        study.variants(sizing(tmp_path, ("a", widths)))


def test_an_unknown_device_fails(tmp_path):
    with pytest.raises(study.StudyError, match="XMNQ"):
        study.variants(sizing(tmp_path, ("a", {**FLIP_FLOP, "XMNQ": 0.65})))


def test_a_repeated_name_fails(tmp_path):
    with pytest.raises(study.StudyError, match="repeats a"):
        study.variants(sizing(tmp_path, ("a", FLIP_FLOP), ("a", FLIP_FLOP)))


@pytest.mark.parametrize("text", ["[[variant]\nname = 1\n", "", "[[variant]]\n"])
def test_garbled_or_empty_tables_fail(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.variants(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(study.StudyError, match="No such file"):
        study.variants(tmp_path / "none.toml")


def test_the_cell_is_drawn_at_the_taken_variant():
    widths = study.variants()[study.taken()]["widths"]
    assert study.schematic(SOURCE, widths) == SOURCE.read_text()


def test_a_taken_variant_outside_the_table_fails(tmp_path):
    path = sizing(tmp_path, ("a", FLIP_FLOP))
    path.write_text('taken = "b"\n' + path.read_text())
    with pytest.raises(study.StudyError, match="taken variant b"):
        study.taken(path)


def test_widths_reach_both_stages_and_the_nfet_model_follows_the_width(tmp_path):
    widths = {**FLIP_FLOP, "XMNMB1": 0.42, "XMNTS": 0.41, "XMPMB1": 0.65}
    path = tmp_path / "variant.cdl"
    path.write_text(study.schematic(SOURCE, widths))
    devices = {device["name"]: device for device in cdl.read(path)["rr_sync2_1"]["devices"]}
    for stage in "12":
        assert (devices[f"XMNMB1{stage}"]["w"], devices[f"XMNMB1{stage}"]["model"]) == (0.42, study.NFET)
        assert (devices[f"XMNTS{stage}"]["w"], devices[f"XMNTS{stage}"]["model"]) == (0.41, study.SPECIAL_NFET)
        assert devices[f"XMPMB1{stage}"]["w"] == 0.65
        assert devices[f"XMPMB1{stage}"]["model"] == "sky130_fd_pr__pfet_01v8_hvt"
    assert devices["XMNQ"]["w"] == 0.65


def test_a_device_the_cell_lacks_fails(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text("\n".join(line for line in SOURCE.read_text().splitlines() if not line.startswith("XMNTS")) + "\n")
    with pytest.raises(study.StudyError, match="XMNTS not found"):
        study.schematic(path, FLIP_FLOP)


@pytest.mark.parametrize("checks, good", [
    ({"drc": "pass", "lvs": "pass"}, True),
    ({"drc": "fail", "lvs": "pass"}, False),
    ({"drc": "pass", "lvs": "fail"}, False),
    ({"drc": "pass"}, False),
])
def test_a_variant_counts_only_when_drc_and_lvs_pass(checks, good):
    report = {"checks": {name: {"status": status} for name, status in checks.items()}}
    if good:
        assert study.judged(report) == "clean"
    else:
        with pytest.raises(study.StudyError):
            study.judged(report)


def tau_record(master, slave, later=None):
    loops = {loop: {"bisect": {"tau_ps": value}, "ic": {"tau_ps": value}, "agree_pct": 0.0}
             for loop, value in (("master", master), ("slave", slave))}
    record = {"loops": loops, "tau_ps": max(master, slave)}
    if later is not None:
        record["later_loops"] = {"stage2_master": {"tau_ps": later[0]}, "stage2_slave": {"tau_ps": later[1]}}
    return record


def variant_folder(tmp_path, lef_width, taus):
    folder = tmp_path / "variant"
    (folder / "signoff").mkdir(parents=True)
    (folder / "rr_sync2_1.lef").write_text(
        f"MACRO rr_sync2_1\n  CLASS CORE ;\n  SIZE {lef_width} BY 2.720 ;\n  SITE unithd ;\nEND rr_sync2_1\n")
    (folder / "signoff" / "report.json").write_text(json.dumps(
        {"checks": {"drc": {"status": "pass"}, "lvs": {"status": "pass"}}}))
    for corner in study.CORNERS:
        (folder / f"tau_{corner}.json").write_text(json.dumps(taus[corner]))
        (folder / f"tau_{corner}.revision").write_text("abc1234\n")
        hand = {loop: {"c1_ff": 5.0, "tau_ps": 50.0} for loop in study.LOOPS}
        (folder / f"hand_{corner}.json").write_text(json.dumps(hand))
    return folder


def test_a_row_reads_sites_and_the_worse_later_stage(tmp_path):
    taus = {"tt_025C_1v80": tau_record(60.0, 70.0, (66.0, 64.0)),
            "ss_100C_1v60": tau_record(150.0, 140.0, (140.0, 155.0))}
    folder = variant_folder(tmp_path, "13.340", taus)
    row = study.row("a", folder, FLIP_FLOP, "abc1234")
    assert row["sites"] == 29
    assert row["corners"]["tt_025C_1v80"]["later_ps"] == 66.0
    assert row["corners"]["ss_100C_1v60"]["later_ps"] == 155.0

    # ratios to the kit, 70 / 70 and 150 / 180
    text = study.table([row], {"tt_025C_1v80": 70.0, "ss_100C_1v60": 180.0})
    assert "- 1.00" in text and "- 0.83" in text
    assert text.count("- 5.00/5.00") == 2


def test_a_width_off_the_site_grid_fails(tmp_path):
    taus = {corner: tau_record(60.0, 70.0) for corner in study.CORNERS}
    with pytest.raises(study.StudyError, match="not whole sites"):
        study.row("a", variant_folder(tmp_path, "13.500", taus), FLIP_FLOP, "abc1234")


def test_a_missing_tau_record_fails(tmp_path):
    taus = {corner: tau_record(60.0, 70.0) for corner in study.CORNERS}
    folder = variant_folder(tmp_path, "13.340", taus)
    (folder / "tau_ss_100C_1v60.json").unlink()
    with pytest.raises(study.StudyError, match="not found"):
        study.row("a", folder, FLIP_FLOP, "abc1234")


def test_a_record_of_another_revision_fails(tmp_path):
    taus = {corner: tau_record(60.0, 70.0) for corner in study.CORNERS}
    folder = variant_folder(tmp_path, "13.340", taus)
    (folder / "tau_ss_100C_1v60.revision").write_text("abc1234-dirty\n")
    with pytest.raises(study.StudyError, match="measured on abc1234-dirty"):
        study.row("a", folder, FLIP_FLOP, "abc1234")


def test_a_record_without_its_revision_fails(tmp_path):
    taus = {corner: tau_record(60.0, 70.0) for corner in study.CORNERS}
    folder = variant_folder(tmp_path, "13.340", taus)
    (folder / "tau_tt_025C_1v80.revision").unlink()
    with pytest.raises(study.StudyError, match="revision not found"):
        study.row("a", folder, FLIP_FLOP, "abc1234")


def test_a_schematic_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.cdl"
    path.write_text(SOURCE.read_text().replace("rr_sync2_1", "rr_other"))
    with pytest.raises(study.StudyError, match="no subcircuit rr_sync2_1"):
        study.schematic(path, FLIP_FLOP)
