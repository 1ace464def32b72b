import re
from decimal import Decimal
from pathlib import Path

import pytest

from resolve_row import sites, template

CASES = Path(__file__).resolve().parent / "cases"
VIEWS = Path(__file__).resolve().parents[1] / "views" / "lef"
KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"


def run(capsys, *arguments):
    code = sites.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def printed(out):
    return dict(line.split(" = ") for line in out.splitlines())


def rail_extent(path, macro):
    """Width of a macro from the met1 rectangles of its rails, read apart from SIZE."""
    text = Path(path).read_text()
    body = re.search(rf"^MACRO {macro}\n(.*?)^END {macro}\n", text, re.M | re.S).group(1)
    edges = []
    for rail in ("VGND", "VPWR"):
        pin = re.search(rf"^\s*PIN {rail}\n(.*?)^\s*END {rail}\n", body, re.M | re.S).group(1)
        metal = re.search(r"LAYER met1 ;\n((?:\s*RECT .*\n)+)", pin).group(1)
        for rect in re.findall(r"RECT (\S+) \S+ (\S+) \S+ ;", metal):
            edges.extend(Decimal(edge) for edge in rect)
    return max(edges) - min(edges)


# widths, two ways

@pytest.mark.parametrize("path, macro, count", [
    (VIEWS / "rr_dfxtp_tg_1.lef", "rr_dfxtp_tg_1", 17),
    (CASES / "sites_sync2_31.lef", "rr_sync2_1", 31),
    (CASES / "sites_sync3_39.lef", "rr_sync3_1", 39),
    (Path(sites.KIT_LEF), KIT_FLOP, 16),
])
def test_size_agrees_with_rails(path, macro, count):
    site = sites.size(sites.TECH_LEF, "SITE", "unithd")
    width, height = sites.size(path, "MACRO", macro)

    assert rail_extent(path, macro) == width
    assert height == site[1]
    assert sites.count(path, macro, "unithd", site) == count


def test_kit_flop_from_its_lef():
    site = sites.size(sites.TECH_LEF, "SITE", "unithd")

    assert site == (Decimal("0.46"), Decimal("2.72"))
    assert sites.size(sites.KIT_LEF, "MACRO", KIT_FLOP) == (Decimal("7.36"), Decimal("2.72"))
    assert sites.count(sites.KIT_LEF, KIT_FLOP, "unithd", site) == 16


def test_kit_flop_agrees_with_rule_table():
    rules = template.load()["template"]
    width, height = sites.size(sites.KIT_LEF, "MACRO", KIT_FLOP)

    assert float(width) == pytest.approx(rules["kit_dfxtp_1_width"], abs=1e-9)
    assert float(sites.size(sites.TECH_LEF, "SITE", "unithd")[0]) == pytest.approx(rules["site"], abs=1e-9)


# figures against the chain

def test_one_site_under_the_chain(capsys):
    code, out, err = run(capsys, CASES / "sites_sync2_31.lef")

    assert code == 0, err
    assert printed(out) == {
        "rr_sync2_1_sites": "31",
        "rr_sync2_1_chain_sites": "32",
        "rr_sync2_1_saved": "1",
        "rr_sync2_1_ratio": "0.96875",
    }


def test_as_wide_as_the_chain_prints_zero(capsys):
    code, out, err = run(capsys, CASES / "sites_sync2_32.lef")

    assert code == 0, err
    assert "rr_sync2_1_saved = 0\n" in out
    assert printed(out)["rr_sync2_1_ratio"] == "1"


def test_one_site_past_the_chain(capsys):
    code, out, err = run(capsys, CASES / "sites_sync2_33.lef")

    assert code == 0, err
    assert printed(out)["rr_sync2_1_saved"] == "-1"
    assert printed(out)["rr_sync2_1_ratio"] == "1.03125"


@pytest.mark.parametrize("order", [("sites_sync2_31.lef", "sites_sync3_39.lef"), ("sites_sync3_39.lef", "sites_sync2_31.lef")])
def test_each_cell_has_its_own_chain(capsys, order):
    code, out, err = run(capsys, *(CASES / name for name in order))
    figures = printed(out)

    assert code == 0, err
    assert (figures["rr_sync2_1_sites"], figures["rr_sync2_1_chain_sites"], figures["rr_sync2_1_saved"]) == ("31", "32", "1")
    assert (figures["rr_sync3_1_sites"], figures["rr_sync3_1_chain_sites"], figures["rr_sync3_1_saved"]) == ("39", "48", "9")


def test_reset_chain_reads_its_own_flop(capsys):
    code, out, err = run(capsys, CASES / "sites_sync2r_36.lef")

    assert code == 0, err
    assert printed(out)["rr_sync2r_1_chain_sites"] == "40"
    assert printed(out)["rr_sync2r_1_saved"] == "4"


def test_netlist_of_the_cell(capsys):
    code, out, err = run(capsys, CASES / "sites_sync2_31.lef", "--netlist", CASES / "sites_sync2.spice")

    assert code == 0, err
    assert printed(out)["rr_sync2_1_saved"] == "1"


# inputs that must fail

@pytest.mark.parametrize("arguments, message", [
    (["sites_sync2_no_size.lef"], "MACRO rr_sync2_1 has no SIZE"),
    (["sites_sync2_garbled_size.lef"], "unreadable SIZE"),
    (["sites_sync2_size_no_by.lef"], "unreadable SIZE"),
    (["sites_sync2_two_sizes.lef"], "2 SIZE statements"),
    (["sites_sync2_half_site.lef"], r"31\.500 sites"),
    (["sites_sync2_double_height.lef"], "5.440 um high"),
    (["sites_sync2_no_site.lef"], "MACRO rr_sync2_1 has no SITE"),
    (["sites_two_macros.lef"], "2 macros"),
    (["sites_sync2_31.lef", "sites_sync2_32.lef"], "a second LEF of rr_sync2_1"),
    (["sites_sync2_missing.lef"], "No such file"),
    (["sites_sync2_31.lef", "--kit-lef", "sites_kit_missing.lef"], "No such file"),
    (["sites_sync2r_36.lef", "--kit-lef", "tau_kit.lef"], "no MACRO sky130_fd_sc_hd__dfrtp_1"),
    (["sites_sync2_31.lef", "--tech-lef", "sites_tech_no_unithd.tlef"], "no SITE unithd"),
    (["sites_sync2_31.lef", "--netlist", "sites_sync2_no_q.spice"], "are not the pins"),
    (["sites_sync2_31.lef", "--netlist", "reference_cell.spice"], "no subcircuit of rr_sync2_1"),
])
def test_bad_input_fails(capsys, arguments, message):
    code, out, err = run(capsys, *(CASES / word if word.endswith((".lef", ".tlef", ".spice")) else word for word in arguments))

    assert code == 1
    assert out == ""
    assert re.search(message, err)


def test_cell_without_a_chain_fails(capsys):
    code, out, err = run(capsys, VIEWS / "rr_dfxtp_tg_1.lef")

    assert code == 1
    assert out == ""
    assert "rr_dfxtp_tg_1 replaces no chain" in err
