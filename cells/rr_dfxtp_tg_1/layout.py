from resolve_row.layout import Pin, Stick, Via, Wire, gate, node

# li levels of the gate contacts: clkn track, other gates, clkp track
LOW, MIDDLE, HIGH = 0.93, 1.27, 1.71
# met1 level of the wires from a node to a gate across other nodes
UPPER = 1.70

# widening of single nodes past the least contacted gap, found while the compiler still checked rules
EXTRA = {
    "VPWR@0.2": 0.06, "dn": 0.02, "m_p": 0.0, "m_n": 0.0, "mfb": 0.09, "VPWR@0.10": 0.03, "mb": 0.13,
    "s_n": 0.0, "s_p": 0.0, "sfb": 0.09, "VPWR@0.20": 0.03, "sb": 0.07, "VPWR@1.2": 0.0, "Q": 0.0,
}


def spaced(p, n=None, key=None, **options):
    return node(p, n, extra=EXTRA.get(key or p, 0.0), name=key, **options)


# diffusion contacts keep clear of the li levels
STICK = Stick("rr_dfxtp_tg_1", contact_band=(0.565, 1.915))

STICK.strip(
    node("clkn"),
    gate("XMPCK1", "XMNCK1", ("pn", MIDDLE)),
    spaced("VPWR", key="VPWR@0.2"),
    gate("XMPIN", "XMNIN", ("pn", MIDDLE)),
    spaced("dn"),
    gate("XMPTM", None, ("p", HIGH)),
    spaced("m", "dn", contact="p", key="m_p"),
    gate("XMPMB2", "XMNTM", ("pn", LOW)),
    spaced("mfb_p", "m", contact="n", key="m_n"),
    gate(None, "XMNMB2", ("n", HIGH)),
    spaced("mfb_p", "mfb_n", contact=False, key="mfb"),
    gate("XMPMB1", "XMNMB1", ("pn", MIDDLE)),
    spaced("VPWR", key="VPWR@0.10"),
    gate("XMPMF", "XMNMF", ("pn", MIDDLE)),
    spaced("mb"),
    gate(None, "XMNTS", ("n", HIGH)),
    spaced("mb", "s", contact="n", key="s_n"),
    gate("XMPTS", "XMNSB2", ("pn", LOW)),
    spaced("s", "sfb_n", contact="p", key="s_p"),
    gate("XMPSB2", None, ("p", HIGH)),
    spaced("sfb_p", "sfb_n", contact=False, key="sfb"),
    gate("XMPSB1", "XMNSB1", ("pn", MIDDLE)),
    spaced("VPWR", key="VPWR@0.20"),
    gate("XMPSF", "XMNSF", ("pn", MIDDLE)),
    spaced("sb"),
)

STICK.strip(
    node("clkp"),
    gate("XMPCK2", "XMNCK2", ("pn", LOW, -0.13)),
    spaced("VPWR", key="VPWR@1.2"),
    gate("XMPQ", "XMNQ", ("pn", MIDDLE)),
    spaced("Q"),
)


# node vias sit just inside their contacts, clear of the rails' met1
def n_mcon(place, key):
    return round(place.contact(key, "n")[1] + 0.085, 3)


def p_mcon(place, key):
    return round(place.contact(key, "p")[0] - 0.085, 3)


def node_via(net, x, y):
    return Via(net, x, y, vertical=False)


def link(net, x, y_low, y_high, jog=None):
    """Join a node's two vias on met1, stepping aside by jog = (dx, y0, y1) around a gate via."""
    points = [(x, y_low), (x, y_high)]
    if jog:
        dx, y0, y1 = jog
        side = round(x + dx, 3)
        points = [(x, y_low), (x, y0), (side, y0), (side, y1), (x, y1), (x, y_high)]
    return [node_via(net, x, y_low), node_via(net, x, y_high), Wire(net, "met1", points)]


# the span of a gate via's met1 pad at the middle level, with room for the met1 spacing
JOG = (0.045, 0.93, 1.60)


def routes(place):
    items = []

    # clock buffer outputs drop onto the clock tracks in li
    for net, level in (("clkp", HIGH), ("clkn", LOW)):
        x = place.gap(net)
        items += link(net, x, n_mcon(place, net), p_mcon(place, net))
        items.append(Wire(net, "li", [(x, n_mcon(place, net) if level == LOW else p_mcon(place, net)),
                                      (x, level)]))
    items.append(Wire("clkn", "li", [(place.gap("clkn"), LOW), (place.col("XMPCK2"), LOW)]))
    items.append(Wire("clkp", "li", [(place.gap("clkp"), HIGH), (place.col("XMPTM"), HIGH)]))

    # master
    x = place.gap("dn")
    items += link("dn", x, n_mcon(place, "dn"), p_mcon(place, "dn"))
    top, bottom = place.gap("m_p"), place.gap("m_n")
    gate_x = place.col("XMPMF")
    items += [node_via("m", top, p_mcon(place, "m_p")), node_via("m", bottom, n_mcon(place, "m_n")),
              Via("m", gate_x, MIDDLE),
              Wire("m", "met1", [(top, p_mcon(place, "m_p")), (top, UPPER), (gate_x, UPPER),
                                 (gate_x, MIDDLE)]),
              Wire("m", "met1", [(bottom, UPPER), (bottom, n_mcon(place, "m_n"))])]
    x = place.gap("mb")
    items += link("mb", x, n_mcon(place, "mb"), p_mcon(place, "mb"), JOG)
    gate_x = place.col("XMPMB1")
    items += [Via("mb", gate_x, MIDDLE),
              Wire("mb", "met1", [(x, n_mcon(place, "mb")), (gate_x, n_mcon(place, "mb")),
                                  (gate_x, MIDDLE)])]

    # slave
    top, bottom = place.gap("s_p"), place.gap("s_n")
    gate_x = place.col("XMPSF")
    items += [node_via("s", top, p_mcon(place, "s_p")), node_via("s", bottom, n_mcon(place, "s_n")),
              Via("s", gate_x, MIDDLE),
              Wire("s", "met1", [(top, p_mcon(place, "s_p")), (top, UPPER), (gate_x, UPPER),
                                 (gate_x, MIDDLE)]),
              Wire("s", "met1", [(top, UPPER), (bottom, UPPER), (bottom, n_mcon(place, "s_n"))])]
    x = place.gap("sb")
    items += link("sb", x, n_mcon(place, "sb"), p_mcon(place, "sb"), JOG)
    feedback_x, out_x = place.col("XMPSB1"), place.col("XMPQ")
    # the output gate is reached in li on the middle level, from a via just past the sb wire
    turn = round(place.gap("clkp") - 0.355, 3)
    items += [Via("sb", feedback_x, MIDDLE), node_via("sb", turn, MIDDLE),
              Wire("sb", "met1", [(x, n_mcon(place, "sb")), (feedback_x, n_mcon(place, "sb")),
                                  (feedback_x, MIDDLE)]),
              Wire("sb", "met1", [(round(x + 0.09, 3), MIDDLE), (turn, MIDDLE)], width=0.23),
              Wire("sb", "li", [(turn, MIDDLE), (out_x, MIDDLE)])]

    # output: met1 joins the rows, li carries the pin up to the first met1 grid rows
    x = place.gap("Q")
    items += link("Q", x, n_mcon(place, "Q"), p_mcon(place, "Q"))
    return items


def grid_columns(place, x, toward):
    """Two met1 access columns from the one nearest x, going left (-1) or right (+1)."""
    nearest = place.grid_column(x)
    return sorted((nearest, round(nearest + toward * place.track_pitch, 6)))


def pins(place):
    found = []

    # CLK fills the corner left of the clkp track, so that an mcon fits whole on the grid row at 1.53 um
    x = place.col("XMPCK1")
    left, right = grid_columns(place, x, -1)
    found.append(Pin("CLK", left - 0.085, MIDDLE - 0.085, max(right + 0.085, x + 0.165), 1.615))

    # D spreads right on the middle level, over the grid row at 1.19 um
    x = place.col("XMPIN")
    left, right = grid_columns(place, x, 1)
    found.append(Pin("D", min(left, x) - 0.085, MIDDLE - 0.085, max(right, x) + 0.085, MIDDLE + 0.085))

    # Q widens toward the cell's edge to the next grid column, over the rows at 0.51 and 0.85 um
    x = place.gap("Q")
    column = place.grid_column(x, 1)
    found.append(Pin("Q", x - 0.085, place.contact("Q", "n")[0] - 0.08, column + 0.085, 0.935))
    return found


STICK.routes = routes
STICK.pins = pins
