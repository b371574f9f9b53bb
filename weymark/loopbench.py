"""Decks and figures for the closed-loop bench."""

import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from weymark import measure, oppoint, settle

F_REF = 250e6
PERIOD = 1 / F_REF
N = 22
F_TARGET = N * F_REF
ICP_CODE = 2

# One integration method and one maximum step for every deck of the chain (band search, gain,
# release, lock and its partner), because each deck's result feeds the next. Gear at 3 ps ran the
# ring about 0.17 % slow and, at ff_cold, moved refd's period by up to 0.29 ps from cycle to cycle,
# which the loop turned into a 105 ppm wander. Trap at 3 ps holds refd but stalled at tt three
# times in five runs of the first 50 ns (at 3, 2.8 and 2 ps, each near a ring edge, and
# independently of itl4), and it integrates the pump's switching edges with up to 40 aC of error
# in a cycle's charge, which put humps of about 100 ppm into ff_cold's lock. Trap at 1.5 ps ran the
# whole runs at tt and ff_cold through, with about 5 aC of spread in the pump's charge from cycle
# to cycle, at the cost of gear at 1.5 ps.
METHOD = "trap"
MAX_STEP = 1.5e-12
WINDOWS_FRACTION = (0.486, 0.6)

# The fixture's timing: the logic's release, the moment from which the step applies, and the ref
# edge of the first edge pair, which the retimer's release on the 9 ns edge leads to.
RELEASE = 6.8e-9
STEP_FROM = 12e-9
FIRST_PAIR_REF = 13e-9
STOP_RELEASE = 0.1e-9
LSEN_ON = 0.5e-9

# Filter values as instanced in the pll, before rscale and cscale
R1, C1, C2, CS = 680.0, 180e-12, 1.5e-12, 1e-12

REPO = Path(__file__).resolve().parents[1]
FIXTURE = REPO / "benches" / "loop_fixture.sp"
OSCILLATOR = REPO / "benches" / "oscillator_fixture.sp"


@dataclass
class Point:
    """One open-loop operating point: a band and a forced vctrl."""

    band: int
    vctrl: float
    f_ghz: float = float("nan")


@dataclass
class Start:
    """Where the closed-loop runs begin."""

    band: int
    vctrl: float
    icp_code: int = ICP_CODE
    delay: float = 0.0
    extra: dict = field(default_factory=dict)
    align: float = 0.0


def bits(value, count):
    return [value >> bit & 1 for bit in range(count)]


def run_ngspice(deck_path, log_path, may_fail=(), retry_steps=None):
    """Run one deck in its own folder; returns its log and CPU seconds, raising on any ngspice failure."""
    return run_together([(deck_path, log_path)], may_fail, retry_steps)[0]


# A stall (time step too small) stops every run started with it and starts them all again at a
# shorter maximum step, so the runs of a pair always end at one step and side by side. The bench
# prints the step that each run ended at.
STALL = "Timestep too small"

# How often the runner looks at the logs of runs that are still finding their operating point
POLL_SECONDS = 0.5
RETRY_STEPS = (1.2e-12, 1e-12)


def start_run(deck_path, log_path):
    output = open(log_path, "w")
    process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=output,
                               stderr=subprocess.STDOUT)
    return process, output


def operating_point_problem(text):
    """What a deck's operating point depends on: the deck as an operating-point deck, less its title
    and the step's size. The step moves reference edges from step_from on, so the decks of a pair pose
    one operating-point problem."""
    lines = oppoint.op_deck(text, 0.0).splitlines()[1:]
    return "\n".join(line for line in lines if not line.startswith(".param step="))


def include_nodeset(deck_path, nodeset):
    """Include a nodeset file in a written deck, just before its control block."""
    text = Path(deck_path).read_text()
    if "\n.control\n" not in text:
        raise measure.MeasureError(f"{Path(deck_path).name}: no control block")
    Path(deck_path).write_text(text.replace("\n.control\n", f"\n.include {Path(nodeset).resolve()}\n.control\n", 1))


def walk_down(deck_paths):
    """Below 0 C: each deck's start from a walk down in temperature from 25 C or warmer
    (weymark.oppoint), the operating point from which the walk's last step reached the corner,
    included in the deck as its nodeset. Decks that pose the same operating-point problem (the runs
    of a pair) share one walk, and the problems walk side by side. A deck that already includes a
    walk's nodeset, as a run started again does, is left as it is. Returns the CPU seconds of each
    deck's walk, 0 for a deck that shares another's."""
    groups = {}
    for path in map(Path, deck_paths):
        text = path.read_text()
        if not re.search(rf"^\.include \S+{oppoint.NODESET}$", text, re.MULTILINE):
            groups.setdefault(operating_point_problem(text), []).append(path)
    if not groups:
        return {}

    def walk(paths):
        nodeset, seconds, temps = oppoint.step_down(paths[0], CORNER["temp"], warm_route=ROUTE, cold_route=ROUTE)
        for path in paths:
            include_nodeset(path, nodeset)
        print(f"{', '.join(path.name for path in paths)}: operating point walked down through "
              f"{', '.join(f'{t:g}' for t in temps)} C in {seconds:.0f} CPU-s", flush=True)
        return {paths[0]: seconds, **{path: 0.0 for path in paths[1:]}}

    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        return {path: cpu for found in pool.map(walk, groups.values()) for path, cpu in found.items()}


def transient_step(deck_text):
    found = re.findall(r"^tran 1p \S+ 0 (\S+)$", deck_text, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} transient lines in a deck, expected one")
    return found[0]


def run_together(runs, may_fail=(), retry_steps=None):
    """Run (deck, log) pairs side by side, each in its deck's folder; returns (log text, CPU seconds) of
    each, raising on any ngspice failure. A stall in any of them starts all of them again at the next
    shorter step (retry_steps, RETRY_STEPS unless given). Below 0 C each deck first takes its walked-down operating point, and its
    CPU seconds count the walk's. A deck whose source stepping failed runs again by GMIN_ROUTE from
    the moment its log says so, and its CPU seconds count both runs."""
    runs = [(Path(deck_path), Path(log_path)) for deck_path, log_path in runs]
    found = _run_together(runs, retry_steps)
    for index, (_, log_path) in enumerate(runs):
        check_run(found[index][0], found[index][2], log_path, may_fail)
    return [(text, seconds) for text, seconds, _ in found]


def check_run(text, code, log_path, may_fail=()):
    """A finished run's log: ngspice's exit code, its errors and the way it reached its operating point."""
    if code != 0:
        raise measure.MeasureError(f"ngspice exit code {code}, see {log_path}")
    measure.check_log(text, may_fail)
    if "could not be simulated" in text:
        raise measure.MeasureError(f"no operating point, see {log_path}")
    # The transient step ends after 1 ns, long before the bias's start-up has run, so a run that
    # needed it starts from a dead bias and its figures mean nothing.
    if "Transient op finished" in text:
        raise measure.MeasureError(f"the operating point came only from ngspice's transient step, see {log_path}")


def _run_together(runs, retry_steps):
    """run_together's runs, with their stall retries, as (log text, CPU seconds, exit code) each; run_together
    checks them."""
    walks = {}
    if CORNER["temp"] is not None and CORNER["temp"] < 0:
        walks = walk_down([deck_path for deck_path, _ in runs])
        WALK_SECONDS.update({path.resolve(): cpu for path, cpu in walks.items()})
    seconds = [walks.get(deck_path, 0.0) for deck_path, _ in runs]
    retries = list(RETRY_STEPS if retry_steps is None else retry_steps)

    while True:
        active, done, stalled = {}, {}, False
        for index, (deck_path, log_path) in enumerate(runs):
            process, output = start_run(deck_path, log_path)
            active[process.pid] = (index, process, output)
        searching = {index for index, (deck_path, _) in enumerate(runs) if f"\n{ROUTE}\n" in deck_path.read_text()}

        def by_gmin_stepping(index):
            """Start a run whose source stepping failed again by GMIN_ROUTE."""
            searching.discard(index)
            deck_path, log_path = runs[index]
            deck_path.write_text(deck_path.read_text().replace(f"\n{ROUTE}\n", f"\n{GMIN_ROUTE}\n"))
            log_path.replace(log_path.with_name(f"{log_path.stem}_source_stepping_failed.log"))
            print(f"{deck_path.name}: source stepping failed, started again by gmin stepping", flush=True)
            process, output = start_run(deck_path, log_path)
            active[process.pid] = (index, process, output)

        while active:
            pid, status, usage = os.wait4(-1, os.WNOHANG)
            if pid == 0:
                # A run whose source stepping failed goes on to ngspice's transient operating point and
                # its whole transient, which check_run refuses. So it is stopped at the message.
                for index, process, output in list(active.values()):
                    if index not in searching:
                        continue
                    text = runs[index][1].read_text(errors="replace")
                    if SOURCE_STEPPING_FAILED in text:
                        process.kill()
                        _, _, usage = os.wait4(process.pid, 0)
                        output.close()
                        del active[process.pid]
                        seconds[index] += usage.ru_utime + usage.ru_stime
                        by_gmin_stepping(index)
                    elif "Initial Transient Solution" in text:
                        searching.discard(index)
                time.sleep(POLL_SECONDS)
                continue
            if pid not in active:
                continue
            index, _, output = active.pop(pid)
            output.close()
            seconds[index] += usage.ru_utime + usage.ru_stime
            text = runs[index][1].read_text(errors="replace")
            code = os.waitstatus_to_exitcode(status)
            if not stalled and SOURCE_STEPPING_FAILED in text and f"\n{ROUTE}\n" in runs[index][0].read_text():
                by_gmin_stepping(index)
                continue
            done[index] = (text, code)
            if code == 0 and STALL in text and retries and not stalled:
                stalled = True
                for _, process, _ in active.values():
                    process.kill()
        if not stalled:
            break

        step = retries.pop(0)
        for deck_path, log_path in runs:
            deck = deck_path.read_text()
            current = transient_step(deck)
            if log_path.exists():
                log_path.replace(log_path.with_name(f"{log_path.stem}_stalled_{current}.log"))
            deck_path.write_text(deck.replace(f" 0 {current}\n", f" 0 {step:.4e}\n"))
        print(f"{', '.join(path.name for path, _ in runs)}: a time step too small, all started again at a "
              f"{step * 1e12:g} ps maximum step", flush=True)

    return [(done[index][0], seconds[index], done[index][1]) for index in range(len(runs))]


def max_step_of(deck_path):
    """The maximum time step of a written deck's transient."""
    try:
        return float(transient_step(Path(deck_path).read_text()))
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{deck_path}: {error}") from None


def analysis_marks(text):
    """The transient CPU seconds that each 'rusage all' printed, in order."""
    return [float(value) for value in re.findall(r"Transient analysis time\s*=\s*([-+.\deE]+)", text)]


def deck(title, includes, params, body=(), control=(), fixture=FIXTURE):
    """A deck on a fixture: the cells, the parameters that the fixture reads, and a control block."""
    lines = [f"* weymark-pll loop bench, {title}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [f".include {fixture}"]
    lines += [f".param {name}={value:.9g}" if isinstance(value, float) else f".param {name}={value}"
              for name, value in params.items()]
    # Every figure here is an edge time or a supply current of microamps. At the default absolute
    # tolerance of 1 pA, Newton chases the leakage of the guard's weak-inversion units and takes
    # several times the iterations, so 100 pA is used. The hold decks keep the default.
    # Sparse is named because KLU loses the operating point. Its gmin stepping meets a singular matrix
    # and the transient starts with vctrl at 0.2 V and the ring stopped.
    # The operating point's gmin stepping runs out of iterations at the default limits on some
    # decks and not on others that differ only in a source's form, so the limits are raised.
    options, route = operating_point_route()
    lines += [f".options method={METHOD} abstol=1e-10 sparse itl1=1000 itl2=1000{options}", *body, "", ".control",
              "set num_threads=1", route, "set wr_singlescale", "set wr_vecnames", "set numdgt=12", *control,
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# The corner's temperature, which chooses the decks' way to their operating point
CORNER = {"temp": None}

# CPU seconds of each deck's walk down in temperature, by the deck's path
WALK_SECONDS = {}

# Source stepping alone (no plain Newton, no gmin stepping), the way of every deck to its operating
# point, and of every step of a walk down in temperature
ROUTE = "optran 1 0 1 1p 1n 0"

# A deck whose source stepping fails runs again by dynamic gmin stepping first. Source stepping on
# the supply fixture at ss_hot with doubled wires failed at vctrl = 0.3981 V and passed at 0.3939 V;
# gmin stepping there found the ring's nodes within 6 mV of the source-stepped solution at 0.3939 V,
# as the 4 mV of vctrl moves them, where ngspice's transient step left the bias dead.
GMIN_ROUTE = "optran 1 1 1 1p 1n 0"
SOURCE_STEPPING_FAILED = "source stepping failed"


def set_corner_temperature(temp):
    CORNER["temp"] = float(temp)


def operating_point_route():
    """Extra options and the control line that take a deck to its operating point at this corner.

    Source stepping alone at every corner. It takes about 5000 iterations of the whole loop deck at
    tt (30 CPU-s) where gmin stepping takes 17,000 (120 CPU-s), and finds the same solution to 32 uV.
    Below 0 C each deck starts from its operating point walked down in temperature (walk_down), and
    with a node tolerance of 10 uV. There every device is under threshold in the first millivolts of
    a source ramp from scratch, and the model's own current noise (about 1e-18 A a device) on nodes
    of a few pS moves them by about 1 uV, the default tolerance. From the walk's nodeset source
    stepping converges in about a CPU-s on the whole loop deck at ff_cold, where Newton and gmin
    stepping took 90 to 130 CPU-s a step and failed on some. No loop figure resolves 10 uV, and the
    relative tolerance already allows 0.4 mV on vctrl. A deck written with no corner takes the cold
    tolerance.
    """
    if CORNER["temp"] is not None and CORNER["temp"] >= 0:
        return "", ROUTE
    return " vntol=1e-5", ROUTE


# open-loop search on the oscillator alone

# Each band's run restarts the ring at 0.1 ns with vctrl at vlo and steps it to vhi at SEGMENT. A
# level is read from the moment vreg has settled up to the step or the end of the run.
# The ring's frequency moves about 1.5 times vreg's relative change, so vreg within 5e-6 of its
# final value leaves under 10 ppm on the ring where a read starts, well inside the few tens of ppm
# that the lock point needs. vreg must get there within the first four fifths of its level, about
# 12.7 ns after the restart and 9.6 ns after the step, or the run fails.
LOCK_FRACTION = 5e-6
SEGMENT = 16e-9
STOP_OPEN = 28e-9
VREG = "v(vreg)"


def open_loop_deck(includes, sweeps, data_prefix, stop=STOP_OPEN):
    """Oscillator deck with one transient a band, vctrl forced to two levels in turn."""
    band, (first, second) = sweeps[0]
    params = {"band": band, "vfirst": first, "vsecond": second}
    body = [f"Vforce vctrl 0 pwl(0 {{vfirst}} {SEGMENT:.4e} {{vfirst}} {SEGMENT + 50e-12:.4e} {{vsecond}})"]
    control = [f"save v(clk_out) {VREG}"]
    for index, (band, (first, second)) in enumerate(sweeps):
        control += [f"alterparam vfirst={first:.6f}", f"alterparam vsecond={second:.6f}", f"alterparam band={band}"]
        control += [
            "reset" if index else "",
            f"tran 1p {stop:.4e} 0 {MAX_STEP:.4e}",
            f"wrdata {data_prefix}{index}.txt v(clk_out) {VREG}",
            "rusage all",
            "destroy all",
        ]
    return deck("oscillator with vctrl forced", includes, params, body, control, fixture=OSCILLATOR)


def frequency_ghz(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 5:
        raise measure.MeasureError(f"the output clock has {len(inside)} edges between {start:.3g} and {stop:.3g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0]) / 1e9


def settled_from(table, edges, since, stop, vreg=VREG, fraction=LOCK_FRACTION, period=None):
    """When vreg, averaged over `period` (one ring period when not given), has settled to `fraction` of its
    final value up to stop."""
    try:
        values = table[vreg]
    except KeyError:
        raise measure.MeasureError(f"the run saves no {vreg}") from None
    if period is None:
        late = edges[(edges >= (since + stop) / 2) & (edges <= stop)]
        if len(late) < 3:
            raise measure.MeasureError(f"the output clock has {len(late)} edges between {(since + stop) / 2:.3g} and "
                                       f"{stop:.3g} s, too few for its period")
        period = float(np.median(np.diff(late)))
    return settle.settled_after(table["time"], values, since, stop, fraction, period)


def measure_sweep(table, band, voltages, vdd):
    """The two points of one band's run, each read from vreg's settled time to the end of its level."""
    edges = measure.crossings(table["time"], table["v(clk_out)"], vdd / 2, "rise")
    points = []
    for volts, (since, stop) in zip(voltages, ((STOP_RELEASE, SEGMENT), (SEGMENT + 50e-12, STOP_OPEN))):
        start = settled_from(table, edges, since, stop)
        points.append(Point(band, volts, frequency_ghz(edges, start, stop)))
    return points


def run_sweeps(folder, name, includes, vdd, sweeps):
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
        found[band] = measure_sweep(measure.read_table(folder / f"{name}_{index}.txt"), band, voltages, vdd)
    return found, seconds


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


# the logic's rules for the lock point

RTL = REPO / "rtl"


def rtl_parameter(module, name):
    """An integer parameter's default as a module of rtl/ declares it."""
    text = (RTL / f"{module}.sv").read_text()
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)\n]", text)
    if len(found) != 1:
        raise measure.MeasureError(f"rtl/{module}.sv declares {name} {len(found)} times")
    return int(found[0])


START_BAND = 8
BANDS = 16


def window_side(low, high, target_ghz=F_TARGET / 1e9):
    """Where vctrl settles in one band, from its frequencies at vlo and vhi: 'above' the window when even
    vhi runs slow, 'below' it when even vlo runs fast, else 'inside'."""
    if not (np.isfinite(low.f_ghz) and np.isfinite(high.f_ghz)) or not high.f_ghz > low.f_ghz:
        raise measure.MeasureError(f"band {low.band}: {low.f_ghz} GHz at vlo and {high.f_ghz} GHz at vhi")
    if high.f_ghz < target_ghz:
        return "above"
    if low.f_ghz > target_ghz:
        return "below"
    return "inside"


def walk_bands(read_band, target_ghz=F_TARGET / 1e9, max_steps=None):
    """The band in which the band search's walk from band 8 ends: less capacitance (a lower band) while
    vctrl would settle above the window, more while below, ending in the first band whose settled vctrl
    lies inside it. The end of the bank, a reversal and too many steps fail, as cal_fail would.

    A band with more capacitance runs slower at both ends of the window, so along the walk's direction
    the side can change only once, and the band where it changes is found by bisection: four runs from
    band 8 to band 0 where the walk takes nine. Every band read is checked to run in that order, the
    band found must lie inside, and the band before it on the walk must lie on band 8's side, so the
    bisection ends where the walk would.

    read_band(band) returns that band's points at vlo and vhi. Returns the band and the points of every
    band read, in the order read.
    """
    if max_steps is None:
        max_steps = rtl_parameter("band_search", "MAX_STEPS")
    walked = {}

    def side_of(band):
        low, high = read_band(band)
        walked[band] = (low, high)
        check_band_order(walked)
        return window_side(low, high, target_ghz)

    first = side_of(START_BAND)
    if first == "inside":
        return START_BAND, walked
    step = -1 if first == "above" else 1
    room = START_BAND if step < 0 else BANDS - 1 - START_BAND
    reach = min(room, max_steps)
    # steps known to stay on the first side, and the least step known to leave it (reach + 1: none yet)
    stays, leaves = 0, reach + 1
    sides = {}
    while leaves - stays > 1:
        middle = (stays + leaves) // 2
        sides[middle] = side_of(START_BAND + middle * step)
        if sides[middle] == first:
            stays = middle
        else:
            leaves = middle
    if leaves > reach:
        if room > max_steps:
            raise measure.MeasureError(f"the band search takes more than {max_steps} steps")
        raise measure.MeasureError(f"the band search runs off the bank at band {START_BAND + reach * step}")
    band = START_BAND + leaves * step
    if sides[leaves] != "inside":
        raise measure.MeasureError(f"the band search reverses at band {band - step}")
    return band, walked


def check_band_order(walked):
    """Every band read runs slower, at vlo and at vhi, than each band below it that was read."""
    bands = sorted(walked)
    for lower, higher in zip(bands, bands[1:]):
        (low_a, high_a), (low_b, high_b) = walked[lower], walked[higher]
        if not (low_a.f_ghz > low_b.f_ghz and high_a.f_ghz > high_b.f_ghz):
            raise measure.MeasureError(
                f"band {higher} runs {low_b.f_ghz:.4f} and {high_b.f_ghz:.4f} GHz against band {lower}'s "
                f"{low_a.f_ghz:.4f} and {high_a.f_ghz:.4f}: the bands are out of order, so no bisection "
                f"stands for the walk")


def icp_counts(low, high, n=N):
    """div edges in icp_cal's gate at vlo and vhi. The counter sees a whole number of edges in a gate of
    COUNT_CYCLES reference periods, and the odd edge that the gate's phase adds is left out."""
    gate = rtl_parameter("icp_cal", "COUNT_CYCLES") * PERIOD
    return int(low.f_ghz * 1e9 * gate / n), int(high.f_ghz * 1e9 * gate / n)


def icp_code(count_low, count_high):
    """The code whose Icp brings the count difference times (140 + 60 code) nearest ICP_TARGET, the
    lowest on a tie, as icp_cal walks the codes."""
    delta = count_high - count_low
    if delta <= 0:
        raise measure.MeasureError(f"icp_cal counts {count_low} at vlo and {count_high} at vhi")
    target = rtl_parameter("icp_cal", "ICP_TARGET")
    errors = [abs(delta * (140 + 60 * code) - target) for code in range(8)]
    return errors.index(min(errors))


def logic_lock_point(folder, includes, vdd, log=print):
    """Band and pump code that the logic's search and calibration give at N = 22, with vctrl where the
    chosen band's line between vlo and vhi reaches the target. Returns the start, the readings of the
    rules and the CPU seconds of the oscillator runs."""
    low_v, _, high_v = window(vdd)
    seconds = []

    def read_band(band):
        found, cpu = run_sweeps(folder, f"band{band}", includes, vdd, [(band, (low_v, high_v))])
        seconds.append(cpu)
        for point in found[band]:
            log(f"band search: band {band} vctrl {point.vctrl:.4f} V -> {point.f_ghz:.4f} GHz")
        return found[band]

    band, walked = walk_bands(read_band)
    low, high = walked[band]
    count_low, count_high = icp_counts(low, high)
    code = icp_code(count_low, count_high)
    vctrl, slope = lock_vctrl(low, high)
    start = Start(band, vctrl, icp_code=code)
    start.extra = {"bands_read": len(walked), "f_vlo_ghz": low.f_ghz, "f_vhi_ghz": high.f_ghz,
                   "count_vlo": count_low, "count_vhi": count_high, "kvco_window_ghz_per_v": slope}
    return start, sum(seconds)


# closed loop from the lock point

RING_VREG = "v(xpll.vreg)"
LOCK_SAVES = "v(div) v(rstb) v(xpll.rstb_refd) v(ref) v(xpll.refd) v(xpll.vctrl) v(xpll.phis) v(xpll.up) v(xpll.dn) vdd#branch"


def start_params(start, step):
    """The loop fixture's parameters for a start, with the reference moved by start.align and step from
    the first edge pair on."""
    return {"band": start.band, "icp_code": start.icp_code, "vstart": start.vctrl, "release": RELEASE,
            "step": step, "step_from": STEP_FROM, "ref_align": start.align}


def closed_deck(title, includes, start, stop_time, data_file, step=0.0, clock=False, max_step=MAX_STEP,
                fixture=FIXTURE, extra=None, saves=""):
    """The closed loop from the preset state at the lock point, with the ring restarted start.delay after
    the fixture's own moment. extra holds any further parameters for the fixture, and saves any further
    vectors."""
    params = {**start_params(start, step), "stop_release": STOP_RELEASE + start.delay,
              "lsen_on": LSEN_ON + start.delay, **(extra or {})}
    saves = (f"v(clk_out) {RING_VREG} " if clock else "") + LOCK_SAVES + (f" {saves}" if saves else "")
    control = [f"save {saves}", f"tran 1p {stop_time:.4e} 0 {max_step:.4e}"]
    control += ["rusage all", f"wrdata {data_file} {saves}"]
    return deck(title, includes, params, control=control, fixture=fixture)


# The loop fixture's supply, and the same with a sine from a set time, for the closed-loop supply check
SUPPLY_LINE = "Vdd vdd 0 {vdd}"
RIPPLED_SUPPLY_LINE = "Vdd vdd 0 sin({vdd} {ripple} {fmod} {ripple_from})"


def rippled_fixture(path):
    """Write the loop fixture with the sine in series with the IP's supply. The deck sets ripple, fmod and
    ripple_from, and ripple = 0 gives the fixture's own supply."""
    text = FIXTURE.read_text()
    if text.count(f"\n{SUPPLY_LINE}\n") != 1:
        raise measure.MeasureError(f"{FIXTURE.name} holds '{SUPPLY_LINE}' {text.count(SUPPLY_LINE)} times, expected once")
    header = f"* generated by weymark.loopbench.rippled_fixture from {FIXTURE.name}\n"
    Path(path).write_text(header + text.replace(f"\n{SUPPLY_LINE}\n", f"\n{RIPPLED_SUPPLY_LINE}\n"))
    return Path(path)


def run_length(cycles):
    """Simulated time up to the first edge pair and `cycles` reference cycles after it."""
    return FIRST_PAIR_REF + PERIOD / 2 + cycles * PERIOD


def released_edges(table, vdd):
    """Rising div edges from one VCO period after the logic's release on."""
    time, half = table["time"], vdd / 2
    release = measure.crossings(time, table["v(rstb)"], half, "rise")
    if len(release) != 1:
        raise measure.MeasureError(f"rstb rises {len(release)} times, expected once")
    divided = measure.crossings(time, table["v(div)"], half, "rise")
    return divided[divided > release[0] + 1 / F_TARGET]


def paired_edges(table, vdd):
    """div edges from the first edge pair on, checked to pair with the refd edge of the fixture's
    first-pair ref edge, and the refd edges."""
    time, half = table["time"], vdd / 2
    divided = released_edges(table, vdd)
    ref = measure.crossings(time, table["v(ref)"], half, "rise")
    refd = measure.crossings(time, table["v(xpll.refd)"], half, "rise")
    if len(divided) < 1 or len(ref) < 1 or len(refd) < 1:
        raise measure.MeasureError("div, ref or refd never rises after the release")
    first_ref = ref[np.argmin(np.abs(ref - FIRST_PAIR_REF))]
    if abs(first_ref - FIRST_PAIR_REF) > PERIOD / 4:
        raise measure.MeasureError(f"no ref edge near the first pair's {FIRST_PAIR_REF * 1e9:.1f} ns")
    first_refd = refd[refd > first_ref][:1]
    if len(first_refd) == 0:
        raise measure.MeasureError("no refd edge after the first pair's ref edge")
    nearest = refd[np.argmin(np.abs(refd - divided[0]))]
    if nearest != first_refd[0]:
        raise measure.MeasureError(f"the first div edge at {divided[0] * 1e9:.3f} ns pairs with the refd edge at "
                                   f"{nearest * 1e9:.3f} ns, not with the first pair's at {first_refd[0] * 1e9:.3f} ns")
    return divided, refd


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
    refd_spread_ps: float = float("nan")
    refd_rms_ps: float = float("nan")


def lock_figures(table, vdd, cycles=40, limit_ppm=100):
    """Lock, power and sampler gap over the last `cycles` reference cycles of a run from the lock point."""
    time = table["time"]
    divided, refd = paired_edges(table, vdd)
    if len(divided) < cycles + 2:
        raise measure.MeasureError(f"{len(divided)} divider edges, need {cycles + 2}")

    errors = measure.cycle_errors_ppm(divided, N, F_REF)
    worst = measure.lock_ppm(divided, N, F_REF, cycles)
    first_phase = measure.phase_errors_ps(refd, divided)[0]

    # The supply current is read as flowing into the IP, hence the sign.
    window_start, window_stop = divided[-cycles - 1], divided[-1]
    power = measure.average_power_mw(time, -table["vdd#branch"], vdd, window_start, window_stop)
    gap = sampler_gap(table, vdd, window_start, window_stop)

    counted = refd[(refd >= window_start - PERIOD / 2) & (refd <= window_stop + PERIOD / 2)]
    spread = np.diff(counted) - PERIOD

    outside = np.nonzero(np.abs(errors) > limit_ppm)[0]
    settle = divided[outside[-1] + 1] if len(outside) else divided[0]
    vctrl = np.interp(divided[1:], time, table["v(xpll.vctrl)"])
    rows = list(zip(divided[1:], vctrl, errors))
    return LockFigures(worst, power, gap, first_phase, settle * 1e9, start_kick_mv(table, divided), rows,
                       float(np.ptp(spread) * 1e12), float(np.std(spread) * 1e12))


def write_transient(path, rows):
    with open(path, "w") as out:
        out.write("time_ns,vctrl_v,error_ppm\n")
        for time, vctrl, error in rows:
            out.write(f"{time * 1e9:.4f},{vctrl:.6f},{error:.2f}\n")


# release run

# The release run ends once the first div edge is past. It reads the ring's own frequency in the
# whole deck over the reference period that ends at the first div edge, before any pump pulse. At
# ss_hot the ring restarts 11 % fast and is still about 200 ppm above its final frequency 8 to 12 ns
# after the restart, so a read from 5 ns on ran 250 ppm ahead of the ring that the first edge pair
# meets. The period before that one is read too, unchecked, and their difference is how far the
# restart had still to go.
RELEASE_STOP = FIRST_PAIR_REF + 2.5e-9
FREE_SPAN = PERIOD

# The read fails unless vreg has settled from the restart before the read starts. The reference's
# edges kick vctrl by about 30 uV each cycle and the regulator follows them within a ring period, so
# vreg is averaged over one reference period, the span that the read itself covers, and must then lie
# within 2e-5 of its level just before the read. That leaves at most 30 ppm on the ring where the read
# starts, the share that the chain allows this read, and it catches a slow regulator by far.
RELEASE_FRACTION = 2e-5


@dataclass
class Release:
    offset_s: float
    f_free_hz: float
    first_div_s: float
    divider_wait_s: float = float("nan")
    f_before_hz: float = float("nan")


def free_frequency_hz(table, vdd, first_div, periods=1, settled=True):
    """The ring's frequency over FREE_SPAN, ending `periods - 1` spans before the first div edge. With
    `settled` vreg must have settled from the ring's restart before the span starts."""
    clock = measure.crossings(table["time"], table["v(clk_out)"], vdd / 2, "rise")
    stop = first_div - (periods - 1) * FREE_SPAN
    start = stop - FREE_SPAN
    if settled:
        if len(clock) < 1:
            raise measure.MeasureError("the output clock never rises")
        try:
            settled_from(table, clock, float(clock[0]), start, vreg=RING_VREG, fraction=RELEASE_FRACTION,
                         period=PERIOD)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"the ring's restart has not settled before its read at {start * 1e9:.2f} ns: "
                                       f"{error}") from None
    return frequency_ghz(clock, start, stop) * 1e9


def release_figures(table, vdd):
    """First div edge minus its refd edge, the ring's frequency over the reference period before it and
    over the period before that, and the time from the divider's retimed release to that refd edge."""
    divided, refd = paired_edges(table, vdd)
    offset = measure.phase_errors_ps(refd, divided[:1])[0] * 1e-12
    released = measure.crossings(table["time"], table["v(xpll.rstb_refd)"], vdd / 2, "rise")
    if len(released) != 1:
        raise measure.MeasureError(f"the divider's retimed release rises {len(released)} times, expected once")
    first = float(divided[0])
    return Release(float(offset), free_frequency_hz(table, vdd, first), first,
                   float(divided[0] - offset - released[0]),
                   free_frequency_hz(table, vdd, first, periods=2, settled=False))


def first_pair_error_ppm(table, vdd):
    """A run's own frequency error over the reference period before its first div edge, in ppm."""
    divided, _ = paired_edges(table, vdd)
    return (free_frequency_hz(table, vdd, float(divided[0])) / F_TARGET - 1) * 1e6


def aligned_start(start, release, kvco):
    """The start with vctrl moved to the target frequency and the first div edge on its refd edge.

    The release run measures the ring at start.vctrl in the whole deck. Moving vctrl by the error over
    kvco moves every later edge by the time since the restart times the relative change, so that is
    added to the measured offset. An early edge is moved onto its refd edge by restarting the ring
    later by the same time. A late one cannot be moved earlier that way, because the divider then
    counts from the next ring edge and the div edge jumps a VCO period later. So the reference's edges
    from the first edge pair on are moved later by the same time instead. That is one long reference
    period before the first pair, while the PFD and divider are in reset or counting their first period.
    """
    if not kvco > 0:
        raise measure.MeasureError(f"no start from a gain of {kvco} Hz/V")
    error_hz = release.f_free_hz - F_TARGET
    elapsed = release.first_div_s - (STOP_RELEASE + start.delay)
    offset = release.offset_s + elapsed * error_hz / F_TARGET
    if not abs(offset) < 1 / F_TARGET:
        raise measure.MeasureError(f"the first div edge is {offset * 1e12:.1f} ps from its refd edge, over a VCO period")
    return Start(start.band, start.vctrl - error_hz / kvco, start.icp_code, start.delay - min(offset, 0.0),
                 dict(start.extra), start.align + max(offset, 0.0))


LOCK_CYCLES = 40


# transistor step pair

@dataclass
class PairFigures:
    count_ok: bool
    correction_ok: bool
    response_s: np.ndarray
    vctrl_step_mv: float


def pair_edges(table, vdd, cycles):
    """div edges from the first edge pair on, the refd edges, and the VCO edge counts between div edges."""
    time, half = table["time"], vdd / 2
    divided, refd = paired_edges(table, vdd)
    clock = measure.crossings(time, table["v(clk_out)"], half, "rise")
    if len(divided) < cycles + 1:
        raise measure.MeasureError(f"{len(divided)} divider edges, need {cycles + 1}")
    divided = divided[:cycles + 1]
    counts = [int(np.count_nonzero((clock >= early) & (clock < late))) for early, late in zip(divided, divided[1:])]
    return divided, refd, counts


def step_response(stepped, still, vdd, cycles, step_s):
    """Phase error of the stepped run minus the run without the step, cycle by cycle from the first
    edge pair, with the count and sign checks."""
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
    return PairFigures(counts_ok, bool(correction), response, vctrl_step * 1e3)


def run_side_by_side(folder, includes, start, runs):
    """Transistor runs from one start, each (name, step, cycles after the first edge pair), side by side.
    Returns the runs' tables, their CPU seconds and the maximum step that they ended at."""
    folder = Path(folder)
    paths = []
    for name, step, cycles in runs:
        path = folder / f"{name}.sp"
        path.write_text(closed_deck(name, includes, start, run_length(cycles), f"{name}.txt", step=step,
                                    clock=True))
        paths.append((path, folder / f"{name}.log"))
    seconds = [cpu for _, cpu in run_together(paths)]
    steps = {max_step_of(path) for path, _ in paths}
    if len(steps) != 1:
        raise measure.MeasureError("the runs ended at different time steps")
    tables = [measure.read_table(folder / f"{name}.txt") for name, _, _ in runs]
    return tables, seconds, steps.pop()
