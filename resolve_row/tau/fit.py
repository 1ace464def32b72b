import math
from dataclasses import dataclass

# every decade slope of the plateau lies within this share of its largest
AGREEMENT = 0.10
LEAST_POINTS = 3
# a decade whose slope is less than this share of a wider one lies at the noise floor
COLLAPSE = 0.5


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    tau: float
    intercept: float
    offsets: tuple
    times: tuple

    def time_at(self, offset):
        return self.intercept - self.tau * math.log(offset)


def check(points):
    """The points as (offset, time) pairs, largest offset first."""
    if not points:
        raise FitError("no fit points")
    for offset, time in points:
        if not (math.isfinite(offset) and math.isfinite(time)):
            raise FitError(f"fit point ({offset}, {time}) is not finite")
        if offset <= 0:
            raise FitError(f"fit point offset {offset} is not positive")
    ordered = sorted(points, key=lambda point: -point[0])
    offsets = [offset for offset, _ in ordered]
    if len(set(offsets)) != len(offsets):
        raise FitError("two fit points share an offset")
    return ordered


def decade_slopes(points):
    """Time gained per unit of -ln(offset) between neighbouring points, largest offset first."""
    ordered = check(points)
    return [
        (later - earlier) / math.log(offset / deeper)
        for (offset, earlier), (deeper, later) in zip(ordered, ordered[1:])
    ]


def deep_region(points, agreement=AGREEMENT):
    """The plateau of the decade slopes: the longest run of points whose slopes all lie within
    the agreement of the run's largest, the run of larger slopes on a tie.

    The widest decades can lie outside the exponential regime and the deepest can reach
    the simulator's noise floor, where the slope collapses. The series therefore ends at
    the first decade whose slope is less than half of a wider one, and no deeper decade
    is used, so that a flat run below the floor is never taken for the plateau.
    """
    ordered = check(points)
    slopes = decade_slopes(ordered)
    usable = len(slopes)
    for index in range(1, len(slopes)):
        if slopes[index] < COLLAPSE * max(slopes[:index]):
            usable = index
            break
    best = (1, 0.0, 0)
    for start in range(usable):
        if slopes[start] <= 0:
            continue
        end = start
        while end + 1 < usable and slopes[end + 1] > 0:
            run = slopes[start:end + 2]
            if min(run) < (1 - agreement) * max(run):
                break
            end += 1
        run = slopes[start:end + 1]
        candidate = (len(run) + 1, sum(run) / len(run), start)
        if candidate[:2] > best[:2]:
            best = candidate
    length, _, first = best
    return ordered[first:first + length]


def fit(points, agreement=AGREEMENT, least=LEAST_POINTS):
    """Least-squares line of time against ln(offset) over the deep region; tau is minus its slope."""
    region = deep_region(points, agreement)
    if len(region) < least:
        slopes = ", ".join(f"{slope * 1e12:.1f}" for slope in decade_slopes(points))
        raise FitError(
            f"{len(region)} points in the deep region, fewer than {least} (decade slopes {slopes} ps)"
        )
    xs = [math.log(offset) for offset, _ in region]
    ys = [time for _, time in region]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    if slope >= 0:
        raise FitError(f"time does not grow as the offset shrinks (slope {slope:.3e})")
    return Fit(-slope, mean_y - slope * mean_x, tuple(x for x, _ in region), tuple(ys))


def disagreement(first, second):
    """Percent by which two values differ, over the smaller one."""
    if first <= 0 or second <= 0:
        raise FitError(f"tau values {first} and {second} must be positive")
    return 100.0 * abs(first - second) / min(first, second)


def worse_loop(loops):
    """The loop name with the larger tau, from a mapping of loop name to tau."""
    if not loops:
        raise FitError("no loops")
    return max(loops, key=lambda name: (loops[name], name))


def kit_tau(master, slave):
    """Time constant per period of a flip-flop whose loops resolve one after the other."""
    if master <= 0 or slave <= 0:
        raise FitError(f"loop tau values {master} and {slave} must be positive")
    return 2.0 / (1.0 / master + 1.0 / slave)
