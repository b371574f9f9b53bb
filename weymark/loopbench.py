"""Decks and figures for the closed-loop bench."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from weymark import measure

F_REF = 250e6
PERIOD = 1 / F_REF
N = 22
F_TARGET = N * F_REF
ICP_CODE = 2
KVCO_DESIGN = 31e9
MAX_STEP = 3e-12
BEHAVIOURAL_MAX_STEP = 10e-12
WINDOWS_FRACTION = (0.486, 0.6)

# The divider and the PFD leave reset here in every run, so the ring's phase at the release is
# the same in the open-loop runs that place the reference and in the runs that use the placement.
RELEASE = 6e-9

# Filter values as instanced in the pll, before rscale and cscale
R1, C1, C2, CS = 680.0, 180e-12, 1.5e-12, 1e-12

REPO = Path(__file__).resolve().parents[1]
FIXTURE = REPO / "benches" / "loop_fixture.sp"
STANDINS = REPO / "benches" / "standins"


@dataclass
class Point:
    """One open-loop operating point: a band and a forced vctrl."""

    band: int
    vctrl: float
    f_ghz: float = float("nan")
    first_div_s: float = float("nan")
    refd_delay_s: float = float("nan")


@dataclass
class Start:
    """Where the closed-loop runs begin."""

    band: int
    vctrl: float
    first_div_s: float
    refd_delay_s: float
    f_hz: float = F_TARGET
    icp_code: int = ICP_CODE
    extra: dict = field(default_factory=dict)


def bits(value, count):
    return [value >> bit & 1 for bit in range(count)]


def run_ngspice(deck_path, log_path, may_fail=()):
    """Run one deck in its own folder; returns its log and CPU seconds, raising on any ngspice failure."""
    return run_together([(deck_path, log_path)], may_fail)[0]


def run_together(runs, may_fail=()):
    """Run (deck, log) pairs side by side, each in its deck's folder; returns (log text, CPU seconds) of
    each, raising on any ngspice failure."""
    started = []
    for deck_path, log_path in runs:
        deck_path, log_path = Path(deck_path), Path(log_path)
        output = open(log_path, "w")
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=output,
                                   stderr=subprocess.STDOUT)
        started.append((process, output, log_path))

    results = []
    for process, output, log_path in started:
        _, status, usage = os.wait4(process.pid, 0)
        output.close()
        text = log_path.read_text(errors="replace")
        results.append((text, usage.ru_utime + usage.ru_stime, os.waitstatus_to_exitcode(status), log_path))

    for text, _, code, log_path in results:
        if code != 0:
            raise measure.MeasureError(f"ngspice exit code {code}, see {log_path}")
        measure.check_log(text, may_fail)
        if "could not be simulated" in text:
            raise measure.MeasureError(f"no operating point, see {log_path}")
        # The transient step ends after 1 ns, long before the bias's start-up has run, so a run that
        # needed it starts from a dead bias and its figures mean nothing.
        if "Transient op finished" in text:
            raise measure.MeasureError(f"the operating point came only from ngspice's transient step, see {log_path}")
    return [(text, seconds) for text, seconds, _, _ in results]


def analysis_marks(text):
    """The transient CPU seconds that each 'rusage all' printed, in order."""
    return [float(value) for value in re.findall(r"Transient analysis time\s*=\s*([-+.\deE]+)", text)]


def deck(title, includes, params, body=(), control=()):
    """A deck on the fixture: the cells, the parameters that the fixture reads, and a control block."""
    lines = [f"* weymark-pll loop bench, {title}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [f".include {FIXTURE}"]
    lines += [f".param {name}={value:.9g}" if isinstance(value, float) else f".param {name}={value}"
              for name, value in params.items()]
    # Trap aborts on a Newton failure in band 0 at ss_hot once no shunt props up the matrix, and
    # gear runs through it.
    lines += [".options method=gear", *body, "", ".control", "set num_threads=1",
              # Newton, gmin and source stepping all fail at ff_cold on the divider's
              # reset state, so the operating point comes from ngspice's transient step.
              "optran 1 1 1 1p 1n 0",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=12", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SEGMENT = 5e-9
STOP_OPEN = 11e-9
WINDOWS = ((3e-9, 5e-9), (8e-9, 11e-9))
OPEN_SAVES = "v(clk_out) v(div) v(ref) v(xpll.refd) v(rstb)"


def open_loop_deck(includes, sweeps, data_prefix, stop=STOP_OPEN):
    """Deck with one transient a band, vctrl forced to two levels in turn."""
    band, (first, second) = sweeps[0]
    params = {"band": band, "icp_code": ICP_CODE, "vstart": first, "release": RELEASE,
              "vfirst": first, "vsecond": second}
    body = [
        "* vctrl forced through a small resistor, so the sampler's kicks barely move it",
        f"Vforce force 0 pwl(0 {{vfirst}} {SEGMENT:.4e} {{vfirst}} {SEGMENT + 50e-12:.4e} {{vsecond}})",
        "Rforce force xpll.vctrl 1",
    ]
    control = [f"save {OPEN_SAVES}"]
    for index, (band, (first, second)) in enumerate(sweeps):
        control += [f"alterparam vfirst={first:.6f}", f"alterparam vsecond={second:.6f}",
                    f"alterparam vstart={first:.6f}", f"alterparam band={band}"]
        control += [
            "reset" if index else "",
            f"tran 1p {stop:.4e} 0 {MAX_STEP:.4e}",
            f"wrdata {data_prefix}{index}.txt {OPEN_SAVES}",
            "rusage all",
            "destroy all",
        ]
    return deck("open loop with vctrl forced", includes, params, body, control)


def frequency_ghz(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 5:
        raise measure.MeasureError(f"the output clock has {len(inside)} edges between {start:.3g} and {stop:.3g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0]) / 1e9


def measure_sweep(table, band, voltages, vdd, clock="v(clk_out)"):
    """The two points of one band's run, with the first div edge and the refd delay on the first."""
    time = table["time"]
    half = vdd / 2
    edges = measure.crossings(time, table[clock], half, "rise")
    points = [Point(band, volts, frequency_ghz(edges, *window)) for volts, window in zip(voltages, WINDOWS)]

    first = points[0]
    release = measure.crossings(time, table["v(rstb)"], half, "rise")
    divided = measure.crossings(time, table["v(div)"], half, "rise")
    ref = measure.crossings(time, table["v(ref)"], half, "rise")
    refd = measure.crossings(time, table["v(xpll.refd)"], half, "rise")
    if len(release) < 1 or len(ref) < 1:
        raise measure.MeasureError(f"band {band}: rstb or ref has no edge")

    # Take the first rising edge a VCO period or more after the release, so that a divider whose
    # output sits high in reset does not count its own release.
    vco_period = 1 / (first.f_ghz * 1e9)
    divided = divided[divided > release[0] + vco_period]
    refd = refd[refd > ref[0]]
    if len(divided) < 1 or len(refd) < 1:
        raise measure.MeasureError(f"band {band}: div or refd never rises")
    first.first_div_s = divided[0]
    first.refd_delay_s = refd[0] - ref[0]
    return points


def run_sweeps(folder, name, includes, vdd, sweeps, clock="v(clk_out)"):
    """Run each (band, (v1, v2)) in one ngspice call; returns the points by band and the CPU seconds."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(open_loop_deck(includes, sweeps, f"{name}_"))
    text, seconds = run_ngspice(path, folder / f"{name}.log")
    marks = analysis_marks(text)
    if len(marks) != len(sweeps):
        raise measure.MeasureError(f"{name}: {len(marks)} runs finished of {len(sweeps)}")
    found = {}
    for index, (band, voltages) in enumerate(sweeps):
        found[band] = measure_sweep(measure.read_table(folder / f"{name}_{index}.txt"), band, voltages, vdd, clock)
    return found, seconds


def run_placement(folder, name, includes, vdd, start, cycles=4):
    """First div edge, refd delay and divided frequency of an open-loop run at the lock point; for the
    stand-ins, whose output clock is not a waveform."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    stop = RELEASE + (cycles + 2) * PERIOD
    path.write_text(open_loop_deck(includes, [(start.band, (start.vctrl, start.vctrl))], f"{name}_", stop))
    _, seconds = run_ngspice(path, folder / f"{name}.log")
    table = measure.read_table(folder / f"{name}_0.txt")
    divided = released_edges(table, vdd)
    ref = measure.crossings(table["time"], table["v(ref)"], vdd / 2, "rise")
    refd = measure.crossings(table["time"], table["v(xpll.refd)"], vdd / 2, "rise")
    if len(divided) < cycles + 1 or len(ref) < 1 or len(refd) < 1:
        raise measure.MeasureError(f"{name}: {len(divided)} div edges, need {cycles + 1}")
    refd = refd[refd > ref[0]]
    f_hz = N * cycles / (divided[cycles] - divided[0])
    placed = Start(start.band, start.vctrl, divided[0], refd[0] - ref[0], icp_code=start.icp_code, f_hz=F_TARGET)
    return placed, f_hz, seconds


def window(vdd):
    low, high = (fraction * vdd for fraction in WINDOWS_FRACTION)
    return low, (low + high) / 2, high


def lock_vctrl(first, second, target_ghz=F_TARGET / 1e9):
    """vctrl where the line through two points of one band reaches the target, and the slope in GHz/V."""
    if first.band != second.band or first.vctrl == second.vctrl:
        raise measure.MeasureError("a lock point needs two voltages of one band")
    slope = (second.f_ghz - first.f_ghz) / (second.vctrl - first.vctrl)
    if not np.isfinite(slope) or slope <= 0:
        raise measure.MeasureError(f"band {first.band}: frequency does not rise with vctrl")
    return first.vctrl + (target_ghz - first.f_ghz) / slope, slope


def icp_amps(code):
    return 20e-6 + code * 60e-6 / 7


def pump_code(kvco_ghz_per_v):
    """The pump code that keeps Icp times Kvco at its design value, as the pump calibration would."""
    if not np.isfinite(kvco_ghz_per_v) or kvco_ghz_per_v <= 0:
        raise measure.MeasureError(f"no pump code for a gain of {kvco_ghz_per_v} GHz/V")
    wanted = icp_amps(ICP_CODE) * KVCO_DESIGN / (kvco_ghz_per_v * 1e9)
    return int(np.clip(round((wanted - icp_amps(0)) / (icp_amps(1) - icp_amps(0))), 0, 7))


def predict_band(locks, middle):
    """Band whose lock vctrl should be nearest the middle, from the lock points of a few bands."""
    bands = np.array(sorted(locks), dtype=float)
    volts = np.array([locks[band] for band in sorted(locks)])
    if len(bands) < 2 or not np.all(np.isfinite(volts)):
        raise measure.MeasureError("need two or more measured bands")
    fit = np.polyfit(bands, volts, min(2, len(bands) - 1))
    grid = np.arange(16)
    predicted = np.polyval(fit, grid)
    best = int(grid[np.argmin(np.abs(predicted - middle))])
    return best, float(predicted[best]), float(abs(np.polyval(np.polyder(fit), best)))


def search_band(folder, includes, vdd, log=print):
    """Band and vctrl for N = 22 at this corner, nearest the window middle, with the CPU seconds of each run."""
    low, middle, high = window(vdd)
    seconds, locks, slopes, points = {}, {}, {}, {}

    def measure_bands(name, sweeps):
        found, seconds[f"cpu_{name}_s"] = run_sweeps(folder, name, includes, vdd, sweeps)
        for band, pair in found.items():
            for point in pair:
                log(f"search: band {band} vctrl {point.vctrl:.4f} V -> {point.f_ghz:.4f} GHz")
            locks[band], slopes[band] = lock_vctrl(*pair)
            points[band] = pair[0]

    measure_bands("search1", [(band, (middle - 0.01, middle + 0.01)) for band in (4, 8, 12)])
    runs = 1

    # Up to two more bands, each measured around its predicted lock point. A slower band (higher
    # code) locks at a higher vctrl.
    for _ in (2, 3):
        band, predicted, spacing = predict_band(locks, middle)
        if band in locks:
            if abs(locks[band] - middle) <= spacing / 2:
                break
            nearer = band - 1 if locks[band] > middle else band + 1
            if not 0 <= nearer <= 15 or nearer in locks:
                break
            band, predicted = nearer, locks[band] + (nearer - band) * spacing
        predicted = float(np.clip(predicted, low, high - 0.01))
        runs += 1
        measure_bands(f"search{runs}", [(band, (predicted, predicted + 0.01))])

    # The closed-loop runs place the reference from the first div edge of an open-loop run, so
    # that run must sit at the lock point itself. Off by 1 mV, the first edge moves by about 6 ps.
    chosen = min(locks, key=lambda band: (abs(locks[band] - middle), band))
    if abs(locks[chosen] - points[chosen].vctrl) > 0.001:
        runs += 1
        measure_bands(f"search{runs}", [(chosen, (locks[chosen], locks[chosen] + 0.01))])
    vctrl = locks[chosen]
    if not low <= vctrl <= high:
        raise measure.MeasureError(f"band {chosen} locks at {vctrl:.4f} V, outside the window")
    first = points[chosen]
    start = Start(chosen, vctrl, first.first_div_s, first.refd_delay_s, icp_code=pump_code(slopes[chosen]))
    start.extra = {"kvco_ghz_per_v": slopes[chosen], "icp_code": start.icp_code,
                   "first_div_ns": first.first_div_s * 1e9,
                   "refd_delay_ns": first.refd_delay_s * 1e9}
    return start, seconds


def first_edges(start, late_s=None):
    """Reference delay that puts the first div edge late_s after a refd edge, and that refd edge's ref
    edge. At least one ref edge and its refd come before the release, as the logic releases the
    divider and the PFD a fixed delay after a rising ref edge."""
    late_s = 1 / start.f_hz / 4 if late_s is None else late_s
    if not start.first_div_s > RELEASE:
        raise measure.MeasureError(f"the first div edge at {start.first_div_s * 1e9:.3f} ns is not after the release")
    paired = start.first_div_s - late_s - start.refd_delay_s
    ref_delay = paired - PERIOD
    while ref_delay + start.refd_delay_s > RELEASE - 0.2e-9:
        ref_delay -= PERIOD
    if ref_delay < 0.1e-9:
        raise measure.MeasureError(f"the first div edge comes {(start.first_div_s - RELEASE) * 1e9:.3f} ns "
                                   "after the release, too soon to place a ref edge before it")
    return ref_delay, paired


LOCK_SAVES = "v(div) v(rstb) v(ref) v(xpll.refd) v(xpll.vctrl) v(xpll.phis) v(xpll.up) v(xpll.dn) vdd#branch"


def closed_deck(title, includes, start, stop_time, data_file, late_s=None, step=0.0, clock=False,
                max_step=MAX_STEP, timing_mark=None):
    """The closed loop from the preset state, with the reference moved by step from the first edge pair on."""
    ref_delay, paired = first_edges(start, late_s)
    params = {"band": start.band, "icp_code": start.icp_code, "vstart": start.vctrl, "ref_delay": ref_delay,
              "release": RELEASE, "step": step}
    saves = ("v(clk_out) " if clock else "") + LOCK_SAVES
    control = [f"save {saves}"]
    if timing_mark is not None:
        # The pause is logged as 'Too many iterations without convergence'. It is only the
        # pause, and the run goes on after 'delete all' clears the stop condition.
        control += [f"stop when time > {timing_mark:.4e}", f"tran 1p {stop_time:.4e} 0 {max_step:.4e}",
                    "rusage all", "delete all", "resume"]
    else:
        control += [f"tran 1p {stop_time:.4e} 0 {max_step:.4e}"]
    control += ["rusage all", f"wrdata {data_file} {saves}"]
    return deck(title, includes, params, control=control)


def released_edges(table, vdd):
    """Rising div edges from one VCO period after the divider's release on."""
    time, half = table["time"], vdd / 2
    release = measure.crossings(time, table["v(rstb)"], half, "rise")
    if len(release) != 1:
        raise measure.MeasureError(f"rstb rises {len(release)} times, expected once")
    divided = measure.crossings(time, table["v(div)"], half, "rise")
    return divided[divided > release[0] + 1 / F_TARGET]


def start_kick_mv(table, divided):
    """How far vctrl moved from its preset before the first div edge, in mV."""
    time, vctrl = table["time"], table["v(xpll.vctrl)"]
    if len(divided) < 1:
        raise measure.MeasureError("no div edge")
    return float((np.interp(divided[0], time, vctrl) - vctrl[0]) * 1e3)


def sampler_gap(table, vdd, start, stop):
    """Least time from phis opening to the next pump edge between start and stop, in ps."""
    time, half = table["time"], vdd / 2
    opens = measure.crossings(time, table["v(xpll.phis)"], half, "fall")
    pumps = np.unique(np.concatenate([measure.crossings(time, table[name], half, "rise")
                                      for name in ("v(xpll.up)", "v(xpll.dn)")]))
    opens = opens[(opens >= start) & (opens < stop)]
    return min(measure.gap_ps(opens, pumps[pumps >= start], PERIOD))


@dataclass
class LockFigures:
    lock_ppm: float
    power_mw: float
    phis_gap_ps: float
    first_phase_ps: float
    settle_ns: float
    start_kick_mv: float
    rows: list


def lock_figures(table, vdd, cycles=40, limit_ppm=100):
    """Lock, power and sampler gap over the last `cycles` reference cycles of the lock run."""
    time = table["time"]
    half = vdd / 2
    divided = released_edges(table, vdd)
    refd = measure.crossings(time, table["v(xpll.refd)"], half, "rise")
    if len(divided) < cycles + 2:
        raise measure.MeasureError(f"{len(divided)} divider edges, need {cycles + 2}")

    errors = measure.cycle_errors_ppm(divided, N, F_REF)
    worst = measure.lock_ppm(divided, N, F_REF, cycles)
    first_phase = measure.phase_errors_ps(refd, divided)[0]

    # The supply current is read as flowing into the IP, hence the sign.
    window_start, window_stop = divided[-cycles - 1], divided[-1]
    power = measure.average_power_mw(time, -table["vdd#branch"], vdd, window_start, window_stop)
    gap = sampler_gap(table, vdd, window_start, window_stop)

    outside = np.nonzero(np.abs(errors) > limit_ppm)[0]
    settle = divided[outside[-1] + 1] if len(outside) else divided[0]
    vctrl = np.interp(divided[1:], time, table["v(xpll.vctrl)"])
    rows = list(zip(divided[1:], vctrl, errors))
    return LockFigures(worst, power, gap, first_phase, settle * 1e9, start_kick_mv(table, divided), rows)


def write_transient(path, rows):
    with open(path, "w") as out:
        out.write("time_ns,vctrl_v,error_ppm\n")
        for time, vctrl, error in rows:
            out.write(f"{time * 1e9:.4f},{vctrl:.6f},{error:.2f}\n")


SETTLE = 360e-9
LOCK_CYCLES = 40


def lock_length(start, settle=None, cycles=None):
    """Simulated time of the lock run: up to the first edge pair, the settling and the counted cycles."""
    settle = SETTLE if settle is None else settle
    cycles = LOCK_CYCLES if cycles is None else cycles
    return first_edges(start)[1] + start.refd_delay_s + settle + (cycles + 1) * PERIOD


def run_lock(folder, name, includes, vdd, start, settle=None, cycles=None, max_step=MAX_STEP):
    """One lock run; returns its figures, its CPU seconds and the CPU seconds of its first 100 ns."""
    folder = Path(folder)
    cycles = LOCK_CYCLES if cycles is None else cycles
    stop_time = lock_length(start, settle, cycles)
    path = folder / f"{name}.sp"
    path.write_text(closed_deck(name, includes, start, stop_time, f"{name}.txt", max_step=max_step,
                                timing_mark=100e-9))
    text, seconds = run_ngspice(path, folder / f"{name}.log")
    marks = analysis_marks(text)
    if len(marks) != 2:
        raise measure.MeasureError(f"{name}: {len(marks)} timing marks, expected 2")
    return lock_figures(measure.read_table(folder / f"{name}.txt"), vdd, cycles), seconds, marks[0]


def behavioural_cells(folder, netlist, fit):
    """The leaf cells without the oscillator, shifters, buffer and divider cells, then their stand-ins
    with the fitted values."""
    text = strip_subckts(Path(netlist).read_text(), ("reg", "ring", "lshift", "outbuf", "div23", "div23_tspc"))
    text += (STANDINS / "oscillator.sp").read_text()
    text += "".join(f".param {name}={value:.9g}\n" for name, value in fit.items())
    path = Path(folder) / "cells_behavioural.spice"
    path.write_text(text)
    return path


def strip_subckts(text, names):
    """The netlist without the named subcircuits."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def divided_count(start):
    """VCO cycles from the release to the first div edge in the chosen band's open-loop run."""
    return (start.first_div_s - RELEASE) * start.f_hz


@dataclass
class PairFigures:
    count_ok: bool
    correction_ok: bool
    response_s: np.ndarray
    vctrl_step_mv: float
    power_mw: float
    phis_gap_ps: float
    start_kick_mv: float


def pair_edges(table, vdd, cycles):
    """div edges from the first edge pair on, their refd edges, and the VCO edge counts between them."""
    time, half = table["time"], vdd / 2
    divided = released_edges(table, vdd)
    refd = measure.crossings(time, table["v(xpll.refd)"], half, "rise")
    clock = measure.crossings(time, table["v(clk_out)"], half, "rise")
    if len(divided) < cycles + 1:
        raise measure.MeasureError(f"{len(divided)} divider edges, need {cycles + 1}")
    divided = divided[:cycles + 1]
    counts = [int(np.count_nonzero((clock >= early) & (clock < late))) for early, late in zip(divided, divided[1:])]
    return divided, refd, counts


def step_response(stepped, still, vdd, cycles, step_s):
    """Phase error of the stepped run minus the run without the step, cycle by cycle from the first
    edge pair, with the count and sign checks and the sampler gap and power of the still run."""
    if step_s == 0:
        raise measure.MeasureError("the step must not be zero")
    tables = (stepped, still)
    edges = [pair_edges(table, vdd, cycles) for table in tables]
    phases = [measure.phase_errors_ps(refd, divided[:cycles]) * 1e-12 for divided, refd, _ in edges]
    response = phases[0] - phases[1]
    counts_ok = all(count == N for _, _, counts in edges for count in counts)

    # A later reference makes div early, so the pump must pull vctrl down and shrink the error.
    vctrl = [np.interp(divided[cycles], table["time"], table["v(xpll.vctrl)"])
             for table, (divided, _, _) in zip(tables, edges)]
    vctrl_step = vctrl[0] - vctrl[1]
    first, last = response[0], response[-1]
    correction = (abs(first + step_s) < abs(step_s) / 2 and np.sign(vctrl_step) == -np.sign(step_s)
                  and abs(last) < abs(first) / 2)

    divided = edges[1][0]
    power = measure.average_power_mw(still["time"], -still["vdd#branch"], vdd, divided[0], divided[-1])
    gap = sampler_gap(still, vdd, divided[0], divided[-1])
    kick = start_kick_mv(still, divided)
    return PairFigures(counts_ok, bool(correction), response, vctrl_step * 1e3, power, gap, kick)


def run_pair(folder, includes, vdd, start, cycles, step_s):
    """Two transistor runs from the lock point, one with a reference step at the first edge pair; returns
    the figures and the CPU seconds of each run."""
    folder = Path(folder)
    stop_time = first_edges(start, 0.0)[1] + start.refd_delay_s + (cycles + 0.5) * PERIOD
    runs = []
    for name, step in (("step", step_s), ("still", 0.0)):
        path = folder / f"{name}.sp"
        path.write_text(closed_deck(name, includes, start, stop_time, f"{name}.txt", late_s=0.0, step=step,
                                    clock=True))
        runs.append((path, folder / f"{name}.log"))
    seconds = [cpu for _, cpu in run_together(runs)]
    tables = [measure.read_table(folder / f"{name}.txt") for name in ("step", "still")]
    return step_response(*tables, vdd, cycles, step_s), seconds
