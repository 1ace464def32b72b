import math
from numbers import Real

import klayout.db as kdb

from resolve_row import template
from resolve_row.layout.errors import LayoutError
from resolve_row.layout.geometry import Rect
from resolve_row.layout.stick import Via


class PinAccessError(LayoutError):
    pass


class Frame:
    """The rule table's numbers for pin access, in grid steps."""

    def __init__(self, rules):
        self.grid = rules["template"]["grid"]
        self.height = self.steps(rules["template"]["height"], "cell height")
        self.pitch = self.steps(rules["template"]["track_pitch"], "track pitch")
        self.offset = self.steps(rules["template"]["track_offset"], "track offset")
        size = self.steps(rules["rule"]["mcon_size"]["value"], "mcon size")
        if size % 2:
            raise PinAccessError(f"mcon size of {size} grid steps cannot be centred on a grid row")
        self.half = size // 2
        side = self.half + self.steps(rules["rule"]["met1_mcon_enclosure"]["value"], "met1 enclosure")
        end = self.half + self.steps(rules["rule"]["met1_mcon_enclosure_end"]["value"], "met1 end enclosure")
        self.pads = {True: (side, end), False: (end, side)}
        self.spacing = self.steps(rules["rule"]["met1_spacing"]["value"], "met1 spacing")

        # a pad keeps the met1 spacing from both rails
        vgnd = self.steps(rules["edges"]["rail_vgnd"]["y1"], "VGND rail")
        vpwr = self.steps(rules["edges"]["rail_vpwr"]["y0"], "VPWR rail")
        self.band = (max(0, vgnd + self.spacing), min(self.height, vpwr - self.spacing))

    def steps(self, value, what):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise PinAccessError(f"{what}: {value!r} is not a number")
        steps = round(value / self.grid)
        if abs(steps * self.grid - value) > 1e-9:
            raise PinAccessError(f"{what}: {value} um is off the {self.grid} um grid")
        return steps

    def um(self, steps):
        return round(steps * self.grid, 6)

    def box(self, rect, what):
        if isinstance(rect, Rect):
            raise PinAccessError(f"{what}: {rect} is in grid steps, not um")
        if all(hasattr(rect, edge) for edge in ("x0", "y0", "x1", "y1")):
            edges = (rect.x0, rect.y0, rect.x1, rect.y1)
        elif isinstance(rect, (tuple, list)) and len(rect) == 4:
            edges = tuple(rect)
        else:
            raise PinAccessError(f"{what}: {rect!r} is not a rectangle")
        x0, y0, x1, y1 = (self.steps(value, what) for value in edges)
        if x1 <= x0 or y1 <= y0:
            raise PinAccessError(f"{what}: {rect!r} is empty")
        return kdb.Box(x0, y0, x1, y1)

    def rows(self, bottom, top):
        first = -(-(bottom - self.offset) // self.pitch)
        last = (top - self.offset) // self.pitch
        return [self.offset + k * self.pitch for k in range(first, last + 1)
                if 0 <= self.offset + k * self.pitch <= self.height]


def without(intervals, low, high):
    """Closed integer intervals less the open interval (low, high)."""
    kept = []
    for start, end in intervals:
        if start <= min(end, low):
            kept.append((start, min(end, low)))
        if max(start, high) <= end:
            kept.append((max(start, high), end))
    return kept


def clearance(spacing, gap):
    """Least whole number of steps across that keeps a Euclidean spacing at a vertical gap."""
    square = spacing * spacing - gap * gap
    root = math.isqrt(square)
    return root if root * root == square else root + 1


def mcon_centres(pin, frame, y):
    """Closed x intervals where an mcon on row y lies inside the pin."""
    bounds = pin.bbox()
    band = kdb.Region(kdb.Box(bounds.left, y - frame.half, bounds.right, y + frame.half))
    free = [(bounds.left, bounds.right)]
    for hole in (band - (pin & band)).each():
        free = without(free, hole.bbox().left, hole.bbox().right)
    return [(start + frame.half, end - frame.half) for start, end in free
            if end - start >= 2 * frame.half]


def pad_centres(centres, obstacles, frame, y, vertical):
    """The centres that leave a met1 pad on row y clear of the rails and other nets."""
    across, up = frame.pads[vertical]
    low, high = y - up, y + up
    if low < frame.band[0] or high > frame.band[1]:
        return None
    for box in obstacles:
        gap = max(0, box.bottom - high, low - box.top)
        if gap >= frame.spacing:
            continue
        reach = across + clearance(frame.spacing, gap)
        centres = without(centres, box.left - reach, box.right + reach)
    return centres


def survey(net, pin, obstacles, rules):
    """Every row the pin spans, each with a via that reaches it or the reason none does."""
    frame = Frame(rules or template.load())
    if isinstance(pin, (str, bytes)) or not hasattr(pin, "__iter__"):
        raise PinAccessError(f"pin {net}: {pin!r} is not a list of rectangles")
    shape = kdb.Region()
    for rect in pin:
        shape.insert(frame.box(rect, f"pin {net}"))
    if shape.is_empty():
        raise PinAccessError(f"pin {net} has no shapes")
    shape.merge()
    if isinstance(obstacles, (str, bytes)) or not hasattr(obstacles, "__iter__"):
        raise PinAccessError(f"pin {net}: met1 {obstacles!r} is not a list of rectangles")
    blocks = [frame.box(rect, f"met1 beside pin {net}") for rect in obstacles]

    bounds = shape.bbox()
    found = {}
    for y in frame.rows(bounds.bottom, bounds.top):
        centres = mcon_centres(shape, frame, y)
        if not centres:
            found[frame.um(y)] = "no mcon fits inside the pin"
            continue
        reason = f"the met1 pad comes within {frame.um(frame.spacing)} um of a rail"
        for vertical in (True, False):
            clear = pad_centres(centres, blocks, frame, y, vertical)
            if clear is None:
                continue
            if not clear:
                reason = f"other met1 within {frame.um(frame.spacing)} um wherever an mcon fits"
                continue
            start, end = max(clear, key=lambda interval: interval[1] - interval[0])
            found[frame.um(y)] = Via(net, frame.um((start + end) // 2), frame.um(y), vertical)
            break
        else:
            found[frame.um(y)] = reason
    return found


def access_rows(net, pin, obstacles=(), rules=None):
    """Vias, one a row, for the met1 grid rows a router can reach the pin from.

    The pin and the met1 of other nets are lists of rectangles (x0, y0, x1, y1) in um in the
    cell's frame. The rails are taken from the rule table.
    """
    return [via for via in survey(net, pin, obstacles, rules).values() if isinstance(via, Via)]


def check_access(net, pin, obstacles=(), rules=None):
    found = survey(net, pin, obstacles, rules)
    vias = [via for via in found.values() if isinstance(via, Via)]
    if len(vias) >= 2:
        return vias
    if not found:
        raise PinAccessError(f"pin {net} spans no row of the met1 grid")
    rows = ", ".join(f"{y}" for y in found)
    reasons = "; ".join(f"row {y}: {reason}" for y, reason in found.items() if isinstance(reason, str))
    raise PinAccessError(f"pin {net} spans rows at y {rows} um, {len(vias)} with access and 2 needed "
                         f"({reasons})")


def cell_shapes(compiled, net):
    """The pin and the met1 of other nets of a compiled cell, in um."""
    pin = [[compiled.um(value) for value in (rect.x0, rect.y0, rect.x1, rect.y1)]
           for name, layer, rect in compiled.labels if name == net]
    met1 = [[compiled.um(value) for value in (s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1)]
            for s in compiled.shapes if s.layer == "met1" and s.net != net]
    return pin, met1
