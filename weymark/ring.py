"""Band range, overlap and gain figures of the ring oscillator."""

import math

import numpy as np

from weymark.measure import MeasureError, crossings
from weymark.settle import settled_after

BANDS = 16


def frequency_ghz(t, v, level, t_start, t_stop, least=4):
    """Mean frequency in GHz from the rising crossings of v inside [t_start, t_stop]."""
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} rising edges between {t_start:.3g} and {t_stop:.3g} s, "
                           f"need {least}")
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e9


def ring_period(edges, start, stop):
    """Median spacing of the edges inside [start, stop], the span of vreg's moving mean."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} ring edges between {start:.3g} and {stop:.3g} s, need 3 for its period")
    return float(np.median(np.diff(inside)))


def settled_read(t, v, vreg, level, since, stop, fraction, least=4):
    """Frequency in GHz from the first time after `since` at which vreg has settled to `fraction` of its
    final value up to `stop`, and that time.

    vreg is averaged over one ring period, taken from the edges in the later half of the span, so that
    the ring's own ripple drops out.
    """
    edges = crossings(t, v, level, "rise")
    period = ring_period(edges, (since + stop) / 2, stop)
    start = settled_after(t, vreg, since, stop, fraction, period)
    return frequency_ghz(t, v, level, start, stop, least), start


def _frequency(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not a number ({value!r})") from None
    if not math.isfinite(number) or number <= 0:
        raise MeasureError(f"{what}: not a positive frequency ({value!r})")
    return number


def band_ends(points, bands=BANDS):
    """Frequencies at the window's ends, {band: (f_at_vlo, f_at_vhi)}.

    points maps each band to the pair measured at vlo and at vhi. Every band
    from 0 to bands - 1 must be there, and each must tune upward with vctrl.
    """
    missing = [band for band in range(bands) if band not in points]
    if missing:
        raise MeasureError(f"bands not measured: {missing}")
    extra = [band for band in points if band not in range(bands)]
    if extra:
        raise MeasureError(f"unknown bands: {extra}")

    ends = {}
    for band in range(bands):
        try:
            low, high = points[band]
        except (TypeError, ValueError):
            raise MeasureError(f"band {band}: expected a pair of frequencies") from None
        low = _frequency(low, f"band {band} at vlo")
        high = _frequency(high, f"band {band} at vhi")
        if high <= low:
            raise MeasureError(f"band {band}: {high:.4g} GHz at vhi is not above {low:.4g} GHz at vlo")
        ends[band] = (low, high)
    return ends


def range_figures(points, bands=BANDS):
    """f_low, f_high, the least neighbour overlap in percent and the least span over step.

    Bands are sorted by their frequency at vlo. For a slower band s and the next
    faster band q the overlap is (f_vhi(s) - f_vlo(q)) over the smaller span, and
    the step is f_vlo(q) - f_vlo(s).
    """
    ends = band_ends(points, bands)
    order = sorted(ends, key=lambda band: ends[band][0])
    f_low = min(low for low, _ in ends.values())
    f_high = max(high for _, high in ends.values())

    overlaps = []
    ratios = []
    for slower, faster in zip(order, order[1:]):
        slow_low, slow_high = ends[slower]
        fast_low, fast_high = ends[faster]
        span = min(slow_high - slow_low, fast_high - fast_low)
        overlaps.append((slow_high - fast_low) / span * 100)
        step = fast_low - slow_low
        ratios.append(span / step if step > 0 else math.inf)
    return {
        "f_low_ghz": f_low,
        "f_high_ghz": f_high,
        "overlap_pct": min(overlaps),
        "span_over_step": min(ratios),
    }


def pick_band(points, v_low, v_high, target_ghz, bands=BANDS):
    """Band and vctrl that give target_ghz, by linear interpolation inside the window.

    Of the bands that reach the target, the one whose crossing lies nearest the
    middle of the window is taken.
    """
    if not v_high > v_low:
        raise MeasureError(f"window {v_low}..{v_high} is empty")
    ends = band_ends(points, bands)
    middle = (v_low + v_high) / 2
    best = None
    for band, (low, high) in ends.items():
        if low <= target_ghz <= high:
            vctrl = v_low + (target_ghz - low) / (high - low) * (v_high - v_low)
            if best is None or abs(vctrl - middle) < abs(best[1] - middle):
                best = (band, vctrl)
    if best is None:
        raise MeasureError(f"no band reaches {target_ghz} GHz inside the window")
    return best


def gain_ghz_per_v(v_first, f_first, v_second, f_second):
    """Slope of frequency over vctrl between two measured points."""
    f_first = _frequency(f_first, "first frequency")
    f_second = _frequency(f_second, "second frequency")
    step = float(v_second) - float(v_first)
    if not np.isfinite(step) or step == 0:
        raise MeasureError("the two points have the same vctrl")
    return (f_second - f_first) / step
