from resolve_row.layout.stick import Stick, gate, node


def clock_and_input():
    """First clock inverter and the input inverter on one strip, ending at dn."""
    return [
        node("clkn"),
        gate("XMPCK1", "XMNCK1"),
        node("VPWR"),
        gate("XMPIN", "XMNIN"),
        node("dn"),
    ]


def stage(suffix, out):
    """One master-slave stage after its source node, ending at its slave node out."""
    return [
        gate(f"XMPTM{suffix}", f"XMNTM{suffix}"),
        node(f"m{suffix}"),
        gate(f"XMPMB2{suffix}", f"XMNMB2{suffix}"),
        node(f"mfb{suffix}_p", f"mfb{suffix}_n", contact=False, name=f"mfb{suffix}"),
        gate(f"XMPMB1{suffix}", f"XMNMB1{suffix}"),
        node("VPWR"),
        gate(f"XMPMF{suffix}", f"XMNMF{suffix}"),
        node(f"mb{suffix}"),
        gate(f"XMPTS{suffix}", f"XMNTS{suffix}"),
        node(f"s{suffix}"),
        gate(f"XMPSB2{suffix}", f"XMNSB2{suffix}"),
        node(f"sfb{suffix}_p", f"sfb{suffix}_n", contact=False, name=f"sfb{suffix}"),
        gate(f"XMPSB1{suffix}", f"XMNSB1{suffix}"),
        node("VPWR"),
        gate(f"XMPSF{suffix}", f"XMNSF{suffix}"),
        node(out),
    ]


def clock_and_output():
    """Second clock inverter and the output inverter on their own strip."""
    return [
        node("clkp"),
        gate("XMPCK2", "XMNCK2"),
        node("VPWR"),
        gate("XMPQ", "XMNQ"),
        node("Q"),
    ]


def chain(name, outputs):
    """Columns of a cell of stages in the kit's layer plan, without wires.

    One clock buffer serves every stage. Each later stage starts a strip of
    its own at an island of the previous stage's slave node, which a met1
    link reaches through exactly one contact.
    """
    stick = Stick(name, joins="li")
    suffixes = [""] if len(outputs) == 1 else [str(number) for number in range(1, len(outputs) + 1)]
    items = clock_and_input()
    for number, (suffix, out) in enumerate(zip(suffixes, outputs)):
        if number:
            # a later stage starts its own strip, so that its input island takes the one contact
            stick.strip(*items)
            items = [node(outputs[number - 1], name=f"{outputs[number - 1]}_in")]
        items += stage(suffix, out)
    stick.strip(*items)
    stick.strip(*clock_and_output())
    return stick
