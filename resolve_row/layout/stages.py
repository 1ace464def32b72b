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

    One clock buffer serves every stage, and each later stage's master gate
    shares its diffusion with the previous stage's slave node.
    """
    stick = Stick(name, joins="li")
    suffixes = [""] if len(outputs) == 1 else [str(number) for number in range(1, len(outputs) + 1)]
    items = clock_and_input()
    for suffix, out in zip(suffixes, outputs):
        items += stage(suffix, out)
    stick.strip(*items)
    stick.strip(*clock_and_output())
    return stick
