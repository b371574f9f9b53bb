"""Pulse integrity of the output clock through a wake and a standby entry."""

from dataclasses import dataclass

import numpy as np

from weymark import measure

# whole pulses read at each end of a run
PULSES = 3

# An edge runs from where the signal last turned before its crossing, with turns smaller than this
# share of vdd taken as part of the edge. A bump that rises more than this before the first edge,
# or after the last one, counts as an excursion of the stopped level.
HYSTERESIS = 0.05


@dataclass
class Pulses:
    """What one run gives: the shortest high or low time at each end as a fraction of the running
    period, the largest stopped excursion from 0 V as a fraction of vdd, the running period, and the
    first and last crossings."""

    wake: float
    entry: float
    excursion: float
    period_s: float
    first_s: float
    last_s: float

    @property
    def shortest(self):
        return min(self.wake, self.entry)


def _turn(values, start, step, hysteresis):
    """Index of the lowest point of the edge that leaves or reaches the low level at start, walking by
    step (-1 back from a first crossing, +1 on from a last one)."""
    lowest, index = start, start
    while 0 <= index < len(values):
        if values[index] < values[lowest]:
            lowest = index
        elif values[index] > values[lowest] + hysteresis:
            break
        index += step
    return lowest


def crossings_both(time, values, level):
    """Every crossing of level in time order, as (time, rising) pairs."""
    rises = measure.crossings(time, values, level, "rise")
    falls = measure.crossings(time, values, level, "fall")
    times = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(len(rises), bool), np.zeros(len(falls), bool)))
    order = np.argsort(times, kind="stable")
    return times[order], rising[order]


def pulses(time, values, vdd, count=PULSES):
    """Read one run that starts stopped, wakes, runs and stops again."""
    vdd = measure.finite(vdd, "vdd", positive=True)
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    level = vdd / 2
    times, rising = crossings_both(time, values, level)
    least = 4 * count
    if len(times) < least:
        raise measure.MeasureError(f"the clock crosses vdd/2 {len(times)} times, need {least} for {count} whole "
                                   f"pulses at each end")

    rises = times[rising]
    if len(rises) < 3:
        raise measure.MeasureError(f"the clock rises {len(rises)} times, too few for its period")
    period = float(np.median(np.diff(rises)))

    # stopped spans: before the first edge starts and after the last one ends
    above = values >= level
    first = int(np.argmax(above != above[0])) - 1
    last = len(values) - 1 - int(np.argmax((above != above[-1])[::-1]))
    start = _turn(values, first, -1, HYSTERESIS * vdd)
    end = _turn(values, last, +1, HYSTERESIS * vdd)
    excursion = max(np.max(np.abs(values[:start + 1])), np.max(np.abs(values[end:])))

    wake = np.diff(times[:2 * count])
    entry = np.diff(times[-2 * count:])
    return Pulses(float(np.min(wake)) / period, float(np.min(entry)) / period, float(excursion) / vdd, period,
                  float(times[0]), float(times[-1]))


def worst(values, highest=False):
    """The worst of per-phase values (the least, or the greatest with highest) and its phase's index."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0:
        raise measure.MeasureError("no phases to pick the worst from")
    if not np.all(np.isfinite(array)):
        raise measure.MeasureError("a phase's value is not finite")
    index = int(np.argmax(array) if highest else np.argmin(array))
    return float(array[index]), index
