from dataclasses import dataclass, field


@dataclass
class Node:
    p: str | None
    n: str | None
    contact: bool = True
    extra: float = 0.0
    name: str | None = None

    @property
    def key(self):
        return self.name or self.p or self.n


@dataclass
class Gate:
    p: str | None
    n: str | None
    contacts: list = field(default_factory=list)


@dataclass
class PolyContact:
    half: str
    y: float
    dx: float = 0.0
    pad: str = "tall"
    li: tuple | None = None


def node(p, n=None, contact=True, extra=0.0, name=None):
    """A diffusion node between gates; n defaults to p, and VPWR pairs with VGND."""
    if n is None:
        n = "VGND" if p == "VPWR" else p
    return Node(p, n, contact, extra, name)


def gate(p, n, *contacts):
    """A gate column. Each contact is (half, y), (half, y, dx) or a PolyContact; half is 'p', 'n' or 'pn'."""
    return Gate(p, n, [c if isinstance(c, PolyContact) else PolyContact(*c) for c in contacts])


def pad(half, y, dx=0.0, shape="tall", li=None):
    """A poly contact whose poly is 'tall' (0.27 x 0.33 um about a licon) or 'wide' (0.33 x 0.27), with an
    li1 pad from li[0] to li[1] in y; shape 'stub' takes the half's poly to y without a contact."""
    return PolyContact(half, y, dx, shape, li)


@dataclass
class Wire:
    net: str
    layer: str
    points: list
    width: float | None = None


@dataclass
class Box:
    net: str
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass
class Via:
    net: str
    x: float
    y: float
    vertical: bool = True


@dataclass
class Pin:
    net: str
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass
class Stick:
    name: str
    min_gap: float = 0.0
    contact_band: tuple = (None, None)
    strips: list = field(default_factory=list)
    routes: object = None
    pins: object = None
    gaps: list = field(default_factory=list)

    def strip(self, *items, gap_before=0.0):
        if not items or not isinstance(items[0], Node) or not isinstance(items[-1], Node):
            raise ValueError(f"{self.name}: a strip starts and ends with a node")
        for left, right in zip(items, items[1:]):
            if isinstance(left, Node) == isinstance(right, Node):
                raise ValueError(f"{self.name}: nodes and gates must alternate in a strip")
        self.strips.append(list(items))
        self.gaps.append(gap_before)
