"""Divider toggle limit against the ring's reach."""

import numpy as np

from weymark.measure import MeasureError, _edges, _positive

# An interval counts as exact within a quarter of an input period.
TOLERANCE = 0.25


def _modulus(value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 16 <= value <= 31:
        raise MeasureError(f"modulus must be an integer from 16 to 31, got {value!r}")
    return int(value)


def counts_exact(out_edges, period, modulus, least, start=0.0):
    """True when every output interval after start is modulus input periods long.

    The first edge at or after start opens the first interval, so the reset latency
    is never judged. A divider that stops or slips gives too few intervals or a wrong
    one, and reads False. Input that makes no sense raises MeasureError.
    """
    period = _positive(period, "period")
    modulus = _modulus(modulus)
    if isinstance(least, bool) or not isinstance(least, (int, np.integer)) or least < 1:
        raise MeasureError(f"least must be a positive integer, got {least!r}")
    edges = np.asarray(out_edges, dtype=float) if len(out_edges) else np.zeros(0)
    if len(edges):
        edges = _edges(edges, "output edges")
    edges = edges[edges >= start]
    if len(edges) < least + 1:
        return False
    counts = np.diff(edges) / period
    return bool(np.all(np.abs(counts - modulus) <= TOLERANCE))


def frequency_grid(low_ghz, high_ghz, step_ghz):
    """Frequencies from low to high in equal steps, both ends included."""
    low_ghz = _positive(low_ghz, "low")
    high_ghz = _positive(high_ghz, "high")
    step_ghz = _positive(step_ghz, "step")
    if high_ghz <= low_ghz:
        raise MeasureError(f"grid top {high_ghz} not above its bottom {low_ghz}")
    count = int(round((high_ghz - low_ghz) / step_ghz)) + 1
    return [round(low_ghz + index * step_ghz, 6) for index in range(count)]


def highest_passing(grid, passes):
    """Highest grid frequency that passes, by bisection, and the trials in order.

    The divider is taken to count exactly at every frequency below one that it
    counts at, so ceil(log2(len(grid) + 1)) trials settle it. Returns None when
    the lowest frequency fails as well.
    """
    grid = [float(value) for value in grid]
    if not grid:
        raise MeasureError("empty frequency grid")
    if any(later <= earlier for earlier, later in zip(grid, grid[1:])):
        raise MeasureError("frequency grid not in increasing order")

    # grid[low] is known to pass and grid[high] to fail, with both ends outside the grid at first
    low, high = -1, len(grid)
    trials = []
    while high - low > 1:
        middle = (low + high) // 2
        result = bool(passes(grid[middle]))
        trials.append((grid[middle], result))
        if result:
            low = middle
        else:
            high = middle
    return (grid[low] if low >= 0 else None), trials


def fastest_band(ring_ghz, bands):
    """The band, among those given, whose frequency at the top of vctrl is highest."""
    bands = list(bands)
    if not bands:
        raise MeasureError("no selectable band")
    missing = [band for band in bands if band not in ring_ghz]
    if missing:
        raise MeasureError(f"bands not measured: {missing}")
    for band in bands:
        _positive(ring_ghz[band], f"band {band} frequency")
    return max(bands, key=lambda band: float(ring_ghz[band]))


def margin_ghz(divider_ghz, ring_ghz, bands):
    """Divider limit minus the fastest selectable band's top frequency, in GHz."""
    try:
        divider_ghz = float(divider_ghz)
    except (TypeError, ValueError):
        raise MeasureError(f"divider limit: not a number ({divider_ghz!r})") from None
    if not np.isfinite(divider_ghz) or divider_ghz < 0:
        raise MeasureError(f"divider limit: not a frequency ({divider_ghz!r})")
    return divider_ghz - float(ring_ghz[fastest_band(ring_ghz, bands)])
