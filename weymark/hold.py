"""Band hold across temperature: band pick, vctrl for a target, and margin to the linear range."""

from collections import namedtuple

import numpy as np

from weymark.measure import MeasureError, finite
from weymark.ring import settled_read

# The pump and the regulator stay linear at least this far beyond both window ends.
LINEAR_BEYOND_V = 0.06

Hold = namedtuple("Hold", "band vctrl_calibrated vctrl_other margin_mv extrapolated")


def _window(v_low, v_high):
    v_low = finite(v_low, "vlo")
    v_high = finite(v_high, "vhi")
    if not v_high > v_low:
        raise MeasureError(f"window {v_low}..{v_high} is empty")
    return v_low, v_high


def _target(target_ghz):
    target = finite(target_ghz, "target")
    if target <= 0:
        raise MeasureError(f"target: not a positive frequency ({target_ghz!r})")
    return target


def curve(points, what="curve"):
    """Measured (vctrl, GHz) points as two arrays in vctrl order.

    points is a mapping from vctrl to frequency or a sequence of pairs. The
    frequency must rise with vctrl, because interpolation relies on it.
    """
    if isinstance(points, dict):
        points = points.items()
    pairs = []
    try:
        for vctrl, ghz in points:
            pairs.append((finite(vctrl, f"{what} vctrl"), finite(ghz, f"{what} frequency")))
    except MeasureError:
        raise
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: expected (vctrl, GHz) pairs") from None
    if len(pairs) < 2:
        raise MeasureError(f"{what}: {len(pairs)} points, need at least 2")

    pairs.sort()
    volts = np.array([vctrl for vctrl, _ in pairs])
    ghz = np.array([frequency for _, frequency in pairs])
    if np.any(ghz <= 0):
        raise MeasureError(f"{what}: frequency not positive")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError(f"{what}: vctrl repeated")
    if np.any(np.diff(ghz) <= 0):
        raise MeasureError(f"{what}: frequency does not rise with vctrl")
    return volts, ghz


def vctrl_for(points, target_ghz, extrapolate=False, what="curve"):
    """vctrl that gives target_ghz, by linear interpolation between measured points.

    Outside the measured span the answer is None, or with extrapolate the
    nearer end segment is extended.
    """
    volts, ghz = curve(points, what)
    target = _target(target_ghz)
    if ghz[0] <= target <= ghz[-1]:
        return float(np.interp(target, ghz, volts))
    if not extrapolate:
        return None

    first, second = (0, 1) if target < ghz[0] else (-2, -1)
    slope = (volts[second] - volts[first]) / (ghz[second] - ghz[first])
    return float(volts[first] + (target - ghz[first]) * slope)


def side_needed(points, target_ghz, what="curve"):
    """'low' or 'high' when the target lies below or above the measured span, else None."""
    _, ghz = curve(points, what)
    target = _target(target_ghz)
    if target < ghz[0]:
        return "low"
    if target > ghz[-1]:
        return "high"
    return None


def pick_band(curves, v_low, v_high, target_ghz):
    """Band and vctrl that band search settles on for target_ghz.

    A band qualifies when its crossing of the target lies inside [v_low, v_high],
    so each curve must reach both window ends. Of several, the crossing nearest
    the window middle wins, and the lower code on an exact tie.
    """
    v_low, v_high = _window(v_low, v_high)
    target = _target(target_ghz)
    if not curves:
        raise MeasureError("no bands measured")

    middle = (v_low + v_high) / 2
    best = None
    for band in sorted(curves):
        vctrl = vctrl_for(curves[band], target, what=f"band {band}")
        if vctrl is None or not v_low <= vctrl <= v_high:
            continue
        if best is None or abs(vctrl - middle) < abs(best[1] - middle):
            best = (band, vctrl)
    if best is None:
        raise MeasureError(f"no band reaches {target:.4g} GHz inside the window")
    return best


def margin_mv(vctrl, v_low, v_high, beyond=LINEAR_BEYOND_V):
    """Distance from vctrl to the nearer end of the linear range in mV, negative outside."""
    v_low, v_high = _window(v_low, v_high)
    vctrl = finite(vctrl, "vctrl")
    beyond = finite(beyond, "beyond")
    return min(vctrl - (v_low - beyond), (v_high + beyond) - vctrl) * 1e3


def hold_case(calibrated, other, target_ghz, v_low, v_high, beyond=LINEAR_BEYOND_V):
    """Band picked on the calibrated curves, and where the other curves need vctrl for the target.

    Both arguments map band to measured points at one temperature.
    """
    band, vctrl_calibrated = pick_band(calibrated, v_low, v_high, target_ghz)
    if band not in other:
        raise MeasureError(f"band {band} not measured at the other temperature")
    what = f"band {band} at the other temperature"
    vctrl_other = vctrl_for(other[band], target_ghz, extrapolate=True, what=what)
    extrapolated = side_needed(other[band], target_ghz, what) is not None
    return Hold(band, vctrl_calibrated, vctrl_other,
                margin_mv(vctrl_other, v_low, v_high, beyond), extrapolated)


def worst(cases):
    """Label and case with the least margin, from a mapping of label to Hold."""
    if not cases:
        raise MeasureError("no cases")
    for label, case in cases.items():
        try:
            margin = case.margin_mv
        except AttributeError:
            raise MeasureError(f"case {label}: no margin") from None
        finite(margin, f"case {label} margin")
    label = min(cases, key=lambda key: cases[key].margin_mv)
    return label, cases[label]


def level_frequencies(time, div, vreg, threshold, spans, fraction):
    """Ring frequency in GHz of each (since, end) level of a staircase run, each read from the moment
    vreg has settled to `fraction` of its final value to the level's end, with three edges at least."""
    frequencies = []
    for since, end in spans:
        try:
            frequency, _ = settled_read(time, div, vreg, threshold, since, end, fraction, least=3)
        except MeasureError as err:
            raise MeasureError(f"level ending at {end * 1e9:.2f} ns: {err}") from None
        frequencies.append(frequency)
    return frequencies
