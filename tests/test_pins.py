from pathlib import Path

import pytest

from resolve_row.layout import Compiler, LayoutError, Pin, Stick, gate, node
from resolve_row.layout.geometry import Rect
from resolve_row.layout.pins import PinAccessError, access_rows, cell_shapes, check_access

INVERTER = Path(__file__).resolve().parent / "cases" / "stick_inv.cdl"

# an mcon fits exactly on the rows at 0.85 and 1.19 um
TWO_ROWS = (1.0, 0.765, 1.17, 1.275)


def rows(vias):
    return [via.y for via in vias]


@pytest.mark.parametrize("pin", [[TWO_ROWS], [(1.0, 0.765, 1.1, 1.275), (1.1, 0.765, 1.17, 1.275)],
                                 [Pin("D", *TWO_ROWS)]])
def test_pin_over_two_rows_passes(pin):
    vias = check_access("D", pin)
    assert rows(vias) == [0.85, 1.19]
    assert [via.x for via in vias] == [1.085, 1.085]


@pytest.mark.parametrize("pin, reached", [
    ((1.0, 0.765, 1.17, 1.275), [0.85, 1.19]),
    ((1.0, 0.765, 1.17, 1.27), [0.85]),
    ((1.0, 0.77, 1.17, 1.275), [1.19]),
    ((1.005, 0.765, 1.17, 1.275), []),
])
def test_mcon_past_the_pin_edge_is_refused(pin, reached):
    assert rows(access_rows("D", [pin])) == reached
    if len(reached) < 2:
        with pytest.raises(PinAccessError, match="no mcon fits inside the pin"):
            check_access("D", [pin])


@pytest.mark.parametrize("obstacle, passes", [
    ((1.34, 0.5, 1.48, 1.5), True),
    ((1.335, 0.5, 1.48, 1.5), False),
    ((0.9, 1.445, 1.3, 1.6), True),
    ((0.9, 1.44, 1.3, 1.6), False),
])
def test_met1_at_the_spacing_passes(obstacle, passes):
    if passes:
        assert rows(check_access("D", [TWO_ROWS], [obstacle])) == [0.85, 1.19]
    else:
        with pytest.raises(PinAccessError, match="other met1 within 0.14 um"):
            check_access("D", [TWO_ROWS], [obstacle])


# A sits beside the pad of the row at 0.85 um, B beside the one at 1.53 um
BESIDE_LOW = (1.3, 0.6, 1.44, 0.9)
BESIDE_HIGH = (1.3, 1.6, 1.44, 1.8)
THREE_ROWS = (1.0, 0.765, 1.17, 1.615)


def test_one_blocked_row_of_three_passes():
    assert rows(check_access("D", [THREE_ROWS], [BESIDE_LOW])) == [1.19, 1.53]
    assert rows(check_access("D", [THREE_ROWS], [BESIDE_HIGH])) == [0.85, 1.19]


@pytest.mark.parametrize("obstacles", [[BESIDE_LOW, BESIDE_HIGH], [BESIDE_HIGH, BESIDE_LOW]])
def test_two_blocked_rows_fail_in_either_order(obstacles):
    assert rows(access_rows("D", [THREE_ROWS], obstacles)) == [1.19]
    with pytest.raises(PinAccessError, match=r"row 0\.85: other met1.*row 1\.53: other met1"):
        check_access("D", [THREE_ROWS], obstacles)


def test_met1_over_part_of_a_row_leaves_another_x():
    # the pads must start 0.14 um right of the met1's edge at 1.3 um
    vias = check_access("D", [(1.0, 0.765, 2.0, 1.275)], [(0.8, 0.6, 1.3, 1.4)])
    assert rows(vias) == [0.85, 1.19]
    assert all(via.x - 0.115 >= 1.44 - 1e-9 for via in vias)


@pytest.mark.parametrize("pin, reason", [
    ((1.0, 1.105, 2.0, 1.275), "spans rows at y 1.19 um, 1 with access"),
    ((1.0, 0.085, 1.17, 0.595), r"row 0\.17: the met1 pad comes within 0.14 um of a rail"),
    ((1.0, 1.2, 2.0, 1.5), "spans no row"),
])
def test_pin_of_one_row_fails(pin, reason):
    with pytest.raises(PinAccessError, match=reason):
        check_access("D", [pin])


@pytest.mark.parametrize("pin", [
    [], [(1.0, 0.765, 1.0, 1.275)], ["1.0 0.765 1.17 1.275"], [(1.0, 0.765, 1.17)], [None],
    "1.0 0.765 1.17 1.275", TWO_ROWS, None, [(1.0, 0.765, 1.1701, 1.275)],
    [(float("nan"), 0.765, 1.17, 1.275)], [(True, 0.765, 1.17, 1.275)], [Rect(200, 153, 234, 255)],
])
def test_garbage_pin_fails(pin):
    with pytest.raises(LayoutError):
        access_rows("D", pin)
    with pytest.raises(LayoutError):
        check_access("D", pin)


@pytest.mark.parametrize("obstacles", [[("met1",)], [None], None, [(1.34, 0.5, 1.34, 1.5)]])
def test_garbage_met1_fails(obstacles):
    with pytest.raises(LayoutError):
        check_access("D", [TWO_ROWS], obstacles)


def test_pin_read_from_a_compiled_cell():
    stick = Stick("rr_test_inv", min_gap=0.34, contact_band=(0.565, 1.915))
    stick.strip(node("VPWR"), gate("XMP", "XMN", ("pn", 1.27)), node("Q", extra=0.21))

    def pins(place):
        x = place.gap("Q")
        return [Pin("D", 0.085, 1.105, place.col("XMP") + 0.085, 1.615),
                Pin("Q", x - 0.085, 0.255, x + 0.085, 2.465)]

    stick.pins = pins
    compiled = Compiler(stick, INVERTER).compile()
    assert rows(check_access("Q", *cell_shapes(compiled, "Q"))) == [0.51, 0.85, 1.19, 1.53, 1.87, 2.21]
    assert rows(check_access("D", *cell_shapes(compiled, "D"))) == [1.19, 1.53]


# the signal pins of rr_dfxtp_tg_1 as drawn

ROOT = Path(__file__).resolve().parents[1]


def drawn_flop():
    import importlib.util
    spec = importlib.util.spec_from_file_location("stick_flop", ROOT / "cells" / "rr_dfxtp_tg_1" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return Compiler(module.STICK, ROOT / "cells" / "rr_dfxtp_tg_1" / "rr_dfxtp_tg_1.cdl").compile()


@pytest.mark.parametrize("net, least", [("CLK", 3), ("D", 3), ("Q", 4)])
def test_drawn_flop_pin_rows(net, least):
    pin, met1 = cell_shapes(drawn_flop(), net)
    assert len(check_access(net, pin, met1)) >= least


# the compiler's own use of the rule, for sticks of the kit's layer plan

def layer_plan_inverter(d_top):
    stick = Stick("rr_test_inv", min_gap=0.34, contact_band=(0.565, 1.915))
    stick.strip(node("VPWR"), gate("XMP", "XMN", ("pn", 1.27)), node("Q", extra=0.21))

    def pins(place):
        x = place.gap("Q")
        return [Pin("D", 0.085, 1.105, place.col("XMP") + 0.085, d_top),
                Pin("Q", x - 0.085, 0.255, x + 0.085, 2.465)]

    stick.pins = pins
    return stick


def test_compiler_takes_a_pin_over_two_rows():
    Compiler(layer_plan_inverter(1.615), ROOT / "tests" / "cases" / "stick_inv.cdl").compile()


def test_compiler_refuses_a_pin_just_short_of_its_second_row():
    with pytest.raises(PinAccessError, match="rr_test_inv: pin D"):
        Compiler(layer_plan_inverter(1.61), ROOT / "tests" / "cases" / "stick_inv.cdl").compile()
