"""Figures from ngspice tables and logs."""

import math
import os
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Input that a measurement cannot use."""


class Table(dict):
    """Vectors by name, looked up in any case."""

    def __missing__(self, name):
        if isinstance(name, str):
            for key, value in self.items():
                if key.lower() == name.lower():
                    return value
        raise KeyError(name)


def signoff_environment(names, environ=None):
    """The named variables that signoff sets for a command bench, raising if any is missing or empty."""
    environ = os.environ if environ is None else environ
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise MeasureError(f"environment not set: {', '.join(missing)}")
    return {name: environ[name] for name in names}


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty")
    names = rows[0][1]
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}: no header line (wr_vecnames not set)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name (wr_singlescale not set)")
    if not rows[1:]:
        raise MeasureError(f"{path}: header but no data")

    data = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: not a finite number")
        data.append(values)

    columns = np.array(data).T
    return Table(zip(names, columns))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _vector(values, what, length=None):
    """A finite 1-D float array."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{what}: not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: not finite")
    if length is not None and len(array) != length:
        raise MeasureError(f"{what}: {len(array)} values, expected {length}")
    return array


def _edges(values, what, least=1):
    """Edge times, strictly increasing."""
    edges = _vector(values, what)
    if len(edges) < least:
        raise MeasureError(f"{what}: {len(edges)} edges, need at least {least}")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what}: edges not in increasing order")
    return edges


def finite(value, what, positive=False):
    """value as a finite float, and above zero when positive is set, raising MeasureError otherwise."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not a number ({value!r})") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise MeasureError(f"{what}: {'not positive' if positive else 'not finite'} ({value!r})")
    return number


def _positive(value, what):
    """A finite positive float."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not a number") from None
    if not np.isfinite(number) or number <= 0:
        raise MeasureError(f"{what}: must be positive, got {value}")
    return number


def crossings(t, v, level, edge):
    """Times where v crosses level on a rising or falling edge, interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t = _vector(t, "time")
    v = _vector(v, "signal", len(t))
    if len(t) < 2:
        raise MeasureError("need at least two samples")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time steps back")
    level = float(level)

    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def cycle_errors_ppm(div_edges, n, f_ref):
    """Frequency error of each reference cycle in ppm, positive when fast."""
    edges = _edges(div_edges, "divider edges", least=2)
    n = _positive(n, "n")
    f_ref = _positive(f_ref, "f_ref")

    # n cancels here, and with the modulator running each cycle's own modulus differs
    # from n, so per-cycle figures only mean lock at an integer N.
    target = n * f_ref
    frequency = n / np.diff(edges)
    return (frequency - target) / target * 1e6


def lock_ppm(div_edges, n, f_ref, cycles=40):
    """Worst absolute cycle error in ppm over the final `cycles` cycles."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"cycles must be a positive integer, got {cycles!r}")
    errors = cycle_errors_ppm(div_edges, n, f_ref)
    if len(errors) < cycles:
        raise MeasureError(f"{len(errors)} cycles, need {cycles}")
    return float(np.max(np.abs(errors[-cycles:])))


def average_power_mw(t, current, volts, t_start, t_stop):
    """Mean of volts times supply current over [t_start, t_stop], in mW."""
    t = _vector(t, "time")
    current = _vector(current, "current", len(t))
    if np.ndim(volts) == 0:
        volts = np.full(len(t), float(volts))
    volts = _vector(volts, "volts", len(t))
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time must hold two or more samples in order")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"interval {t_start}..{t_stop} not inside {t[0]}..{t[-1]}")

    # Interpolate power at both ends so the window need not fall on samples.
    power = volts * current
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, power)], power[inside],
                             [np.interp(t_stop, t, power)]))
    energy = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2
    return float(energy / (t_stop - t_start) * 1e3)


def phase_errors_ps(ref_edges, div_edges):
    """Each divider edge minus its nearest reference edge, in ps (positive when late)."""
    ref = _edges(ref_edges, "reference edges")
    div = _edges(div_edges, "divider edges")

    upper = np.searchsorted(ref, div).clip(0, len(ref) - 1)
    lower = (upper - 1).clip(0)
    nearest = np.where(np.abs(div - ref[lower]) <= np.abs(div - ref[upper]), ref[lower], ref[upper])
    return (div - nearest) * 1e12


def gap_ps(open_edges, pump_edges, period=4e-9):
    """Time from each sampler opening to the first pump edge after it, in ps."""
    opens = _edges(open_edges, "open edges")
    pumps = _edges(pump_edges, "pump edges")
    period = _positive(period, "period")
    if pumps[-1] < opens[0]:
        raise MeasureError("every pump edge comes before the first opening")

    # A pump edge that comes early pairs with the previous opening and reads as a gap
    # of nearly a period, so the caller must check the pulses against phis as well.
    # Openings after the last pump edge are where the record ends, not a missing pulse.
    gaps = []
    for opening in opens[opens <= pumps[-1]]:
        following = pumps[np.searchsorted(pumps, opening)]
        if following - opening > period:
            raise MeasureError(f"no pump edge within one period after the opening at {opening:.4g} s")
        gaps.append((following - opening) * 1e12)
    return gaps


_FAILURES = (
    "Timestep too small",
    "simulation(s) aborted",
    "doAnalyses: TRAN",
    "Fatal",
    "no such command",
    "Unable to open",
)

_MEASURE_NAME = re.compile(r"^\s*(?:Error: measure\s+|\.?meas\w*\s+\w+\s+)(\S+)", re.IGNORECASE)


def _failed_measure(line):
    """Name of the measure that a failure line is about, or None."""
    match = _MEASURE_NAME.match(line)
    return match.group(1).lower() if match else None


def check_log(text, may_fail=()):
    """Raise on an ngspice error or abort, and return the CPU seconds if given."""
    if not text or not text.strip():
        raise MeasureError("empty log")
    allowed = {name.lower() for name in may_fail}

    for line in text.splitlines():
        if any(marker in line for marker in _FAILURES):
            raise MeasureError(f"ngspice failed: {line.strip()}")
        measure = _failed_measure(line)
        if measure in allowed and ("failed" in line or "Error: measure" in line):
            continue
        if "Error" in line or "error:" in line or re.search(r"\bfailed!", line):
            raise MeasureError(f"ngspice error: {line.strip()}")

    return _seconds(text)


_SECONDS = (
    re.compile(r"Total CPU time \(seconds\)\s*=\s*([-+.\deE]+)"),
    re.compile(r"Total analysis time \(seconds\)\s*=\s*([-+.\deE]+)"),
)


def _seconds(text):
    for pattern in _SECONDS:
        found = pattern.findall(text)
        if found:
            return float(found[-1])
    return None


def cpu_seconds(text):
    """CPU seconds reported in an ngspice log."""
    seconds = _seconds(text or "")
    if seconds is None:
        raise MeasureError("log gives no CPU time")
    return seconds
