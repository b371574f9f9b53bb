"""Supply jitter: the output's time-interval error and the supply's tone at the modulation frequency."""

import math
from dataclasses import dataclass

import numpy as np

from weymark.measure import MeasureError, _edges, _positive, _vector, crossings, finite

LEAST_PERIODS = 4

# The rail's sine, and the share of it within which a rail must read it back
MODULATION = 50e6
RIPPLE = 10e-3
RAIL_TOLERANCE = 0.02

# Waveforms are resampled to this many points a modulation period (1 ps at 50 MHz) before the fit,
# because ngspice's steps bunch at the ring's edges and would weight them.
GRID_POINTS = 20000

# An interval this far from the median period means a lost or doubled edge.
INTERVAL_TOLERANCE = 0.25


def whole_periods(start, stop, freq, least=LEAST_PERIODS):
    """The whole modulation periods between start and stop, at least `least` of them."""
    freq = _positive(freq, "modulation frequency")
    start, stop = finite(start, "window start"), finite(stop, "window stop")
    # a span of exactly four periods counts four despite rounding
    count = math.floor((stop - start) * freq + 1e-9)
    if count < least:
        raise MeasureError(f"{(stop - start) * 1e9:.2f} ns after {start * 1e9:.2f} ns holds {max(count, 0)} whole "
                           f"modulation periods, need {least}")
    return count


def _window(start, periods, freq, least):
    freq = _positive(freq, "modulation frequency")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < least:
        raise MeasureError(f"periods must be a whole number of at least {least}, got {periods!r}")
    start = finite(start, "window start")
    return freq, start, start + periods / freq


def _tone(time, values, freq, reference):
    """Cosine and sine coefficients at freq in a least-squares fit that also takes an offset and a slope."""
    angle = 2 * math.pi * freq * (time - reference)
    centred = time - time.mean()
    basis = np.column_stack([np.ones_like(time), centred / np.ptp(time), np.cos(angle), np.sin(angle)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 4:
        raise MeasureError("too few points for the tone's fit")
    return np.array(coefficients[2:4])


def _window_edges(edges, freq, start, periods, least, what="clock"):
    """A clock's edges inside the window, checked to cover it with no edge lost or doubled."""
    freq, start, stop = _window(start, periods, freq, least)
    edges = _edges(edges, f"{what} edges", least=2)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 8 * periods:
        raise MeasureError(f"{len(inside)} {what} edges over {periods} modulation periods, need 8 a period")

    intervals = np.diff(inside)
    typical = np.median(intervals)
    if inside[0] - start > 2 * typical or stop - inside[-1] > 2 * typical:
        raise MeasureError(f"the {what}'s edges from {inside[0] * 1e9:.3f} to {inside[-1] * 1e9:.3f} ns do not "
                           f"cover the window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    if np.any(np.abs(intervals / typical - 1) > INTERVAL_TOLERANCE):
        worst = intervals[np.argmax(np.abs(intervals / typical - 1))]
        raise MeasureError(f"a {what} interval of {worst * 1e12:.2f} ps against {typical * 1e12:.2f} ps, "
                           f"an edge lost or doubled")
    return inside


def _tie_tone_pp(inside, error, freq, start):
    """Peak to peak of the error's tone at freq, fitted beside a line in edge count."""
    count = np.arange(len(inside), dtype=float)
    angle = 2 * math.pi * freq * (inside - start)
    basis = np.column_stack([np.ones_like(count), count - count.mean(), np.cos(angle), np.sin(angle)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, error, rcond=None)
    if rank < 4:
        raise MeasureError("too few clock edges for the fit")
    return float(2 * math.hypot(coefficients[2], coefficients[3]))


def tie_pp(edges, freq, start, periods, least=LEAST_PERIODS):
    """Peak to peak of the time-interval error's component at freq over `periods` whole periods from start.

    The error is each edge's time less a straight line fitted to edge time against edge count, so it
    is taken against the clock's own mean period and a carrier off its nominal frequency reads
    nothing. The line and the tone are fitted together.
    """
    inside = _window_edges(edges, freq, start, periods, least)
    return _tie_tone_pp(inside, inside - inside[0], freq, start)


def paired_tie_pp(edges, partner, freq, start, periods, least=LEAST_PERIODS):
    """tie_pp of a run's edges less its partner's, edge for edge, over the window.

    The partner is the same run without the modulation, so what the two share (the loop's own
    settling, the reference's ripple) drops out. Each edge must lie within a quarter period of its
    partner's.
    """
    inside = _window_edges(edges, freq, start, periods, least)
    others = _window_edges(partner, freq, start, periods, least, what="partner clock")
    if len(inside) != len(others):
        raise MeasureError(f"{len(inside)} clock edges against the partner's {len(others)} in the window")
    difference = inside - others
    if np.any(np.abs(difference) > np.median(np.diff(inside)) / 4):
        raise MeasureError(f"an edge {np.max(np.abs(difference)) * 1e12:.2f} ps from its partner's, the runs "
                           f"do not pair")
    return _tie_tone_pp(inside, difference, freq, start)


def _tone_on_grid(time, values, freq, start, periods, least):
    freq, start, stop = _window(start, periods, freq, least)
    time = _vector(time, "time")
    values = _vector(values, "waveform", len(time))
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must hold two or more samples in order")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not cover "
                           f"the window from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    grid = np.linspace(start, stop, periods * GRID_POINTS, endpoint=False)
    return _tone(grid, np.interp(grid, time, values), freq, start)


def tone_amplitude(time, values, freq, start, periods, least=LEAST_PERIODS):
    """Amplitude of a waveform's component at freq over `periods` whole periods from start, an offset
    and a slope fitted beside it."""
    return float(np.hypot(*_tone_on_grid(time, values, freq, start, periods, least)))


def paired_tone_amplitude(time, values, partner_time, partner_values, freq, start, periods, least=LEAST_PERIODS):
    """tone_amplitude of a waveform less its partner's, each on its own time points."""
    own = _tone_on_grid(time, values, freq, start, periods, least)
    other = _tone_on_grid(partner_time, partner_values, freq, start, periods, least)
    return float(np.hypot(*(own - other)))


@dataclass
class SupplyFigures:
    tie_pp_s: float
    vreg_amplitude_v: float
    rail_amplitude_v: dict
    periods: int
    start: float
    stop: float
    vctrl_amplitude_v: float = math.nan


def figures(table, vdd, settled, freq, rails=(), clock="v(clk_out)", vreg="v(vreg)", vctrl=None,
            least=LEAST_PERIODS):
    """The time-interval error's tone (peak to peak), vreg's tone, vctrl's if named, and each rail's
    (amplitudes), over the whole modulation periods from the settled time to the end of the run, at
    least `least` of them."""
    vdd = _positive(vdd, "vdd")
    try:
        time, clock_wave, vreg_wave = table["time"], table[clock], table[vreg]
        vctrl_wave = None if vctrl is None else table[vctrl]
        rail_waves = {name: table[name] for name in rails}
    except KeyError as error:
        raise MeasureError(f"the run has no vector {error}") from None
    time = _vector(time, "time")
    if len(time) < 2:
        raise MeasureError("the run holds fewer than two samples")
    periods = whole_periods(settled, time[-1], freq, least)
    edges = crossings(time, clock_wave, vdd / 2, "rise")
    tie = tie_pp(edges, freq, settled, periods, least)
    vreg_amplitude = tone_amplitude(time, vreg_wave, freq, settled, periods, least)
    rail_amplitude = {name: tone_amplitude(time, wave, freq, settled, periods, least)
                      for name, wave in rail_waves.items()}
    vctrl_amplitude = math.nan if vctrl is None else tone_amplitude(time, vctrl_wave, freq, settled, periods, least)
    return SupplyFigures(tie, vreg_amplitude, rail_amplitude, periods, float(settled), float(settled) + periods / freq,
                         vctrl_amplitude)


def paired_figures(table, partner, vdd, start, freq, rails=(), clock="v(clk_out)", vreg="v(vreg)", vctrl="v(vctrl)"):
    """figures for a run against its partner without the modulation: the tones of the run less the
    partner over the whole modulation periods from start to the end of the shorter run. Each rail's
    tone is the run's own."""
    vdd = _positive(vdd, "vdd")
    names = (clock, vreg, vctrl, *rails)
    try:
        runs = [(run["time"], *(run[name] for name in names)) for run in (table, partner)]
    except KeyError as error:
        raise MeasureError(f"the run or its partner has no vector {error}") from None
    times = [_vector(run[0], "time") for run in runs]
    if min(len(time) for time in times) < 2:
        raise MeasureError("a run holds fewer than two samples")
    periods = whole_periods(start, min(time[-1] for time in times), freq)
    (time, clock_wave, vreg_wave, vctrl_wave, *rail_waves), (other_time, other_clock, other_vreg, other_vctrl, *_) = runs

    edges = crossings(time, clock_wave, vdd / 2, "rise")
    partner_edges = crossings(other_time, other_clock, vdd / 2, "rise")
    tie = paired_tie_pp(edges, partner_edges, freq, start, periods)
    vreg_amplitude = paired_tone_amplitude(time, vreg_wave, other_time, other_vreg, freq, start, periods)
    vctrl_amplitude = paired_tone_amplitude(time, vctrl_wave, other_time, other_vctrl, freq, start, periods)
    rail_amplitude = {name: tone_amplitude(time, wave, freq, start, periods) for name, wave in zip(rails, rail_waves)}
    return SupplyFigures(tie, vreg_amplitude, rail_amplitude, periods, float(start), float(start) + periods / freq,
                         vctrl_amplitude)
