import importlib.util
from pathlib import Path

import pytest

from resolve_row.layout import Box, Compiler, LayoutError, Pin, Stick, Via, Wire, gate, magic, node

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
INVERTER = CASES / "stick_inv.cdl"


def inverter(p_device="XMP", n_device="XMN", routes=None, name="rr_test_inv"):
    stick = Stick(name, min_gap=0.34, contact_band=(0.565, 1.915))
    stick.strip(node("VPWR"), gate(p_device, n_device, ("pn", 1.27)), node("Q", extra=0.21))
    stick.routes = routes

    def pins(place):
        x = place.gap("Q")
        return [Pin("D", 0.085, 1.105, place.col(p_device) + 0.085, 1.615),
                Pin("Q", x - 0.085, 0.255, x + 0.085, 2.465)]

    stick.pins = pins
    return stick


def compile_stick(stick, schematic=INVERTER):
    return Compiler(stick, schematic).compile()


def test_inverter_compiles():
    compiled = compile_stick(inverter())
    sites = compiled.placement.width / 0.46
    assert sites == pytest.approx(round(sites)) and compiled.placement.width < 2.0


def test_unknown_device_fails():
    with pytest.raises(LayoutError, match="XMQ, which the schematic lacks"):
        compile_stick(inverter(p_device="XMQ"))


def test_unplaced_device_fails(tmp_path):
    schematic = tmp_path / "two.cdl"
    text = INVERTER.read_text().replace(
        ".ends", "XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends")
    schematic.write_text(text)
    with pytest.raises(LayoutError, match="does not place XMN2"):
        compile_stick(inverter(), schematic)


def test_device_between_wrong_nodes_fails():
    stick = Stick("rr_test_inv")
    stick.strip(node("VPWR"), gate("XMP", "XMN", ("pn", 1.27)), node("sb"))
    with pytest.raises(LayoutError, match="XMP joins"):
        compile_stick(stick)


def test_pfet_in_n_row_fails():
    with pytest.raises(LayoutError, match="XMN is not a pfet"):
        compile_stick(inverter(p_device="XMN", n_device="XMP"))


def test_device_placed_twice_fails():
    stick = Stick("rr_test_inv", min_gap=0.34)
    for _ in range(2):
        stick.strip(node("VPWR"), gate("XMP", "XMN", ("pn", 1.27)), node("Q"))
    with pytest.raises(LayoutError, match="XMN, XMP placed twice"):
        compile_stick(stick)


def with_second_nfet(tmp_path):
    schematic = tmp_path / "second.cdl"
    schematic.write_text(INVERTER.read_text().replace(
        ".ends", "XMN2 Y A Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"))
    return schematic


def half_column(*contacts):
    stick = Stick("rr_test_inv", min_gap=0.34)
    stick.strip(node("VPWR"), gate("XMP", "XMN", ("pn", 1.27)), node("Q"),
                gate(None, "XMN2", *contacts), node("Q", "Y", name="y"))
    return stick


def test_poly_contact_on_an_empty_half_fails(tmp_path):
    with pytest.raises(LayoutError, match="empty p half"):
        compile_stick(half_column(("p", 1.8)), with_second_nfet(tmp_path))


def test_split_gate_without_poly_contact_fails(tmp_path):
    with pytest.raises(LayoutError, match="gate of XMN2 has no poly contact"):
        compile_stick(half_column(), with_second_nfet(tmp_path))


def test_column_without_poly_contact_fails():
    stick = Stick("rr_test_inv", min_gap=0.34)
    stick.strip(node("VPWR"), gate("XMP", "XMN"), node("Q"))
    with pytest.raises(LayoutError, match="column of XMP has no poly contact"):
        compile_stick(stick)


def test_no_room_for_a_diffusion_contact_fails():
    stick = inverter()
    stick.contact_band = (0.3, 1.915)
    with pytest.raises(LayoutError, match="no room for a contact on .* in row n"):
        compile_stick(stick)


def test_poly_contact_over_diffusion_fails():
    stick = Stick("rr_test_inv", min_gap=0.34)
    stick.strip(node("VPWR"), gate("XMP", "XMN", ("pn", 0.45)), node("Q"))
    with pytest.raises(LayoutError, match="poly crosses diffusion outside a gate"):
        compile_stick(stick)


def test_mcon_half_over_a_licon_fails():
    def routes(place):
        bottom, top = place.contact("Q", "n")
        return [Via("Q", place.gap("Q") + 0.05, bottom + 0.085)]
    with pytest.raises(LayoutError, match="mcon of Q .* half covers a licon"):
        compile_stick(inverter(routes=routes))


def test_wire_off_the_axes_fails():
    def routes(place):
        return [Wire("D", "li", [(0.5, 1.2), (0.9, 1.4)])]
    with pytest.raises(LayoutError, match="D bends off the axes at 0.5, 1.2"):
        compile_stick(inverter(routes=routes))


def test_unknown_routing_layer_fails():
    def routes(place):
        return [Wire("D", "met2", [(0.5, 1.2), (0.9, 1.2)])]
    with pytest.raises(LayoutError, match="no routing layer met2"):
        compile_stick(inverter(routes=routes))


def test_port_without_pin_fails(tmp_path):
    stick = inverter()
    drawn = stick.pins
    stick.pins = lambda place: [pin for pin in drawn(place) if pin.net != "D"]
    with pytest.raises(LayoutError, match="port D has no pin"):
        magic.write(compile_stick(stick), tmp_path / "inv.mag")


# widths and spacings are judged by the kit's DRC in signoff
def test_narrow_wire_is_drawn_as_given():
    def routes(place):
        x = place.col("XMP")
        return [Wire("D", "met1", [(x, 1.0), (x, 1.6)], width=0.13)]
    met1 = [s.rect for s in compile_stick(inverter(routes=routes)).shapes
            if s.layer == "met1" and s.net == "D"]
    assert [rect.x1 - rect.x0 for rect in met1] == [26]


def test_off_grid_coordinate_fails():
    def routes(place):
        return [Wire("D", "li", [(0.5, 1.2721), (0.9, 1.2721)])]
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        compile_stick(inverter(routes=routes))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(OSError):
        compile_stick(inverter(), tmp_path / "absent.cdl")


def test_rebuild_is_byte_identical(tmp_path):
    first, second = tmp_path / "a.mag", tmp_path / "b.mag"
    magic.write(compile_stick(inverter()), first)
    magic.write(compile_stick(inverter()), second)
    assert first.read_bytes() == second.read_bytes()


def test_flip_flop_matches_committed_view(tmp_path):
    spec = importlib.util.spec_from_file_location("stick", ROOT / "cells/rr_dfxtp_tg_1/layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    compiled = compile_stick(module.STICK, ROOT / "cells/rr_dfxtp_tg_1/rr_dfxtp_tg_1.cdl")
    built = tmp_path / "rr_dfxtp_tg_1.mag"
    magic.write(compiled, built)
    assert built.read_text() == (ROOT / "views/mag/rr_dfxtp_tg_1.mag").read_text()


def test_mask_hints_and_wells_follow_the_rule_table():
    compiled = compile_stick(inverter())
    hints = compiled.hints
    assert hints["PSDM"][0].y0 == 271 and hints["PSDM"][0].y1 == 582
    assert hints["NSDM"][0].y0 == -38 and hints["NSDM"][0].y1 == 203
    assert hints["HVTP"][0].y0 == 250 and hints["HVTP"][0].y1 == 544
    assert hints["NPC"][0].y0 == 195 and hints["NPC"][0].y1 == 269
    nwell = [s.rect for s in compiled.shapes if s.layer == "nwell"]
    assert nwell[0].x0 == -38 and nwell[0].y0 == 261 and nwell[0].y1 == 582



# columns of the kit's layer plan, placed without wires

def placed(cell):
    stick = importlib.util.spec_from_file_location(f"placement_{cell}", ROOT / "cells" / cell / "placement.py")
    module = importlib.util.module_from_spec(stick)
    stick.loader.exec_module(module)
    return Compiler(module.STICK, ROOT / "cells" / cell / f"{cell}.cdl").place()


def test_gate_between_two_straps_keeps_room_for_its_pad():
    nodes = placed("rr_dfxtp_tg_1").placement.nodes
    # strap, pad and two li1 spaces between the contacts of dn and m, and of mb and s
    assert nodes["m"] - nodes["dn"] == pytest.approx(0.68, abs=1e-9)
    assert nodes["s"] - nodes["mb"] == pytest.approx(0.68, abs=1e-9)


def test_gate_beside_a_rail_keeps_the_contacted_pitch():
    nodes = placed("rr_dfxtp_tg_1").placement.nodes
    # the input inverter has a rail on one side, so its pad can move off the dn strap
    assert nodes["dn"] - nodes["VPWR@0.2"] < 0.68


@pytest.mark.parametrize("cell, stages", [("rr_sync2_1", 2), ("rr_sync3_1", 3)])
def test_synchroniser_places_in_fewer_sites_than_its_chain(cell, stages):
    rules = placed(cell).rules
    site = rules["template"]["site"]
    chain = stages * round(rules["template"]["kit_dfxtp_1_width"] / site) - 1
    assert placed(cell).placement.width / site < chain


def without_extras(cell):
    """Columns placed by the compiler's own rules, without the stick's widening of single nodes."""
    stick = placed(cell).stick
    for strip in stick.strips:
        for item in strip:
            if hasattr(item, "extra"):
                item.extra = 0.0
    return Compiler(stick, ROOT / "cells" / cell / f"{cell}.cdl").place().placement


def test_split_gate_keeps_its_pad_clear_of_the_next_gate():
    columns = without_extras("rr_dfxtp_tg_1").columns
    # pad half 0.135, poly spacing 0.21, gate half 0.075, across the uncontacted feedback node
    assert columns["XMPMB1"] - columns["XMPMB2"] == pytest.approx(0.42, abs=1e-9)
    assert columns["XMPSB1"] - columns["XMPSB2"] == pytest.approx(0.42, abs=1e-9)


def test_later_stage_starts_at_its_own_island():
    compiled = placed("rr_sync2_1")
    assert len(compiled.stick.strips) == 3
    assert compiled.stick.strips[1][0].key == "stage1_q_in"


# the flip-flop drawn in the kit's layer plan

def drawn_plan():
    spec = importlib.util.spec_from_file_location("plan_flop", ROOT / "cells" / "rr_dfxtp_tg_1" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.STICK


def test_layer_plan_flop_compiles_in_17_sites_with_pin_access():
    compiled = Compiler(drawn_plan(), ROOT / "cells" / "rr_dfxtp_tg_1" / "rr_dfxtp_tg_1.cdl").compile()
    assert round(compiled.placement.width / 0.46) == 17
    nets = {shape.net for shape in compiled.shapes if shape.layer == "met1"}
    assert {"clkn", "clkp"} <= nets and not nets & {"m", "mb", "s", "sb", "dn"}


def test_bent_gate_half_is_plain_poly():
    compiled = Compiler(drawn_plan(), ROOT / "cells" / "rr_dfxtp_tg_1" / "rr_dfxtp_tg_1.cdl").compile()
    assert "XMNMB2" not in compiled.placement.poly_contacts
    assert "XMPMB2" in compiled.placement.poly_contacts


def test_li_pad_short_of_its_contact_fails():
    stick = inverter()
    stick.strips[0][1].contacts[0].li = (1.19, 1.40)
    with pytest.raises(LayoutError, match="does not cover its contact"):
        compile_stick(stick)


def test_unknown_pad_shape_fails():
    stick = inverter()
    stick.strips[0][1].contacts[0].pad = "round"
    with pytest.raises(LayoutError, match="no poly pad shape round"):
        compile_stick(stick)


def test_empty_box_fails():
    def routes(place):
        return [Box("Q", "li", 1.0, 1.0, 1.0, 1.2)]
    with pytest.raises(LayoutError, match="an empty li box of Q"):
        compile_stick(inverter(routes=routes))


# a diffusion step beside a narrower gate's pad

def stepped(tmp_path, width, wide_first=False):
    schematic = tmp_path / "step.cdl"
    schematic.write_text("\n".join([
        ".subckt rr_test_step A B C VGND VNB VPB VPWR",
        "XMP1 A B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
        "XMN1 A B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        f"XMP2 A C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={width} l=0.15",
        "XMN2 A C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        ".ends",
    ]) + "\n")
    narrow, wide = gate("XMP1", "XMN1", ("pn", 1.74)), gate("XMP2", "XMN2", ("pn", 1.03))
    stick = Stick("rr_test_step")
    stick.strip(node("VPWR"), *((wide, node("A"), narrow) if wide_first else (narrow, node("A"), wide)), node("VPWR"))
    placement = Compiler(stick, schematic).place().placement
    return round(abs(placement.col("XMP2") - placement.col("XMP1")), 6)


@pytest.mark.parametrize("wide_first", [False, True])
@pytest.mark.parametrize("width, pitch", [
    # equal widths: contact and its two gate spaces
    (0.42, 0.43),
    # a step: diff_past_poly and poly.4 beside the narrower gate
    (0.43, 0.475),
    # licon.9 of the pad at 1.74 um begins to hold at 0.435 um (gap 0.225 um, so 0.07 um across)
    (0.435, 0.48),
    # 0.11 um below the licon, so 0.21 um across
    (0.55, 0.62),
])
def test_a_diffusion_step_keeps_clear_of_the_narrower_gate_pad(tmp_path, width, pitch, wide_first):
    assert stepped(tmp_path, width, wide_first) == pytest.approx(pitch, abs=1e-9)


def offset_pad(tmp_path, dx, pad_first=True):
    schematic = tmp_path / "pad.cdl"
    schematic.write_text("\n".join([
        ".subckt rr_test_pad A B C VGND VNB VPB VPWR",
        "XMP1 A B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
        "XMN1 A B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "XMP2 A C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
        "XMN2 A C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        ".ends",
    ]) + "\n")
    stick = Stick("rr_test_pad")
    if pad_first:
        stick.strip(node("A"), gate("XMP1", "XMN1", ("pn", 1.51, dx)), node("VPWR"), gate("XMP2", "XMN2", ("pn", 1.03)),
                    node("A", name="a"))
    else:
        stick.strip(node("A"), gate("XMP2", "XMN2", ("pn", 1.03)), node("VPWR"), gate("XMP1", "XMN1", ("pn", 1.51, -dx)),
                    node("A", name="a"))
    placement = Compiler(stick, schematic).place().placement
    return round(abs(placement.col("XMP2") - placement.col("XMP1")), 6)


@pytest.mark.parametrize("pad_first", [True, False])
@pytest.mark.parametrize("dx, pitch", [
    # the contact and its gate spaces hold the centred pad
    (0.0, 0.43),
    # pad half 0.135 and poly.2 from the next gate, past the contact's 0.28 um
    (0.015, 0.435),
    (0.055, 0.475),
])
def test_a_pad_moved_toward_a_node_keeps_poly_spacing_to_the_next_gate(tmp_path, dx, pitch, pad_first):
    assert offset_pad(tmp_path, dx, pad_first) == pytest.approx(pitch, abs=1e-9)
