"""Settling time and single-pole fit of a node's waveform, such as vreg after a restart or a step."""

import math
from dataclasses import dataclass

import numpy as np

from weymark.measure import MeasureError, finite

# The final value is the mean over the last fifth of the checked span, and the signal must have
# settled before that fifth begins, so a span that only settles at its very end fails.
FINAL_SHARE = 0.2
LEAST_SAMPLES = 20

# A fit must see five of its own time constants after the step, and its rms residual over them
# must stay under 5 % of the step. A response that moves by less than 1e-4 of its level counts as flat.
SPAN_TAUS = 5
MAX_RESIDUAL = 0.05
LEAST_MOVE = 1e-4


def _record(time, values):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("time and values must be numbers") from None
    if time.ndim != 1 or values.ndim != 1:
        raise MeasureError("time and values must be one-dimensional")
    if len(time) != len(values):
        raise MeasureError(f"{len(time)} times against {len(values)} values")
    if len(time) < LEAST_SAMPLES:
        raise MeasureError(f"{len(time)} samples, need {LEAST_SAMPLES}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("time or values not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time steps back")
    if not time[-1] > time[0]:
        raise MeasureError("the record spans no time")
    return time, values


def moving_mean(time, values, period):
    """Mean of the piecewise-linear waveform over [t - period/2, t + period/2] at each sample time t
    whose window lies inside the record. Returns those times and the means.

    The window is integrated exactly between samples, so a ripple of exactly `period` cancels
    whatever the simulator's time steps were.
    """
    time, values = _record(time, values)
    period = finite(period, "period", positive=True)
    widths = np.diff(time)
    slopes = np.divide(np.diff(values), widths, out=np.zeros_like(widths), where=widths > 0)
    area = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * widths)))

    def integral(at):
        index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
        offset = at - time[index]
        return area[index] + values[index] * offset + slopes[index] * offset ** 2 / 2

    keep = (time - period / 2 >= time[0]) & (time + period / 2 <= time[-1])
    centres = time[keep]
    if len(centres) < LEAST_SAMPLES:
        raise MeasureError(f"a moving mean over {period:.3g} s leaves {len(centres)} samples")
    return centres, (integral(centres + period / 2) - integral(centres - period / 2)) / period


def _span(time, values, start, stop, period):
    """The samples inside [start, stop], after the moving mean when a period is given. The mean only
    takes samples inside the span, so that a step just past either end stays out of it."""
    time, values = _record(time, values)
    start, stop = finite(start, "start"), finite(stop, "stop")
    if not stop > start:
        raise MeasureError(f"the span {start:.4g} to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the span {start:.4g} to {stop:.4g} s is not inside the record "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time >= start) & (time <= stop)
    if period is not None and np.count_nonzero(inside) >= LEAST_SAMPLES:
        time, values = moving_mean(time[inside], values[inside], period)
        inside = np.ones(len(time), dtype=bool)
    if np.count_nonzero(inside) < LEAST_SAMPLES:
        raise MeasureError(f"{np.count_nonzero(inside)} samples between {start:.4g} and {stop:.4g} s, "
                           f"need {LEAST_SAMPLES}")
    return time[inside], values[inside]


def _time_mean(time, values):
    if not time[-1] > time[0]:
        return float(np.mean(values))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


def settled_after(time, values, start, stop, fraction, period=None):
    """First time at or after `start` from which `values` stays within `fraction` of its final value's
    magnitude around that value, up to `stop`.

    The final value is the time-weighted mean over the last fifth of the checked span. With `period`
    the waveform is first replaced by its centred moving mean over that time, and only the times whose
    window fits inside [start, stop] are checked. A signal that is still outside the band in the last
    fifth, a final value of zero, too few samples or a garbled record raise MeasureError.
    """
    fraction = finite(fraction, "fraction", positive=True)
    return _settled(time, values, start, stop, period, fraction=fraction)


def settled_within(time, values, start, stop, band, period=None):
    """As settled_after, with a band of fixed width (in the signal's unit) around the final value, so
    a final value of zero is allowed."""
    band = finite(band, "band", positive=True)
    return _settled(time, values, start, stop, period, band=band)


def final_value(time, values, start, stop, period=None):
    """The final value that settled_after and settled_within take for the span [start, stop]."""
    time, values = _span(time, values, start, stop, period)
    return _final(time, values)[1]


def _final(time, values):
    final_from = time[-1] - FINAL_SHARE * (time[-1] - time[0])
    return final_from, _time_mean(time[time >= final_from], values[time >= final_from])


def _settled(time, values, start, stop, period, fraction=None, band=None):
    time, values = _span(time, values, start, stop, period)
    final_from, final = _final(time, values)
    if fraction is not None:
        if final == 0:
            raise MeasureError("the final value is zero, so a relative band means nothing")
        band = fraction * abs(final)
        width = f"{fraction:.3g} of {final:.6g}"
    else:
        width = f"{band:.3g} of {final:.6g}"

    error = values - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1 or time[last + 1] > final_from:
        raise MeasureError(f"the signal does not settle to {width} before "
                           f"{final_from:.4g} s, the start of the span's last fifth")

    # the band's edge between the last sample outside and the first inside
    edge = math.copysign(band, error[last])
    share = (error[last] - edge) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


@dataclass(frozen=True)
class Pole:
    pole_hz: float
    tau_s: float
    step_volts: float
    residual_volts: float
    start_volts: float
    end_volts: float


def _fit(elapsed, values, weights, tau):
    """Least squares of values on a + b exp(-elapsed/tau); returns (a, b) and the weighted rms residual."""
    decay = np.exp(-elapsed / tau)
    basis = np.column_stack((np.ones_like(decay), decay)) * np.sqrt(weights)[:, None]
    solution, *_ = np.linalg.lstsq(basis, values * np.sqrt(weights), rcond=None)
    residual = values - solution[0] - solution[1] * decay
    return solution, float(np.sqrt(np.sum(weights * residual ** 2) / np.sum(weights)))


def _level_before(time, values, step_at, period):
    time, values = _record(time, values)
    if period is None:
        if not time[0] <= step_at <= time[-1]:
            raise MeasureError(f"the step at {step_at:.4g} s is not inside the record")
        return float(np.interp(step_at, time, values))
    before = time <= step_at
    centres, means = moving_mean(time[before], values[before], period)
    return float(means[-1])


def fit_pole(time, values, step_at, stop, period=None):
    """Single pole of a small step's response: v(t) = v_end - (v_end - v_start) exp(-(t - step_at)/tau)
    fitted over (step_at, stop], after a moving mean over `period` when given.

    With a period the fit starts half a period after the step, where the mean no longer reaches back
    across it.
    The step is the fitted final value less the level just before the step (the last moving mean that
    ends before it, or its value at the step), so a delay at the start of the response does not inflate it.
    Returns a Pole. Raises MeasureError when the data after the step spans fewer than five fitted time
    constants, when the response does not move, when the time constant falls at the end of the search
    range, or when the rms residual exceeds 5 % of the step (a response far from first order).
    """
    step_at = finite(step_at, "step_at")
    start_volts = _level_before(time, values, step_at, period)
    time, values = _span(time, values, step_at, stop, period)
    elapsed = time - step_at

    # each sample weighted by its share of time, so that dense time steps near ring edges count no more
    widths = np.diff(time)
    weights = np.concatenate(([widths[0]], widths[:-1] + widths[1:], [widths[-1]])) / 2

    # coarse search of tau on a log grid, then golden section around the best point
    span = float(elapsed[-1])
    spacing = float(np.median(widths[widths > 0])) if np.any(widths > 0) else 0.0
    low, high = max(spacing, span * 1e-4), span * 10
    if not high > low:
        raise MeasureError("the span after the step is too short to fit")
    grid = np.geomspace(low, high, 241)
    costs = [_fit(elapsed, values, weights, tau)[1] for tau in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"the fitted time constant runs to the end of the search range "
                           f"({grid[best]:.3g} s), the response is no single pole")
    left, right = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if _fit(elapsed, values, weights, math.exp(inner_left))[1] <= _fit(elapsed, values, weights,
                                                                            math.exp(inner_right))[1]:
            right = inner_right
        else:
            left = inner_left
    tau = math.exp((left + right) / 2)
    (end, amplitude), _ = _fit(elapsed, values, weights, tau)

    # The residual is taken over the first five time constants only, because a long flat tail
    # would dilute the misfit of a response that is not first order.
    early = elapsed <= SPAN_TAUS * tau
    misfit = values[early] - end - amplitude * np.exp(-elapsed[early] / tau)
    residual = float(np.sqrt(np.sum(weights[early] * misfit ** 2) / np.sum(weights[early])))

    step = end - start_volts
    if step == 0 or abs(step) < LEAST_MOVE * max(abs(start_volts), abs(end)):
        raise MeasureError(f"the response does not move ({step:.3g} V)")
    if residual > MAX_RESIDUAL * abs(step):
        raise MeasureError(f"the rms residual of the fit is {residual / abs(step):.1%} of the step, "
                           f"the response is not near first order")
    if span < SPAN_TAUS * tau:
        raise MeasureError(f"the data after the step spans {span / tau:.2f} fitted time constants "
                           f"({tau:.3g} s), need {SPAN_TAUS}")
    return Pole(1 / (2 * math.pi * tau), tau, float(step), residual, float(start_volts), float(end))


# A first-order response is within 5 % of its step after 3 time constants.
BOUND_SHARE = 0.05
BOUND_TAUS = 3.0
BOUND_SPAN = 5.0


def pole_bound(time, values, step_at, stop, period=None):
    """Lowest single pole that a response settling as fast as this one can have, for a response too
    fast or too far from first order to fit: 3 / (2 pi t), where t is the time after the step from
    which the (moving-mean) response stays within 5 % of its step of its final value.

    Returns a Pole whose residual is undefined (nan). Raises MeasureError when the response does not
    move, or settles later than a fifth of the span after the step.
    """
    step_at = finite(step_at, "step_at")
    start_volts = _level_before(time, values, step_at, period)
    span_time, span_values = _span(time, values, step_at, stop, period)
    final_from = span_time[-1] - FINAL_SHARE * (span_time[-1] - span_time[0])
    end = _time_mean(span_time[span_time >= final_from], span_values[span_time >= final_from])
    step = end - start_volts
    if step == 0 or abs(step) < LEAST_MOVE * max(abs(start_volts), abs(end)):
        raise MeasureError(f"the response does not move ({step:.3g} V)")
    outside = np.nonzero(np.abs(span_values - end) > BOUND_SHARE * abs(step))[0]
    if len(outside) and span_time[outside[-1]] >= final_from:
        raise MeasureError("the response is still outside 5 % of its step in the span's last fifth")
    settled = (span_time[outside[-1] + 1] if len(outside) else span_time[0]) - step_at
    # As with the fit's five time constants, the flat part must be long against the settling, or a
    # slow response whose end is still moving would read as settled.
    if settled > (span_time[-1] - step_at) / BOUND_SPAN:
        raise MeasureError(f"the response settles {settled * 1e9:.3g} ns after the step, too late in a "
                           f"{(span_time[-1] - step_at) * 1e9:.3g} ns span for a bound")
    tau = max(float(settled), 1e-15) / BOUND_TAUS
    return Pole(1 / (2 * math.pi * tau), tau, float(step), float("nan"), float(start_volts), float(end))
