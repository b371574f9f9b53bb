"""Threshold mismatch for netlists, and the figures of the standby and preset benches."""

import math
import re

import numpy as np

from weymark import measure
from weymark.measure import MeasureError

# Ways into standby tried in turn, as (pumpon, solver options, start). With some mismatch draws and
# at some corners the operating point fails, or the transient stops with a time step too small at
# the preset's release, under one setting or another, while the circuit is the same under each. A
# run fails only when every way fails.
SOLVERS = ("klu", "itl1=1000", "klu itl1=1000 gminsteps=100 srcsteps=100")

ATTEMPTS = tuple((pumpon, options, "") for options in SOLVERS for pumpon in (0, 1))

START_FAILED = re.compile(r"Transient op failed|operating point could not|initial timepoint|Timestep too small")

_SOLUTION = re.compile(r"^Initial Transient Solution\s*$", re.MULTILINE)


def nodeset_from_log(text):
    """.nodeset lines for every node in the initial transient solution that ngspice logged.

    Branch currents and device-internal nodes (names with '#') are left out. A log
    without that table, or a table with no node or with a value that is not a
    finite number, is refused.
    """
    found = _SOLUTION.search(text)
    if found is None:
        raise MeasureError("no initial transient solution in the log")
    lines = text[found.end():].splitlines()
    try:
        start = next(number for number, line in enumerate(lines) if line.split()[:2] == ["Node", "Voltage"])
    except StopIteration:
        raise MeasureError("initial transient solution has no node table") from None

    result = []
    for line in lines[start + 2:]:
        fields = line.split()
        if not fields:
            break
        if len(fields) != 2:
            raise MeasureError(f"initial transient solution: cannot read '{line.strip()}'")
        name, value = fields
        if "#" in name:
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"initial transient solution: {name} is not a number ({value!r})") from None
        if not math.isfinite(number):
            raise MeasureError(f"initial transient solution: {name} is not finite")
        result.append(f".nodeset v({name})={number:.9g}")
    if not result:
        raise MeasureError("initial transient solution has no node voltages")
    return "\n".join(result) + "\n"


_DEVICE = re.compile(r"^\s*N\S*\s", re.IGNORECASE)
_MISMATCH = re.compile(r"\bdelvtrand\s*=", re.IGNORECASE)
_MULTIPLIER = re.compile(r"\bm\s*=\s*(\S+)", re.IGNORECASE)


def with_mismatch(netlist, seed, sigma):
    """The netlist with a delvtrand drawn for every transistor line.

    Draws are normal with the given sigma in volts, in line order from a
    generator seeded with seed, so one seed always gives the same sample. A line
    with m=K stands for K parallel units on the same nodes, so its draw has sigma
    over the square root of K, the spread of the units' mean offset. A line
    that sets its own delvtrand keeps it. Lines that continue onto a '+' line
    are refused, because the parameter would land on the wrong line.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MeasureError(f"seed must be a whole number, got {seed!r}")
    try:
        sigma = float(sigma)
    except (TypeError, ValueError):
        raise MeasureError(f"sigma: not a number ({sigma!r})") from None
    if not math.isfinite(sigma) or sigma < 0:
        raise MeasureError(f"sigma must be finite and not negative, got {sigma!r}")

    generator = np.random.default_rng(seed)
    lines = netlist.splitlines()
    result = []
    count = 0
    for number, line in enumerate(lines):
        if _DEVICE.match(line) and not _MISMATCH.search(line):
            following = lines[number + 1] if number + 1 < len(lines) else ""
            if following.lstrip().startswith("+"):
                raise MeasureError(f"line {number + 1} continues on the next line")
            body, _, comment = line.partition("$")
            units = _MULTIPLIER.search(body)
            try:
                count_units = 1 if units is None else int(units.group(1))
            except ValueError:
                count_units = 0
            if count_units < 1:
                raise MeasureError(f"line {number + 1}: m must be a whole number of one or more")
            draw = generator.normal(0.0, sigma / math.sqrt(count_units))
            line = f"{body.rstrip()} delvtrand={draw:.6g}"
            if comment:
                line += f" ${comment}"
            count += 1
        result.append(line)
    if count == 0:
        raise MeasureError("no transistor lines to draw for")
    return "\n".join(result) + "\n"


def _trace(t, v, what):
    """Time and signal as float arrays of one length, time in order."""
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not numbers") from None
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise MeasureError(f"{what}: time and signal differ in shape")
    if len(t) < 2:
        raise MeasureError(f"{what}: need at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{what}: not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{what}: time steps back")
    return t, v


def value_at(t, v, when, what="signal"):
    """The signal at time when, interpolated, which must lie inside the record."""
    t, v = _trace(t, v, what)
    when = float(when)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{what}: {when:.4g} s is outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    return float(np.interp(when, t, v))


def settling_time(t, v, target, tolerance, start, stop, what="signal"):
    """Time from start until v last enters target plus or minus tolerance, up to stop.

    The answer is None when v is still outside the band at stop. target may be
    a number or a trace on the same time points.
    """
    t, v = _trace(t, v, what)
    target = np.broadcast_to(np.asarray(target, dtype=float), v.shape)
    if not np.all(np.isfinite(target)):
        raise MeasureError(f"{what}: target not finite")
    tolerance = float(tolerance)
    if not tolerance > 0:
        raise MeasureError(f"{what}: tolerance must be positive")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"{what}: window {start:.4g} to {stop:.4g} s not inside the record")

    error = np.abs(v - target)
    if np.interp(stop, t, error) > tolerance:
        return None
    inside = (t >= start) & (t <= stop)
    outside = np.nonzero(inside & (error > tolerance))[0]
    if len(outside) == 0:
        return 0.0

    # Interpolate the last exit across the sample that follows it.
    last = outside[-1]
    before, after = error[last], error[last + 1]
    fraction = (before - tolerance) / (before - after)
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def closings_while_held(t, phis, hold, level):
    """How many times phis rises through level while hold is above it, hold read at each crossing."""
    t, phis = _trace(t, phis, "phis")
    _, hold = _trace(t, hold, "hold")
    level = float(level)
    if not math.isfinite(level):
        raise MeasureError("level not finite")
    edges = measure.crossings(t, phis, level, "rise")
    return int(np.count_nonzero(np.interp(edges, t, hold) > level))


def worst_signed(values):
    """The label and value of largest magnitude, sign kept, from a mapping of label to number."""
    if not values:
        raise MeasureError("no values")
    checked = {}
    for label, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"{label}: not a number ({value!r})") from None
        if not math.isfinite(number):
            raise MeasureError(f"{label}: not finite")
        checked[label] = number
    label = max(checked, key=lambda key: abs(checked[key]))
    return label, checked[label]


# whole IP's supply in standby

def standby_supply(table, vdd, after, periods):
    """Mean supply current in mA and power in mW over `periods` whole reference periods, from the
    first rising ref edge at or after `after`. The current is read as flowing into the IP from the
    rail's source (ngspice's vdd#branch with its sign turned), so it must come out positive."""
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"periods must be a whole number of one or more, got {periods!r}")
    try:
        time, ref, branch = table["time"], table["v(ref)"], table["vdd#branch"]
    except KeyError as error:
        raise MeasureError(f"the standby record has no {error.args[0]} column") from None
    volts = measure.finite(vdd, "vdd", positive=True)
    edges = measure.crossings(time, ref, volts / 2, "rise")
    edges = edges[edges >= after]
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising ref edges after {after:.4g} s, need {periods + 1}")
    start, stop = float(edges[0]), float(edges[periods])
    power = measure.average_power_mw(time, -np.asarray(branch, dtype=float), volts, start, stop)
    current = power / volts
    if not current > 0:
        raise MeasureError(f"the IP draws {current:.4g} mA from its rail")
    return current, power
