"""The loop's operating point at N = 22 for the benches that weigh a block through the loop equations."""

import importlib.util
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from weymark import loopbench, measure, model

N = loopbench.N
MODEL_BENCH = loopbench.REPO / "benches" / "model.py"


@dataclass
class LoopPoint:
    """Band, pump code and vctrl that the logic's rules give, in SI units (kvco in Hz/V, icp in A).
    r1, c1 and c2 are at the corner's passives."""

    band: int
    icp_code: int
    vctrl: float
    kvco: float
    icp: float
    r1: float
    c1: float
    c2: float
    cpu_s: float


def model_bench():
    """benches/model.py as a module, for its pump deck and readings."""
    spec = importlib.util.spec_from_file_location("weymark_model_bench", MODEL_BENCH)
    if spec is None or not MODEL_BENCH.exists():
        raise measure.MeasureError(f"{MODEL_BENCH} is missing")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corner_value(name, given):
    """A corner setting as given, or else from the signoff environment."""
    if given is not None:
        return float(given)
    found = measure.signoff_environment((f"SIGNOFF_{name.upper()}",))
    try:
        return float(found[f"SIGNOFF_{name.upper()}"])
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not a number") from None


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def filter_at_corner(bench, rscale, cscale):
    """R1, C1 and C2 of the pll's filter instance, scaled as the lpf cell scales them."""
    r1, c1, c2 = (bench.spice_value(text, {}) for text in bench.filter_values(loopbench.REPO / "spice" / "pll.sp"))
    return r1 * rscale, c1 * cscale, c2 * cscale


def pump_current(folder, includes, code, bench=None):
    """Up current at the middle tap for one code, from the model bench's pump deck at this corner, and
    the deck's CPU seconds."""
    bench = bench or model_bench()
    header, netlist = (Path(path).resolve() for path in includes[:2])
    if not 0 <= code < bench.CODES:
        raise measure.MeasureError(f"no pump code {code}")
    before = child_cpu()
    bench.run_deck("pump", Path(folder), {"header.spice": header, "cells.spice": netlist})
    icp, _, _, _, _ = bench.pump_figures(Path(folder))
    return icp[code], child_cpu() - before


def loop_point(folder, includes, vdd, log=print, temp=None, rscale=None, cscale=None):
    """The logic's band and code at N = 22 with transistor open-loop sweeps, vctrl on the band's line,
    the band's gain across the window, and the code's pump current.

    includes is the signoff header and netlist first, then any other levels the decks need. temp,
    rscale and cscale come from the signoff environment unless given.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temp, rscale, cscale = (corner_value(name, value) for name, value in
                            (("temp", temp), ("rscale", rscale), ("cscale", cscale)))
    loopbench.set_corner_temperature(temp)
    bench = model_bench()

    start, band_cpu = loopbench.logic_lock_point(folder, includes, vdd, log=log)
    kvco = start.extra["kvco_window_ghz_per_v"] * 1e9
    icp, pump_cpu = pump_current(folder, includes, start.icp_code, bench)
    r1, c1, c2 = filter_at_corner(bench, rscale, cscale)
    point = LoopPoint(band=start.band, icp_code=start.icp_code, vctrl=float(start.vctrl), kvco=float(kvco),
                      icp=float(icp), r1=r1, c1=c1, c2=c2, cpu_s=band_cpu + pump_cpu)
    log(f"loop point: band {point.band}, code {point.icp_code}, vctrl {point.vctrl:.4f} V, "
        f"kvco {point.kvco / 1e9:.2f} GHz/V, icp {point.icp * 1e6:.2f} uA")
    return point


# loop equations at the point

def loop_gain(point, freq, reg_pole, delay=None):
    """Open-loop gain at N = 22 with the regulator's pole in Hz. delay defaults to the model's."""
    if not (np.isfinite(reg_pole) and reg_pole > 0):
        raise measure.MeasureError(f"no loop gain with a regulator pole of {reg_pole} Hz")
    freq = np.asarray(freq, dtype=float)
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise measure.MeasureError("loop gain frequencies must be finite and positive")
    for name in ("kvco", "icp", "r1", "c1", "c2"):
        value = getattr(point, name)
        if not (np.isfinite(value) and value > 0):
            raise measure.MeasureError(f"loop point {name} = {value}")
    options = {} if delay is None else {"delay": delay}
    return model.open_loop_gain(freq, point.kvco, point.icp, point.r1, point.c1, point.c2, n=N, f_reg=reg_pole,
                                **options)


def one_minus_h(point, freq, reg_pole, delay=None):
    """1 - H = 1/(1 + G), the loop's shaping of noise that enters at the oscillator."""
    return 1 / (1 + loop_gain(point, freq, reg_pole, delay))
