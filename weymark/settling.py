"""Settling run of the closed loop with a behavioural oscillator and dividers fitted at the corner."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from weymark import loopbench, measure

REPO = Path(__file__).resolve().parents[1]
STANDINS = REPO / "benches" / "standins" / "oscillator.sp"
PLL = REPO / "spice" / "pll.sp"

# the blocks that the stand-ins replace
REPLACED = ("reg", "ring", "lshift", "outbuf", "div23_tspc", "div23")

STEP_S = 50e-12
SETTLE_CYCLES = 90
LOCK_CYCLES = loopbench.LOCK_CYCLES
LIMIT_PPM = 100

# Without the ring almost every step is the maximum step, so the cost falls with it. At tt, 10 ps
# and 20 ps stopped with a time step too small at 8 ns and at 1 ns (gear, and trap at 20 ps too,
# and with itl4 raised to 60), and run_ngspice then starts over at its 2.4 ps, so 5 ps is used.
# At ff_cold 5 ps, 4 ps and 2.4 ps stopped at the first or second PFD reset and 2.7 ps ran on.
MAX_STEP = 5e-12

SAVES = loopbench.LOCK_SAVES + " v(xpll.xdiv.count)"
COUNT = "v(xpll.xdiv.count)"


@dataclass
class Fit:
    """The oscillator and divider at the corner's lock point, measured on transistors."""

    vctrl: float
    f_hz: float
    kvco: float
    first: float
    pole_hz: float = 150e6

    def params(self):
        values = {"fit_vctrl": self.vctrl, "fit_f": self.f_hz, "fit_kvco": self.kvco, "fit_first": self.first,
                  "fit_pole": self.pole_hz}
        for name, value in values.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not np.isfinite(value):
                raise measure.MeasureError(f"{name} must be a finite number, got {value!r}")
            if name != "fit_vctrl" and value <= 0:
                raise measure.MeasureError(f"{name} must be positive, got {value}")
        return {name: float(value) for name, value in values.items()}


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def strip_cells(text, names=REPLACED):
    """The cell netlist without the named subcircuits, each of which must be defined exactly once."""
    wanted = {name.lower() for name in names}
    found, kept, inside = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        opening = SUBCKT.match(line)
        if opening:
            if inside is not None:
                raise measure.MeasureError(f"line {number}: .subckt inside {inside}")
            inside = opening.group(1).lower()
            if inside in wanted:
                found.append(inside)
        dropped = inside in wanted
        if ENDS.match(line):
            if inside is None:
                raise measure.MeasureError(f"line {number}: .ends without .subckt")
            inside = None
        if not dropped:
            kept.append(line)
    if inside is not None:
        raise measure.MeasureError(f"subcircuit {inside} has no .ends")

    missing = sorted(wanted - set(found))
    repeated = sorted({name for name in found if found.count(name) > 1})
    if missing or repeated:
        raise measure.MeasureError(f"cell netlist: missing {missing or 'none'}, defined twice {repeated or 'none'}")
    return "\n".join(kept) + "\n"


def settling_deck(folder, header, cells, start, fit, stop_time, data_file, step=STEP_S, max_step=MAX_STEP):
    """The closed-loop fixture around the pll with the stand-ins in place of the oscillator and dividers,
    from the preset state at the lock point with the reference moved by step from the first edge pair."""
    folder = Path(folder)
    stripped = folder / "cells_settling.sp"
    try:
        stripped.write_text(strip_cells(Path(cells).read_text()))
    except OSError as error:
        raise measure.MeasureError(f"{cells}: cannot read ({error.strerror})") from None

    params = {**loopbench.start_params(start, step), **fit.params()}
    control = [f"save {SAVES}", f"tran 1p {stop_time:.4e} 0 {max_step:.4e}", "rusage all",
               f"wrdata {data_file} {SAVES}"]
    return loopbench.deck("settling run with the stand-in oscillator and dividers", [header, stripped, PLL, STANDINS],
                          params, control=control)


def count_edges(table, first, modulus=loopbench.N):
    """Times at which the stand-in divider's count passes first and every whole modulus after it."""
    time, count = table["time"], table[COUNT]
    levels = first + modulus * np.arange(int(max((count[-1] - first) // modulus + 1, 0)))
    edges = []
    for level in levels:
        crossed = measure.crossings(time, count, level, "rise")
        if len(crossed) != 1:
            raise measure.MeasureError(f"the count passes {level:g} {len(crossed)} times")
        edges.append(crossed[0])
    return np.array(edges)


# The out edge sits a fixed time after the count's crossing, set by the stand-in's shaping.
EDGE_LAG = (0.0, 60e-12)


@dataclass
class SettlingFigures:
    lock_ppm: float
    settle_ns: float
    first_phase_ps: float
    floor_ppm: float
    rows: list


def settling_figures(table, vdd, first, cycles=LOCK_CYCLES, limit_ppm=LIMIT_PPM):
    """Lock over the last `cycles` reference cycles of a settling run, from the count's edges."""
    # Edges come from the count, not from v(div): the count is smooth and nearly linear in time, so
    # its interpolated crossings are exact to femtoseconds, while v(div)'s 20 ps edge lands on a
    # time grid of up to MAX_STEP.
    try:
        waveform, refd = loopbench.paired_edges(table, vdd)
        for name in (COUNT, "v(xpll.vctrl)"):
            table[name]
    except KeyError as error:
        raise measure.MeasureError(f"the settling run's table has no {error}") from None
    edges = count_edges(table, first)
    if len(edges) < cycles + 2:
        raise measure.MeasureError(f"{len(edges)} divider edges, need {cycles + 2}")
    shared = min(len(edges), len(waveform))
    lag = waveform[:shared] - edges[:shared]
    if shared < len(edges) - 1 or not np.all((lag >= EDGE_LAG[0]) & (lag <= EDGE_LAG[1])):
        raise measure.MeasureError(f"div edges do not follow the count's (lag {lag.min() * 1e12:.1f} to "
                                   f"{lag.max() * 1e12:.1f} ps over {shared} of {len(edges)} edges)")

    errors = measure.cycle_errors_ppm(edges, loopbench.N, loopbench.F_REF)
    worst = measure.lock_ppm(edges, loopbench.N, loopbench.F_REF, cycles)
    outside = np.nonzero(np.abs(errors) > limit_ppm)[0]
    settle = edges[outside[-1] + 1] if len(outside) else edges[0]

    # Half the largest change between neighbouring counted cycles gives the numerical floor, because
    # the loop's own tail moves a cycle's error by only a few ppm.
    changes = np.abs(np.diff(errors[-cycles:]))
    floor = float(changes.max()) / 2 if len(changes) else float("nan")
    vctrl = np.interp(edges[1:], table["time"], table["v(xpll.vctrl)"])
    first_phase = measure.phase_errors_ps(refd, waveform)[0]
    return SettlingFigures(worst, settle * 1e9, first_phase, floor, list(zip(edges[1:], vctrl, errors)))


def run_settling(folder, name, header, cells, vdd, start, fit, settle_cycles=SETTLE_CYCLES, cycles=LOCK_CYCLES,
                 step=STEP_S, max_step=MAX_STEP):
    """One settling run; returns its figures over its last `cycles` cycles and its CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    stop = loopbench.run_length(settle_cycles + cycles + 1)
    path.write_text(settling_deck(folder, header, cells, start, fit, stop, f"{name}.txt", step, max_step))
    _, seconds = loopbench.run_ngspice(path, folder / f"{name}.log")
    return settling_figures(measure.read_table(folder / f"{name}.txt"), vdd, fit.first, cycles), seconds
