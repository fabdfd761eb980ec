"""Searches for the rail set points: vset2 trim and vset1 edge."""

import math


class TuningError(RuntimeError):
    """A search that ended without meeting its target."""


def _evaluate(function, x):
    value = function(x)
    if value is None or math.isnan(value):
        raise TuningError(f"no value at x = {x:.6g} (got {value})")
    return float(value)


def secant_search(function, target, low, high, first, second, tolerance, count, known=()):
    """Find x in [low, high] where function(x) is within tolerance * |target| of target.

    Starts from `first` and `second` and steps by the secant through the two
    latest points, clipped into [low, high]. `known` holds (x, value) pairs
    of the same function evaluated earlier. They count as points of the
    search, the last one nearest the start, and `second` may then be None
    so that the first secant runs through `first` and the last known point.
    A known point that already meets the tolerance is returned as it is. Once two points lie on both
    sides of the target they are kept as a bracket, and a step that would
    leave the bracket is replaced by bisection. Returns (x, value) of the
    first point that meets the tolerance. Raises TuningError when `count`
    new evaluations pass without one, or when both ends of the range lie on the
    same side of the target and the secant has nowhere new to go.
    """
    if not low < high:
        raise ValueError(f"empty range {low} to {high}")
    starts = [first] if second is None else [first, second]
    if second is None and not known:
        raise ValueError("a search with no known point needs two starting points")
    if not all(low <= x <= high for x in starts) or len(set(starts)) != len(starts):
        raise ValueError(f"starting points {first} and {second} must differ and lie "
                         f"in {low} to {high}")
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")

    allowed = tolerance * abs(target)
    points = []
    below = above = None
    evaluations = 0

    def probe(x, value=None):
        nonlocal below, above, evaluations
        if value is None:
            value = _evaluate(function, x)
            evaluations += 1
        points.append((x, value))
        if value < target:
            below = (x, value)
        else:
            above = (x, value)
        return abs(value - target) <= allowed

    # The function can peak, so two evaluated points on either side of the
    # target are the only proof of a crossing, and the bracket is the last
    # such pair.
    def bracket():
        if below is None or above is None:
            return None
        return sorted((below[0], above[0]))

    def visited(x):
        return any(abs(x - seen) <= 1e-12 * (high - low) for seen, _ in points)

    for x, value in known:
        if probe(x, float(value)):
            return points[-1]

    for x in starts:
        if probe(x):
            return points[-1]
        if evaluations == count:
            break

    while evaluations < count:
        (x0, v0), (x1, v1) = points[-2], points[-1]
        step = None
        if v1 != v0:
            step = min(max(x1 + (target - v1) * (x1 - x0) / (v1 - v0), low), high)

        ends = bracket()
        if ends is not None:
            if step is None or not ends[0] < step < ends[1]:
                step = 0.5 * (ends[0] + ends[1])
        elif step is None or visited(step):
            unseen = [end for end in (low, high) if not visited(end)]
            if not unseen:
                raise TuningError(
                    f"no bracket for {target:.6g}: both ends of {low} to {high} give "
                    f"values on the same side ({points[0][1]:.6g} ... {points[-1][1]:.6g})")
            step = min(unseen, key=lambda end: abs(end - x1))

        if probe(step):
            return points[-1]

    closest = min(points, key=lambda point: abs(point[1] - target))
    raise TuningError(
        f"target {target:.6g} not met within {tolerance:.3%} in {count} evaluations "
        f"(closest {closest[1]:.6g} at x = {closest[0]:.6g})")


def grid_minimum(evaluate, low, high, points, rounds):
    """Minimum of a function of one variable by grids that close in on the best point.

    `evaluate` takes a list of x and returns their values, so that one simulation serves a whole grid.
    Each round lays `points` evenly over its span, and the next round spans one grid step either side
    of the best point so far. Returns (x, value) of the best point evaluated.
    """
    if not low < high:
        raise ValueError(f"empty range {low} to {high}")
    if points < 3 or rounds < 1:
        raise ValueError(f"a grid needs at least 3 points and 1 round, got {points} and {rounds}")

    best = (None, math.inf)
    start, stop = low, high
    for _ in range(rounds):
        grid = [start + (stop - start) * number / (points - 1) for number in range(points)]
        values = evaluate(grid)
        if len(values) != len(grid):
            raise TuningError(f"{len(values)} values for a grid of {len(grid)} points")
        for x, value in zip(grid, values):
            if value is None or math.isnan(value):
                raise TuningError(f"no value at x = {x:.6g} (got {value})")
            if value < best[1]:
                best = (x, float(value))
        if best[0] is None:
            raise TuningError(f"no finite value anywhere from {low:.6g} to {high:.6g}")
        step = (stop - start) / (points - 1)
        start, stop = max(low, best[0] - step), min(high, best[0] + step)
    return best
