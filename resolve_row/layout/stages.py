from resolve_row.layout.stick import Box, Pin, Stick, Via, Wire, gate, node, pad

# met1 rows of the two clock tracks, two rows apart so that one column can drop both
CLKN_ROW, CLKP_ROW = 1.19, 1.87

# met1 row of the link into a later stage, between the clock tracks and clear of the input island's contacts
LINK_ROW = 1.53

# pad levels: low and high over the clock devices, the bent gate's pad, then the latches' data gates
LOW, HIGH, BENT = 0.87, 1.74, 1.61
FORWARD, FEEDBACK = 1.03, 1.51
JOG = {"master": 1.29, "slave": 1.32}

# li1 of a pin, a drop up to a track, a drop down to one
PIN = (0.765, 1.955)
LOW_DROP, HIGH_DROP, FALL = (0.705, 1.275), (1.445, 1.955), (1.105, 1.905)
FORWARD_PAD, FEEDBACK_PAD = (0.865, 1.195), (1.345, 1.675)

# the islands of internal nodes run the cell's height
BOTTOM, TOP = 0.255, 2.465


def clock_and_input():
    """First clock inverter and the input inverter on one strip, ending at dn."""
    return [
        node("clkn"),
        gate("XMPCK1", "XMNCK1", pad("pn", 0.93, 0.08, li=PIN)),
        node("VPWR"),
        gate("XMPIN", "XMNIN", pad("pn", 1.46, -0.08, li=PIN)),
        node("dn"),
    ]


def stage(suffix, out):
    """One master-slave stage after its source node, ending at its slave node out.

    In each latch one clkp pair is a bent gate that jogs between the rows
    (XMPTM with XMNMB2, XMNTS with XMPSB2), so that the two clkn halves keep
    pads of their own, one low and one high.
    """
    return [
        gate(f"XMPTM{suffix}", f"XMNTM{suffix}",
             pad("n", LOW, shape="wide", li=LOW_DROP), pad("p", BENT, li=HIGH_DROP)),
        node(f"m{suffix}"),
        gate(f"XMPMB2{suffix}", f"XMNMB2{suffix}", pad("n", JOG["master"], shape="stub"), pad("p", HIGH, li=FALL)),
        node(f"mfb{suffix}_p", f"mfb{suffix}_n", contact=False, extra=0.005, name=f"mfb{suffix}"),
        gate(f"XMPMB1{suffix}", f"XMNMB1{suffix}", pad("pn", FEEDBACK, 0.055, li=FEEDBACK_PAD)),
        node("VPWR"),
        gate(f"XMPMF{suffix}", f"XMNMF{suffix}", pad("pn", FORWARD, li=FORWARD_PAD)),
        node(f"mb{suffix}"),
        gate(f"XMPTS{suffix}", f"XMNTS{suffix}", pad("n", JOG["slave"], shape="stub"),
             pad("p", HIGH, shape="wide", li=FALL)),
        node(f"s{suffix}"),
        gate(f"XMPSB2{suffix}", f"XMNSB2{suffix}", pad("n", LOW, li=LOW_DROP), pad("p", BENT, li=HIGH_DROP)),
        node(f"sfb{suffix}_p", f"sfb{suffix}_n", contact=False, extra=0.005, name=f"sfb{suffix}"),
        gate(f"XMPSB1{suffix}", f"XMNSB1{suffix}", pad("pn", FEEDBACK, 0.055, li=FEEDBACK_PAD)),
        # room for the s run that passes below the feedback gate
        node("VPWR", extra=0.04),
        gate(f"XMPSF{suffix}", f"XMNSF{suffix}", pad("pn", FORWARD, li=FORWARD_PAD)),
        node(out),
    ]


def clock_and_output():
    """Output inverter and second clock inverter on their own strip.

    Q comes first, so that the output gate's poly can run under the Q island
    to a pad on the last slave node's island.
    """
    return [
        node("Q"),
        gate("XMPQ", "XMNQ", pad("pn", 1.235, -0.51, li=(1.07, 1.40))),
        node("VPWR"),
        gate("XMPCK2", "XMNCK2", pad("pn", CLKN_ROW, -0.03, li=(1.025, 1.355))),
        node("clkp"),
    ]


def chain(name, outputs):
    """Columns and gate pads of a cell of stages in the kit's layer plan.

    One clock buffer serves every stage. Each later stage starts a strip of
    its own at an island of the previous stage's slave node, which a met1
    link reaches through exactly one contact.
    """
    stick = Stick(name, contact_band=(0.565, 1.915))
    suffixes = [""] if len(outputs) == 1 else [str(number) for number in range(1, len(outputs) + 1)]
    items = clock_and_input()
    for number, (suffix, out) in enumerate(zip(suffixes, outputs)):
        if number:
            stick.strip(*items)
            items = [node(outputs[number - 1], name=f"{outputs[number - 1]}_in")]
        items += stage(suffix, out)
    stick.strip(*items)
    stick.strip(*clock_and_output())
    return stick


def strap(net, x):
    return Box(net, "li", round(x - 0.085, 3), BOTTOM, round(x + 0.085, 3), TOP)


def run(net, x0, x1, y):
    """An li1 run from x0 to x1 at y, as wide as li1 and covering both ends."""
    return Box(net, "li", round(x0 - 0.085, 3), round(y - 0.085, 3), round(x1 + 0.085, 3), round(y + 0.085, 3))


def stage_routes(place, suffix, out, islands):
    """Bent clock gates and the li1 runs that close both latches of one stage, whose slave node is out."""
    items = []

    # bent clkp gates: the master's from XMPTM down to XMNMB2, the slave's from XMNTS up to XMPSB2
    for bent, (upper, lower) in (("master", ("XMPTM", "XMNMB2")), ("slave", ("XMPSB2", "XMNTS"))):
        y = JOG[bent]
        left, right = sorted((place.col(upper + suffix), place.col(lower + suffix)))
        items.append(Wire("clkp", "poly", [(left, y), (right, y)]))
        x = place.col(upper + suffix)
        items.append(Box("clkp", "poly", round(x - 0.135, 3), round(y - 0.075, 3), round(x + 0.135, 3),
                         round(BENT - 0.165, 3)))

    # master: m to the forward gate low, mb back to the feedback gate high
    forward, feedback = place.poly(f"XMPMF{suffix}")[0], place.poly(f"XMPMB1{suffix}")[0]
    items.append(run(f"m{suffix}", islands[f"m{suffix}"], forward, 0.85))
    items.append(run(f"mb{suffix}", feedback, islands[f"mb{suffix}"], FEEDBACK))

    # slave: s leaves along its n contact row and rises past the feedback clock pad
    turn = round(place.col(f"XMNSB2{suffix}") + 0.34, 3)
    forward, feedback = place.poly(f"XMPSF{suffix}")[0], place.poly(f"XMPSB1{suffix}")[0]
    items.append(run(f"s{suffix}", islands[f"s{suffix}"], turn, 0.42))
    items.append(Box(f"s{suffix}", "li", round(turn - 0.085, 3), 0.335, round(turn + 0.085, 3), 1.115))
    items.append(run(f"s{suffix}", turn, forward, FORWARD))
    items.append(run(out, feedback, islands[out], FEEDBACK))
    return items


def stage_drops(place, suffix):
    """x of the clkn and clkp drops of one stage."""
    clkn = [place.col(f"XMNTM{suffix}"), place.col(f"XMPMB2{suffix}"), place.col(f"XMPTS{suffix}"),
            place.col(f"XMNSB2{suffix}")]
    clkp = [place.col(f"XMPTM{suffix}"), place.col(f"XMPSB2{suffix}")]
    return clkn, clkp


def drawn_chain(name, outputs, offsets):
    """A cell of stages in the layer plan, with its islands, clock tracks and pins.

    offsets moves an island off its node's centre where a neighbouring pad
    needs the room. Each later stage's input island is reached from the
    previous slave node by a met1 link on the row at LINK_ROW, whose mcon on
    that island is the stage's only contact.
    """
    stick = chain(name, outputs)
    suffixes = [""] if len(outputs) == 1 else [str(number) for number in range(1, len(outputs) + 1)]
    last = outputs[-1]

    def islands(place):
        nets = ["clkn", "dn", "Q", "clkp"]
        for number, (suffix, out) in enumerate(zip(suffixes, outputs)):
            if number:
                nets.append(f"{outputs[number - 1]}_in")
            nets += [f"m{suffix}", f"mb{suffix}", f"s{suffix}", out]
        return {net: round(place.gap(net) + offsets.get(net, 0.0), 3) for net in nets}

    def routes(place):
        at = islands(place)
        items = [strap(net.removesuffix("_in"), x) for net, x in at.items()]
        for suffix, out in zip(suffixes, outputs):
            items += stage_routes(place, suffix, out, at)

        # stage links: the mcon on the input island is the one contact. The link leaves from the
        # middle of the feedback run, because an mcon on the slave island would stand 0.17 um from it
        for suffix, previous in zip(suffixes, outputs[:-1]):
            feedback = place.poly(f"XMPSB1{suffix}")[0]
            source = round(round((feedback + at[previous]) / 2 / 0.005) * 0.005, 3)
            target = at[f"{previous}_in"]
            items.append(Wire(previous, "met1", [(source, LINK_ROW), (target, LINK_ROW)]))
            items += [Via(previous, x, LINK_ROW, vertical=False) for x in (source, target)]

        # output gate: its poly runs under the Q island to a pad on the last slave island
        x, y = place.poly("XMPQ")
        items.append(Wire(last, "poly", [(x, y), (place.col("XMPQ"), y)]))

        # clock tracks, with the drops at the islands on vertical pads
        clkn, clkp = [at["clkn"]], []
        for suffix in suffixes:
            stage_clkn, stage_clkp = stage_drops(place, suffix)
            clkn += stage_clkn
            clkp += stage_clkp
        clkn.append(place.poly("XMPCK2")[0])
        clkp.append(at["clkp"])
        for net, row, drops in (("clkn", CLKN_ROW, clkn), ("clkp", CLKP_ROW, clkp)):
            items.append(Wire(net, "met1", [(min(drops), row), (max(drops), row)]))
            items += [Via(net, x, row, vertical=x == at[net]) for x in drops]
        return items

    def pins(place):
        found = []
        for net, device in (("CLK", "XMPCK1"), ("D", "XMPIN")):
            x = place.poly(device)[0]
            found.append(Pin(net, round(x - 0.085, 3), PIN[0], round(x + 0.085, 3), PIN[1]))
        x = islands(place)["Q"]
        found.append(Pin("Q", round(x - 0.085, 3), BOTTOM, round(x + 0.085, 3), TOP))
        return found

    stick.routes = routes
    stick.pins = pins
    return stick


def flip_flop(name):
    """rr_dfxtp_tg_1 in the layer plan: one stage."""
    return drawn_chain(name, ["sb"], {"clkn": -0.095, "sb": 0.125, "Q": 0.045, "clkp": 0.095})


def synchroniser(name, outputs):
    """Stages on one clock buffer, each later stage fed from the one before through one contact."""
    offsets = {"clkn": -0.095, "Q": 0.045, "clkp": 0.095}
    for out in outputs:
        offsets[out] = 0.125
    # each input island leans back toward its source, clear of its stage's clock drops
    for out in outputs[:-1]:
        offsets[f"{out}_in"] = -0.095
    return drawn_chain(name, outputs, offsets)
