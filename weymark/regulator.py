"""Figures of the regulator bench."""

import math
from dataclasses import dataclass

import numpy as np

from weymark import measure, settle

F_REF = 250e6
N = 22

# jitter band of the budget
JITTER_LOW = 10e3
JITTER_HIGH = 125e6
JITTER_POINTS = 4001

# restart read, in time after the release
RESTART_FROM = 8e-9
RESTART_SPAN = 1e-9


# noise through the loop

def read_spectrum(path):
    """Frequency and input-referred density (V/rtHz) from a wrdata file of ngspice's noise plot."""
    table = measure.read_table(path)
    try:
        freq, density = table["frequency"], table["inoise_spectrum"]
    except KeyError as error:
        raise measure.MeasureError(f"{path}: no {error.args[0]} column") from None
    return checked_spectrum(freq, density)


def checked_spectrum(freq, density):
    freq = measure._vector(freq, "spectrum frequencies")
    density = measure._vector(density, "noise density", len(freq))
    if len(freq) < 2:
        raise measure.MeasureError(f"a spectrum of {len(freq)} points")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("spectrum frequencies must be positive and rising")
    if np.any(density <= 0):
        raise measure.MeasureError("noise density must be positive")
    return freq, density


def density_at(freq, density, at):
    """Density at the given frequencies, interpolated on log-log axes inside the spectrum."""
    freq, density = checked_spectrum(freq, density)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(~np.isfinite(at)) or np.any(at < freq[0]) or np.any(at > freq[-1]):
        raise measure.MeasureError(f"the spectrum spans {freq[0]:.3g} to {freq[-1]:.3g} Hz, not {at}")
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(density)))


def jitter_s(freq, density, kvco, one_minus_h, n=N, f_ref=F_REF, low=JITTER_LOW, high=JITTER_HIGH):
    """rms jitter in s of a density referred to vctrl: S_phi = (kvco / f)^2 S_v |1 - H|^2 integrated
    from low to high, over 2 pi N f_ref. one_minus_h(freq) is the loop's shaping, 1 for no loop."""
    if not (np.isfinite(kvco) and kvco > 0):
        raise measure.MeasureError(f"no jitter from a gain of {kvco} Hz/V")
    if not 0 < low < high:
        raise measure.MeasureError(f"no jitter band from {low} to {high} Hz")
    grid = np.geomspace(low, high, JITTER_POINTS)
    volts = density_at(freq, density, grid)
    shaping = np.abs(np.broadcast_to(np.asarray(one_minus_h(grid)), grid.shape))
    if not np.all(np.isfinite(shaping)):
        raise measure.MeasureError("the loop's shaping is not finite")

    # trapezoids in log frequency, where the 1/f^2 slope is smooth
    phase = (kvco / grid) ** 2 * volts ** 2 * shaping ** 2 * grid
    logs = np.log(grid)
    integral = float(np.sum((phase[1:] + phase[:-1]) / 2 * np.diff(logs)))
    return math.sqrt(integral) / (2 * math.pi * n * f_ref)


# ring frequency from its edges

def span_frequency(edges, start, stop):
    """Mean frequency over [start, stop] from the edge count, interpolated between edges at both ends."""
    edges = measure._edges(edges, "clock edges", least=2)
    if not stop > start:
        raise measure.MeasureError(f"an empty span from {start:.4g} to {stop:.4g} s")
    if not edges[0] <= start or not stop <= edges[-1]:
        raise measure.MeasureError(f"the clock's edges from {edges[0]:.4g} to {edges[-1]:.4g} s do not cover "
                                   f"{start:.4g} to {stop:.4g} s")
    inside = np.count_nonzero((edges >= start) & (edges <= stop))
    if inside < 2:
        raise measure.MeasureError(f"{inside} clock edges between {start:.4g} and {stop:.4g} s")
    count = np.arange(len(edges), dtype=float)
    return float((np.interp(stop, edges, count) - np.interp(start, edges, count)) / (stop - start))


@dataclass
class Restart:
    worst_ppm: float
    worst_at: float
    errors_ppm: list
    f_running: float


def restart_errors(edges, release, late_start, late_stop, first=RESTART_FROM, span=RESTART_SPAN):
    """Frequency error of each span from `first` after the release up to the late span, against the mean
    over the late span, in ppm. The worst is the one of largest magnitude, kept with its sign."""
    f_running = span_frequency(edges, late_start, late_stop)
    starts = release + first + span * np.arange(int(math.floor((late_start - release - first) / span + 1e-9)))
    if len(starts) < 1:
        raise measure.MeasureError("no span between the restart read's start and the late span")
    errors = [(span_frequency(edges, start, start + span) / f_running - 1) * 1e6 for start in starts]
    worst = int(np.argmax(np.abs(errors)))
    return Restart(float(errors[worst]), float(starts[worst] - release), errors, f_running)


# levels over whole ring periods

def period_mean(time, values, edges, start, stop):
    """Time mean of a waveform from the first clock edge in [start, stop] to the last, so that the
    ring's ripple cancels over whole periods."""
    time = measure._vector(time, "time")
    values = measure._vector(values, "values", len(time))
    edges = measure._edges(edges, "clock edges")
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise measure.MeasureError(f"{len(inside)} clock edges between {start:.4g} and {stop:.4g} s")
    low, high = inside[0], inside[-1]
    if low < time[0] or high > time[-1]:
        raise measure.MeasureError("the clock's edges fall outside the waveform")
    keep = (time > low) & (time < high)
    grid = np.concatenate(([low], time[keep], [high]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (high - low))


def equivalent_load(v_first, i_first, v_second, i_second):
    """Conductance and constant current that draw i_first at v_first with the slope between the two
    points: i = conductance v + current."""
    values = np.array([v_first, i_first, v_second, i_second], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("the ring's load points are not finite")
    if v_second == v_first:
        raise measure.MeasureError("the ring's two load points sit at one vreg")
    conductance = (i_second - i_first) / (v_second - v_first)
    return float(conductance), float(i_first - conductance * v_first)


# start from en's rise

START_BAND = 1e-3


@dataclass
class Start:
    seconds: float
    final_volts: float
    en_rise: float


def start_figures(table, vdd, band=START_BAND):
    """Time from en's rise (its one crossing of vdd/2) until vreg stays within `band` volts of its final
    value, the mean over the last fifth of the run after the rise."""
    try:
        time, vreg, en = table["time"], table["v(vreg)"], table["v(en)"]
    except KeyError as error:
        raise measure.MeasureError(f"the start record has no {error.args[0]} column") from None
    rises = measure.crossings(time, en, measure.finite(vdd, "vdd", positive=True) / 2, "rise")
    if len(rises) != 1:
        raise measure.MeasureError(f"en rises {len(rises)} times, expected once")
    rise = float(rises[0])
    stop = float(time[-1])
    settled = settle.settled_within(time, vreg, rise, stop, band)
    return Start(settled - rise, settle.final_value(time, vreg, rise, stop), rise)
