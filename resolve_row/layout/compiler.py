import math
from dataclasses import dataclass, field

import klayout.db as kdb

from resolve_row import cdl, template
from resolve_row.layout import pins as access
from resolve_row.layout.errors import LayoutError
from resolve_row.layout.geometry import Rect
from resolve_row.layout.stick import Box, Gate, Node, Pin, Via, Wire

RAILS = {"VPWR": "p", "VGND": "n"}
PORT_CLASS = {
    "CLK": "clock input", "D": "signal input", "RESET_B": "signal input", "SET_B": "signal input",
    "VGND": "ground bidirectional", "VNB": "ground bidirectional",
    "VPB": "power bidirectional", "VPWR": "power bidirectional", "Q": "signal output",
}


def region(rects):
    found = kdb.Region()
    for rect in rects:
        found.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    found.merge()
    return found


@dataclass
class Shape:
    layer: str
    rect: Rect
    net: str | None


@dataclass
class Placement:
    """Where the compiler put things, in um, for a stick's routes and pins."""
    grid: float
    nodes: dict = field(default_factory=dict)
    columns: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)
    poly_contacts: dict = field(default_factory=dict)
    width: float = 0.0

    def gap(self, key):
        if key not in self.nodes:
            raise LayoutError(f"no node named {key}")
        return self.nodes[key]

    def col(self, device):
        if device not in self.columns:
            raise LayoutError(f"no column holds {device}")
        return self.columns[device]

    def contact(self, key, row):
        """(bottom, top) of the licon stack of a node in row 'p' or 'n'."""
        if (key, row) not in self.contacts:
            raise LayoutError(f"node {key} has no contact in row {row}")
        return self.contacts[(key, row)]

    def poly(self, device):
        """(x, y) of the poly contact that serves a device's gate."""
        if device not in self.poly_contacts:
            raise LayoutError(f"no poly contact serves {device}")
        return self.poly_contacts[device]


class Compiler:
    def __init__(self, stick, schematic, rules=None):
        self.stick = stick
        self.rules = rules or template.load()
        self.grid = self.rules["template"]["grid"]
        circuits = cdl.read(schematic)
        if stick.name not in circuits:
            raise LayoutError(f"{schematic} has no subcircuit {stick.name}")
        self.circuit = circuits[stick.name]
        self.devices = {device["name"]: device for device in self.circuit["devices"]}
        self.shapes = []
        self.placement = Placement(self.grid)
        self.labels = []

    # units: everything is kept in grid steps (5 nm)
    def units(self, value):
        steps = round(value / self.grid)
        if abs(steps * self.grid - value) > 1e-9:
            raise LayoutError(f"{value} um is off the {self.grid} um grid")
        return steps

    def rule(self, key):
        return self.units(self.rules["rule"][key]["value"])

    def um(self, steps):
        return round(steps * self.grid, 6)

    def add(self, layer, rect, net):
        self.shapes.append(Shape(layer, rect, net))

    def device(self, name, kind):
        if name is None:
            return None
        if name not in self.devices:
            raise LayoutError(f"{self.stick.name}: the stick names {name}, which the schematic lacks")
        device = self.devices[name]
        is_p = "pfet" in device["model"]
        if (kind == "p") != is_p:
            raise LayoutError(f"{self.stick.name}: {name} is not a {kind}fet but stands in the {kind} row")
        return device

    def place(self):
        """Columns only, without shapes, for a width in sites."""
        self.check_devices()
        self.place_columns()
        return self

    def compile(self):
        self.place()
        self.draw_diffusion()
        self.draw_poly()
        self.draw_rails()
        self.draw_wells()
        routes = self.stick.routes(self.placement) if self.stick.routes else []
        for item in routes:
            self.draw_route(item)
        pins = self.stick.pins(self.placement) if self.stick.pins else []
        for pin in pins:
            self.draw_pin(pin)
        self.check_pin_access()
        self.join_npc()
        self.check_poly_contacts()
        self.check_poly_to_diff()
        return self

    def check_devices(self):
        used = []
        for strip in self.stick.strips:
            for index, item in enumerate(strip):
                if not isinstance(item, Gate):
                    continue
                left, right = strip[index - 1], strip[index + 1]
                for row in ("p", "n"):
                    device = self.device(getattr(item, row), row)
                    if device is None:
                        if getattr(left, row) != getattr(right, row):
                            raise LayoutError(
                                f"{self.stick.name}: the {row} row has no device between "
                                f"{getattr(left, row)} and {getattr(right, row)}")
                        continue
                    used.append(device["name"])
                    ends = {device["d"], device["s"]}
                    nets = {getattr(left, row), getattr(right, row)}
                    if ends != nets:
                        raise LayoutError(
                            f"{self.stick.name}: {device['name']} joins {sorted(ends)} "
                            f"but stands between {sorted(nets)}")
        missing = sorted(set(self.devices) - set(used))
        if missing:
            raise LayoutError(f"{self.stick.name}: the stick does not place {', '.join(missing)}")
        twice = sorted({name for name in used if used.count(name) > 1})
        if twice:
            raise LayoutError(f"{self.stick.name}: {', '.join(twice)} placed twice")

    def width_of(self, device_name):
        return self.units(self.devices[device_name]["w"])

    @staticmethod
    def contacted(node, row):
        return node.contact is True or node.contact == row

    def node_span(self, strip, index):
        """Width of a node's diffusion between its gates, or to the strip's end."""
        node = strip[index]
        end = index == 0 or index == len(strip) - 1
        any_contact = self.contacted(node, "p") or self.contacted(node, "n")
        if end:
            contacted = (self.rule("licon_size") + self.rule("licon_gate_spacing")
                         + self.rule("diff_licon_enclosure_end"))
            span = max(contacted if any_contact else 0, self.rule("diff_past_poly"))
        else:
            contact = self.rule("licon_size") + 2 * self.rule("licon_gate_spacing")
            span = max(contact if any_contact else self.rule("poly_spacing"),
                       self.units(self.stick.min_gap))
            for row in ("p", "n"):
                widths = {self.width_of(getattr(strip[i], row)) for i in (index - 1, index + 1)
                          if getattr(strip[i], row)}
                if len(widths) == 2:
                    span = max(span, self.rule("diff_past_poly") + self.rule("poly_diff_spacing"))
        return max(span, self.strap_span(strip, index), self.pad_span(strip, index),
                   self.offset_pad_span(strip, index), self.step_span(strip, index)) + self.units(node.extra)

    def pad_span(self, strip, index):
        """Least span of an uncontacted node beside a split gate, whose pads keep clear of the next gate.

        A split gate has a pad for each half, and a pad stands half its poly
        (licon plus enclosure) beside the gate's centre line.
        """
        node = strip[index]
        if index in (0, len(strip) - 1) or self.contacted(node, "p") or self.contacted(node, "n"):
            return 0
        left, right = strip[index - 1], strip[index + 1]
        if not any(self.split(gate) for gate in (left, right)):
            return 0
        pad = self.rule("licon_size") // 2 + self.rule("poly_licon_enclosure")
        lengths = [self.units(self.devices[gate.p or gate.n]["l"]) for gate in (left, right)]
        return pad + self.rule("poly_spacing") - min(lengths) // 2

    def offset_pad_span(self, strip, index):
        """Least span of a node that keeps a gate's poly pad, moved toward it, poly.2 from the gate across it."""
        if index in (0, len(strip) - 1):
            return 0
        size = self.rule("licon_size")
        span = 0
        for gate, toward in ((strip[index - 1], 1), (strip[index + 1], -1)):
            half_gate = self.units(self.devices[gate.p or gate.n]["l"]) // 2
            for contact in gate.contacts:
                if contact.pad == "stub":
                    continue
                enclosure = "poly_licon_enclosure" if contact.pad == "tall" else "poly_licon_enclosure_end"
                reach = toward * self.units(contact.dx) + size // 2 + self.rule(enclosure)
                span = max(span, reach + self.rule("poly_spacing") - half_gate)
        return span

    def step_span(self, strip, index):
        """Least span of a node between gates of unequal width, whose step keeps clear of the narrower gate's pads.

        The wider device's diffusion runs at its full width for diff_past_poly
        into the node, so that step can come within licon.14 (licon.9 in the p
        row) or poly.4 of a poly contact that the narrower gate takes beside it.
        """
        if index in (0, len(strip) - 1):
            return 0
        left, right = strip[index - 1], strip[index + 1]
        reach = self.rule("diff_past_poly")
        size = self.rule("licon_size")
        spacing = {"n": self.rule("polycont_diff_spacing"), "p": self.rule("polycont_pdiff_spacing")}
        span = 0
        for row in ("p", "n"):
            if not (getattr(left, row) and getattr(right, row)):
                continue
            low, high = self.width_of(getattr(left, row)), self.width_of(getattr(right, row))
            if low == high:
                continue
            narrow, toward = (left, 1) if low < high else (right, -1)
            y0, y1 = self.row_geometry(row, max(low, high))
            half_gate = self.units(self.devices[narrow.p or narrow.n]["l"]) // 2
            for contact in narrow.contacts:
                if contact.pad == "stub":
                    continue
                cx, cy = toward * self.units(contact.dx), self.units(contact.y)
                tall = contact.pad == "tall"
                poly_x = size // 2 + self.rule("poly_licon_enclosure" if tall else "poly_licon_enclosure_end")
                poly_y = size // 2 + self.rule("poly_licon_enclosure_end" if tall else "poly_licon_enclosure")
                for half_x, half_y, rule in ((size // 2, size // 2, spacing[row]),
                                             (poly_x, poly_y, self.rule("poly_diff_spacing"))):
                    gap_y = max(y0 - (cy + half_y), (cy - half_y) - y1, 0)
                    if gap_y >= rule:
                        continue
                    gap_x = math.ceil(math.sqrt(rule * rule - gap_y * gap_y))
                    span = max(span, cx + half_x + gap_x + reach - half_gate)
        return span

    def split(self, gate):
        """A column whose p and n gates are driven by different nets."""
        return bool(gate.p and gate.n and self.devices[gate.p]["g"] != self.devices[gate.n]["g"])

    def strapped(self, node):
        """A node whose p and n contacts are joined by its own li1 strap across the gap."""
        return (node.p == node.n and node.p not in RAILS
                and self.contacted(node, "p") and self.contacted(node, "n"))

    def strap_span(self, strip, index):
        """Least span that keeps a strap clear of a gate pad set between two straps.

        A gate whose nodes on both sides carry straps takes its pad between
        them, so strap, pad and two li1 spaces lie between the two contacts.
        """
        node = strip[index]
        if not self.strapped(node):
            return 0
        reach = self.rule("li_width") + self.rule("li_spacing")
        span = 0
        for step in (-1, 1):
            gate, other = index + step, index + 2 * step
            if not 0 <= other < len(strip) or not self.strapped(strip[other]):
                continue
            length = self.units(self.devices[strip[gate].p or strip[gate].n]["l"])
            half = reach - length // 2
            if index in (0, len(strip) - 1):
                span = max(span, half + self.rule("licon_size") // 2 + self.rule("diff_licon_enclosure_end"))
            else:
                span = max(span, 2 * half)
        return span

    def place_columns(self):
        cursor = self.rule("diff_spacing") // 2
        self.strip_spans = []
        for number, strip in enumerate(self.stick.strips):
            cursor += self.units(self.stick.gaps[number])
            start = cursor
            items = []
            for index, item in enumerate(strip):
                if isinstance(item, Node):
                    span = self.node_span(strip, index)
                    items.append((item, cursor, cursor + span))
                    cursor += span
                else:
                    length = self.units(self.devices[item.p or item.n]["l"])
                    items.append((item, cursor, cursor + length))
                    cursor += length
            self.strip_spans.append((start, cursor, items))
            cursor += self.rule("diff_spacing")
        cursor += self.rule("diff_spacing") // 2 - self.rule("diff_spacing")
        site = self.units(self.rules["template"]["site"])
        self.width = -(-cursor // site) * site
        self.placement.width = self.um(self.width)

        for number, (start, end, items) in enumerate(self.strip_spans):
            last = len(items) - 1
            for index, (item, x0, x1) in enumerate(items):
                if isinstance(item, Gate):
                    for name in (item.p, item.n):
                        if name:
                            self.placement.columns[name] = self.um((x0 + x1) / 2)
                    continue
                if index == 0:
                    centre = x0 + self.rule("diff_licon_enclosure_end") + self.rule("licon_size") // 2
                elif index == last:
                    centre = x1 - self.rule("diff_licon_enclosure_end") - self.rule("licon_size") // 2
                else:
                    centre = (x0 + x1) // 2
                key = item.key if item.key not in RAILS else f"{item.key}@{number}.{index}"
                if key in self.placement.nodes:
                    raise LayoutError(f"{self.stick.name}: two nodes named {key}; give one a name")
                self.placement.nodes[key] = self.um(centre)
                item.centre = centre
                item.placed_key = key

    def row_geometry(self, row, width):
        bottom = self.units(self.rules["template"]["n_row_bottom"])
        top = self.units(self.rules["template"]["p_row_top"])
        return (bottom, bottom + width) if row == "n" else (top - width, top)

    def row_neighbours(self, items, index, row):
        """Widths and edges of the nearest real gates of a row on each side of an item."""
        found = []
        for step in (-1, 1):
            i = index + step
            while 0 <= i < len(items):
                item, x0, x1 = items[i]
                if isinstance(item, Gate) and getattr(item, row):
                    found.append((self.width_of(getattr(item, row)), x0, x1, i))
                    break
                i += step
        return found

    def draw_diffusion(self):
        diff_layer = {"n": "ndiff", "p": "pdiff"}
        channel_layer = {"n": "scnmos", "p": "scpmoshvt"}
        contact_layer = {"n": "ndiffc", "p": "pdiffc"}
        for number, (start, end, items) in enumerate(self.strip_spans):
            strip_net = f"strip{number}"
            for row in ("p", "n"):
                for index, (item, x0, x1) in enumerate(items):
                    if isinstance(item, Gate) and getattr(item, row):
                        name = getattr(item, row)
                        y0, y1 = self.row_geometry(row, self.width_of(name))
                        self.add(channel_layer[row], Rect(x0, y0, x1, y1), name)
                        self.add("diff", Rect(x0, y0, x1, y1), strip_net)
                        continue
                    net = getattr(items[index - 1][0] if isinstance(item, Gate) else item, row)
                    neighbours = self.row_neighbours(items, index, row)
                    low = min(w for w, *_ in neighbours)
                    high = max(w for w, *_ in neighbours)
                    ly0, ly1 = self.row_geometry(row, low)
                    self.add(diff_layer[row], Rect(x0, ly0, x1, ly1), net)
                    self.add("diff", Rect(x0, ly0, x1, ly1), strip_net)
                    adjacent = [n for n in neighbours if abs(n[3] - index) == 1 and n[0] == high]
                    if high != low and adjacent and isinstance(item, Node):
                        _, gx0, gx1, _ = adjacent[0]
                        hy0, hy1 = self.row_geometry(row, high)
                        reach = self.rule("diff_past_poly")
                        if gx1 <= x0:
                            step = Rect(x0, hy0, x0 + reach, hy1)
                        else:
                            step = Rect(x1 - reach, hy0, x1, hy1)
                        self.add(diff_layer[row], step, net)
                        self.add("diff", step, strip_net)
                    if isinstance(item, Node) and self.contacted(item, row):
                        self.draw_diff_contact(item, row, low, contact_layer[row])

    def draw_diff_contact(self, item, row, width, layer):
        net = getattr(item, row)
        size = self.rule("licon_size")
        pitch = size + self.rule("licon_spacing")
        li_end = self.rule("li_licon_enclosure_end")
        dy0, dy1 = self.row_geometry(row, width)
        enclosure = self.rule("diff_licon_enclosure")
        li_rail_gap = self.rule("li_spacing") + li_end
        # the li rails are drawn one mcon high about each cell edge
        rail = self.rule("mcon_size") // 2
        height = self.units(self.rules["template"]["height"])
        if row == "n":
            first = max(dy0 + enclosure, rail + li_rail_gap)
            limit = min(dy1 - enclosure,
                        self.units(self.rules["edges"]["npc"]["y0"]) - self.rule("diff_licon_npc_spacing"))
            if self.stick.contact_band[0] is not None:
                limit = min(limit, self.units(self.stick.contact_band[0]))
            stack = []
            while first + size <= limit:
                stack.append(first)
                first += pitch
        else:
            top = min(dy1 - enclosure, height - rail - li_rail_gap)
            limit = max(dy0 + enclosure,
                        self.units(self.rules["edges"]["npc"]["y1"]) + self.rule("diff_licon_npc_spacing"))
            if self.stick.contact_band[1] is not None:
                limit = max(limit, self.units(self.stick.contact_band[1]))
            stack = []
            while top - size >= limit:
                stack.append(top - size)
                top -= pitch
        if not stack:
            raise LayoutError(f"{self.stick.name}: no room for a contact on {net} in row {row}")
        x = item.centre
        for y in stack:
            rect = Rect(x - size // 2, y, x + size // 2, y + size)
            self.add(layer, rect, net)
            self.add("licon", rect, net)
        low, high = min(stack), max(stack) + size
        self.placement.contacts[(item.placed_key, row)] = (self.um(low), self.um(high))
        if net in RAILS:
            if net == "VGND":
                li = Rect(x - size // 2, -rail, x + size // 2, high + li_end)
            else:
                li = Rect(x - size // 2, low - li_end, x + size // 2, height + rail)
            self.add("li", li, net)
        else:
            self.add("li", Rect(x - size // 2, low - li_end, x + size // 2, high + li_end), net)

    def draw_poly(self):
        endcap = self.rule("poly_past_diff")
        size = self.rule("licon_size")
        half_x = size // 2 + self.rule("poly_licon_enclosure")
        half_y = size // 2 + self.rule("poly_licon_enclosure_end")
        li_x = size // 2 + self.rule("li_licon_enclosure_end")
        for start, end, items in self.strip_spans:
            for item, x0, x1 in items:
                if not isinstance(item, Gate):
                    continue
                gate_p = self.devices[item.p]["g"] if item.p else None
                gate_n = self.devices[item.n]["g"] if item.n else None
                if item.n:
                    ny0, ny1 = self.row_geometry("n", self.width_of(item.n))
                    self.add("poly", Rect(x0, ny0 - endcap, x1, ny0), gate_n)
                if item.p:
                    py0, py1 = self.row_geometry("p", self.width_of(item.p))
                    self.add("poly", Rect(x0, py1, x1, py1 + endcap), gate_p)
                centre = (x0 + x1) // 2
                contacts = {}
                for contact in item.contacts:
                    cx = centre + self.units(contact.dx)
                    cy = self.units(contact.y)
                    halves = ["p", "n"] if contact.half == "pn" else [contact.half]
                    net = gate_p if "p" in halves else gate_n
                    if net is None:
                        raise LayoutError(f"{self.stick.name}: a poly contact names the empty "
                                          f"{contact.half} half of a column")
                    if contact.pad not in ("tall", "wide", "stub"):
                        raise LayoutError(f"{self.stick.name}: no poly pad shape {contact.pad}")
                    if contact.pad == "stub":
                        # the half ends in plain poly, for a bent gate that a poly wire continues
                        reach = self.rule("poly_width") // 2
                        for half in halves:
                            contacts[half] = (cx, cy, reach)
                        continue
                    pad_x, pad_y = (half_x, half_y) if contact.pad == "tall" else (half_y, half_x)
                    for half in halves:
                        contacts[half] = (cx, cy, pad_y)
                    licon = Rect(cx - size // 2, cy - size // 2, cx + size // 2, cy + size // 2)
                    self.add("polycont", licon, net)
                    self.add("licon_poly", licon, net)
                    self.add("poly", Rect(cx - pad_x, cy - pad_y, cx + pad_x, cy + pad_y), net)
                    if contact.li is None:
                        self.add("li", Rect(cx - li_x, cy - size // 2, cx + li_x, cy + size // 2), net)
                    else:
                        low, high = (self.units(value) for value in contact.li)
                        if low > cy - size // 2 - self.rule("li_licon_enclosure_end") or \
                                high < cy + size // 2 + self.rule("li_licon_enclosure_end"):
                            raise LayoutError(f"{self.stick.name}: the li1 pad of {net} at "
                                              f"{self.um(cx)}, {self.um(cy)} does not cover its contact")
                        self.add("li", Rect(cx - size // 2, low, cx + size // 2, high), net)
                    for half in halves:
                        device = item.p if half == "p" else item.n
                        if device:
                            self.placement.poly_contacts[device] = (self.um(cx), self.um(cy))
                if item.p and item.n and gate_p == gate_n:
                    if not contacts:
                        raise LayoutError(f"{self.stick.name}: the column of {item.p} has no poly contact")
                    self.add("poly", Rect(x0, ny1, x1, py0), gate_n)
                    continue
                for half, device in (("p", item.p), ("n", item.n)):
                    if device and half not in contacts:
                        raise LayoutError(f"{self.stick.name}: the gate of {device} has no poly contact")
                if item.n:
                    n_top = contacts["n"][1] + contacts["n"][2]
                    self.add("poly", Rect(x0, ny1, x1, max(n_top, ny1 + 1)), gate_n)
                if item.p:
                    p_bottom = contacts["p"][1] - contacts["p"][2]
                    self.add("poly", Rect(x0, min(p_bottom, py0 - 1), x1, py0), gate_p)

    def draw_rails(self):
        width = self.width
        height = self.units(self.rules["template"]["height"])
        for net, edges in (("VGND", "rail_vgnd"), ("VPWR", "rail_vpwr")):
            y0 = self.units(self.rules["edges"][edges]["y0"])
            y1 = self.units(self.rules["edges"][edges]["y1"])
            centre = (y0 + y1) // 2
            self.add("met1", Rect(0, y0, width, y1), net)
            half = self.rule("mcon_size") // 2
            self.add("li", Rect(0, centre - half, width, centre + half), net)
            site = self.units(self.rules["template"]["site"])
            for x in range(site // 2, width, site):
                self.add("viali", Rect(x - half, centre - half, x + half, centre + half), net)
        self.height = height

    def draw_wells(self):
        edges = self.rules["edges"]
        outside = self.units(edges["nwell"]["outside"])
        nwell = Rect(-outside, self.units(edges["nwell"]["y0"]),
                     self.width + outside, self.units(edges["nwell"]["y1"]))
        self.add("nwell", nwell, "VPB")
        self.add("pwell", Rect(0, -(self.rule("mcon_size") // 2), self.width, nwell.y0), "VNB")
        self.hints = {}
        for layer in ("psdm", "nsdm", "hvtp", "npc"):
            self.hints[layer.upper()] = [Rect(0, self.units(edges[layer]["y0"]),
                                              self.width, self.units(edges[layer]["y1"]))]

    def join_npc(self):
        """Hints for the band and every poly contact's npc, with each gap under npc.2 filled.

        Magic bridges npc gaps under 0.27 um before it adds the hints, and pads
        stand on several levels, so the npc of one pad can come closer than that
        to the band or to the npc of the next.
        """
        band = self.hints["NPC"][0]
        grow = self.rule("npc_polycont_enclosure")
        npc = region([band] + [s.rect.grow(grow) for s in self.shapes if s.layer == "licon_poly"])
        half = self.rule("npc_spacing") // 2
        npc = npc.sized(half).sized(-half)
        rects = []
        for piece in npc.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
            box = piece.bbox()
            rects.append(Rect(box.left, box.bottom, box.right, box.top))
        self.hints["NPC"] = sorted(rects)

    def draw_route(self, item):
        if isinstance(item, Wire):
            half = {"li": self.rule("li_width") // 2, "met1": self.rule("met1_width") // 2,
                    "poly": self.rule("poly_width") // 2}
            if item.layer not in half:
                raise LayoutError(f"{self.stick.name}: no routing layer {item.layer}")
            points = [(self.units(x), self.units(y)) for x, y in item.points]
            if len(points) == 1:
                points = points * 2
            for (ax, ay), (bx, by) in zip(points, points[1:]):
                if ax != bx and ay != by:
                    raise LayoutError(f"{self.stick.name}: {item.net} bends off the axes at "
                                      f"{self.um(ax)}, {self.um(ay)}")
                h = half[item.layer] if item.width is None else self.units(item.width) // 2
                self.add(item.layer, Rect(min(ax, bx) - h, min(ay, by) - h,
                                          max(ax, bx) + h, max(ay, by) + h), item.net)
        elif isinstance(item, Box):
            if item.layer not in ("poly", "li", "met1"):
                raise LayoutError(f"{self.stick.name}: no routing layer {item.layer}")
            x0, y0, x1, y1 = (self.units(value) for value in (item.x0, item.y0, item.x1, item.y1))
            if x0 >= x1 or y0 >= y1:
                raise LayoutError(f"{self.stick.name}: an empty {item.layer} box of {item.net}")
            self.add(item.layer, Rect(x0, y0, x1, y1), item.net)
        elif isinstance(item, Via):
            x, y = self.units(item.x), self.units(item.y)
            size = self.rule("mcon_size") // 2
            side = size + self.rule("met1_mcon_enclosure")
            end = size + self.rule("met1_mcon_enclosure_end")
            self.add("viali", Rect(x - size, y - size, x + size, y + size), item.net)
            self.add("li", Rect(x - size, y - size, x + size, y + size), item.net)
            if item.vertical:
                self.add("met1", Rect(x - side, y - end, x + side, y + end), item.net)
            else:
                self.add("met1", Rect(x - end, y - side, x + end, y + side), item.net)
        else:
            raise LayoutError(f"{self.stick.name}: unknown route item {item!r}")

    def draw_pin(self, pin):
        rect = Rect(self.units(pin.x0), self.units(pin.y0), self.units(pin.x1), self.units(pin.y1))
        self.add("li", rect, pin.net)
        self.labels.append((pin.net, "locali", rect))

    def check_pin_access(self):
        """Two met1 rows of access for every signal pin, wherever the cell is placed on its row."""
        for net in sorted({name for name, _, _ in self.labels}):
            try:
                access.check_access(net, *access.cell_shapes(self, net), self.rules)
            except access.PinAccessError as error:
                raise access.PinAccessError(f"{self.stick.name}: {error}") from None

    def where_box(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)})-({self.um(box.right)}, {self.um(box.top)})"

    def check_poly_contacts(self):
        # Magic keeps a stacked mcon only where it covers its licon exactly
        licons = [s.rect for s in self.shapes if s.layer in ("licon", "licon_poly")]
        for via in (s for s in self.shapes if s.layer == "viali"):
            for licon in licons:
                if via.rect.overlaps(licon) and via.rect != licon:
                    raise LayoutError(f"{self.stick.name}: mcon of {via.net} at {self.where(via.rect)} "
                                      f"half covers a licon at {self.where(licon)}")

    def check_poly_to_diff(self):
        diffusion = region([s.rect for s in self.shapes if s.layer == "diff"])
        poly = region([s.rect for s in self.shapes if s.layer == "poly"])
        crossing = poly & diffusion
        if not crossing.is_empty():
            raise LayoutError(f"{self.stick.name}: poly crosses diffusion outside a gate at "
                              f"{self.where_box(crossing.bbox())}")

    def port_labels(self):
        ports = self.circuit["ports"]
        height = self.height
        site = self.units(self.rules["template"]["site"])
        half = self.rule("mcon_size") // 2
        x = site // 2
        fixed = {
            "VGND": ("metal1", Rect(x - half, -half, x + half, half)),
            "VPWR": ("metal1", Rect(x - half, height - half, x + half, height + half)),
            "VNB": ("pwell", Rect(x - half, -half, x + half, half)),
            "VPB": ("nwell", Rect(x - half, height - half, x + half, height + half)),
        }
        placed = {name: (layer, rect) for name, layer, rect in self.labels}
        labels = []
        for number, name in enumerate(ports, 1):
            if name in fixed:
                layer, rect = fixed[name]
            elif name in placed:
                layer, rect = placed[name]
            else:
                raise LayoutError(f"{self.stick.name}: port {name} has no pin")
            labels.append((name, layer, rect, number, PORT_CLASS[name]))
        return labels

    def rail_labels(self):
        ports = self.circuit["ports"]
        labels = []
        for name, edges in (("VGND", "rail_vgnd"), ("VPWR", "rail_vpwr")):
            rect = Rect(0, self.units(self.rules["edges"][edges]["y0"]),
                        self.width, self.units(self.rules["edges"][edges]["y1"]))
            labels.append((name, rect, ports.index(name) + 1, PORT_CLASS[name]))
        return labels

    def where(self, rect):
        return f"({self.um(rect.x0)}, {self.um(rect.y0)})-({self.um(rect.x1)}, {self.um(rect.y1)})"
