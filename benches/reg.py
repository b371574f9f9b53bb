#!/usr/bin/env python3
"""Regulator bench at the N = 22 lock point, fed by the IP's bias block and loaded by the running ring."""

import math
import re
import resource
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

import numpy as np  # noqa: E402

from weymark import loopbench, looppoint, measure, regulator, settle  # noqa: E402

FIXTURE = REPO / "benches" / "reg_fixture.sp"

# running deck: the ring held stopped, released, then a small vctrl step
# The late span ends 1 ns before the step, so that the step cannot bend the phase that the
# frequency read interpolates at its end.
STOP_HOLD = 20e-9
LSEN_DELAY = 0.4e-9
LATE_SPAN = (30e-9, 39e-9)
STEP_AFTER = 40e-9
STEP = 5e-3
STEP_RUN = 25e-9
LEVEL_SPAN = (6e-9, 1e-9)

# The running value must be free of what vreg still moves. The late span must start once vreg's
# moving mean is within the vreg error that moves the ring by a tenth of the restart row, from the
# ring's own slope against vreg. The level after the step needs 1% of the step's own size.
SETTLED_PPM = 10
LEVEL_FRACTION = 1e-4

# noise and rail decks
NOISE_SWEEP = "dec 20 1k 1g"
NOISE_POINTS = (10e3, 1e6, 10e6, 100e6)
RAIL_AMPLITUDE = 10e-3
RAIL_FREQUENCY = 50e6
VREG_PRINT = re.compile(r"^v\(vreg\)\s*=\s*(\S+)\s*$", re.MULTILINE)

# start deck: en rises once the operating point with en low has been found
# A stall on en's edge runs the deck once more at the shorter step.
START_EN_RISE = 10e-9
START_RUN = 6e-6
START_MAX_STEP = 0.5e-9
START_RETRY_STEPS = (0.25e-9,)


def environment():
    found = measure.signoff_environment(("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                         "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_TEMP"))
    try:
        return {"folder": Path(found["SIGNOFF_DIR"]), "header": Path(found["SIGNOFF_HEADER"]),
                "netlist": Path(found["SIGNOFF_NETLIST"]), "vdd": float(found["SIGNOFF_VDD"]),
                "rscale": float(found["SIGNOFF_RSCALE"]), "cscale": float(found["SIGNOFF_CSCALE"]),
                "temp": float(found["SIGNOFF_TEMP"])}
    except ValueError as error:
        raise measure.MeasureError(f"signoff environment garbled: {error}") from None


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def deck(title, includes, params, body, control, method=loopbench.METHOD):
    """A deck on the regulator fixture with the loop chain's options and route to its operating point,
    and its method unless given."""
    options, route = loopbench.operating_point_route()
    lines = [f"* weymark-pll regulator bench, {title}"]
    lines += [f".include {Path(path).resolve()}" for path in (*includes, FIXTURE)]
    lines += [f".param {name}={value:.9g}" if isinstance(value, float) else f".param {name}={value}"
              for name, value in params.items()]

    # Sparse rather than KLU, which breaks .noise
    lines += [f".options method={method} abstol=1e-10 sparse itl1=1000 itl2=1000{options}", *body,
              "", ".control", "set num_threads=1", route, "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# running ring

RUNNING_SAVES = "v(vreg) i(vsense) v(clk_out) v(stop)"


def running_deck(includes, point):
    """The ring stopped, released as the logic releases it, then vctrl stepped by STEP."""
    step_at = STOP_HOLD + STEP_AFTER
    params = {"band": point.band, "stop_release": STOP_HOLD, "lsen_on": STOP_HOLD + LSEN_DELAY,
              "vlock": point.vctrl, "step_at": step_at, "vstep": STEP}
    body = ["Vctrl vctrl 0 pwl(0 {vlock} {step_at} {vlock} {step_at+edge} {vlock+vstep})",
            "Vsense vreg vreg_ring 0",
            "Xload vreg_ring stop lsen band0 band1 band2 band3 clk_out vdd running_ring"]
    control = [f"save {RUNNING_SAVES}", f"tran 1p {step_at + STEP_RUN:.4e} 0 {loopbench.MAX_STEP:.4e}",
               "rusage all", f"wrdata running.txt {RUNNING_SAVES}"]
    return deck("running ring: restart and vctrl step", includes, params, body, control)


def running_reads(table, vdd):
    """The release, the clock's edges after it, the ring's period and the spans of the running deck."""
    time = table["time"]
    releases = measure.crossings(time, table["v(stop)"], vdd / 2, "fall")
    if len(releases) != 1:
        raise measure.MeasureError(f"stop falls {len(releases)} times, expected once")
    release = float(releases[0])
    edges = measure.crossings(time, table["v(clk_out)"], vdd / 2, "rise")
    edges = edges[edges > release]
    late = (release + LATE_SPAN[0], release + LATE_SPAN[1])
    late_edges = edges[(edges >= late[0]) & (edges <= late[1])]
    if len(late_edges) < 10:
        raise measure.MeasureError(f"the ring gives {len(late_edges)} edges over the late span")
    step_at = STOP_HOLD + STEP_AFTER
    stop = float(time[-1])
    if not stop > step_at + STEP_RUN - 1e-12:
        raise measure.MeasureError(f"the running deck ends at {stop * 1e9:.3f} ns")
    return {"release": release, "edges": edges, "period": float(np.median(np.diff(late_edges))), "late": late,
            "step_at": step_at, "stop": stop, "level": (stop - LEVEL_SPAN[0], stop - LEVEL_SPAN[1])}


def load_figures(table, reads):
    """The ring's current, vreg and frequency at the lock point (the late span) and after the step."""
    time, vreg, current = table["time"], table["v(vreg)"], table["i(vsense)"]
    edges = reads["edges"]
    settled = settle.settled_after(time, vreg, reads["step_at"], reads["stop"], LEVEL_FRACTION, reads["period"])
    if settled > reads["level"][0]:
        raise measure.MeasureError(f"vreg settles {(settled - reads['step_at']) * 1e9:.2f} ns after the step, "
                                   f"after the level's read starts")
    figures = {}
    for name, span in (("first", reads["late"]), ("second", reads["level"])):
        figures[f"v_{name}"] = regulator.period_mean(time, vreg, edges, *span)
        figures[f"i_{name}"] = regulator.period_mean(time, current, edges, *span)
        figures[f"f_{name}"] = regulator.span_frequency(edges, *span)
    figures["step_gain"] = (figures["v_second"] - figures["v_first"]) / STEP
    figures["ring_slope"] = (figures["f_second"] - figures["f_first"]) / (figures["v_second"] - figures["v_first"])
    return figures


def restart_figures(table, reads, load):
    """The restart's worst span error, vreg stopped, and when vreg settled in each state."""
    time, vreg = table["time"], table["v(vreg)"]
    release, late = reads["release"], reads["late"]
    fraction = SETTLED_PPM * 1e-6 * load["f_first"] / abs(load["ring_slope"] * load["v_first"])
    held = time <= STOP_HOLD
    figures = {"stopped_settled": settle.settled_after(time[held], vreg[held], time[0], time[held][-1], fraction),
               "v_stopped": float(np.mean(vreg[held & (time >= STOP_HOLD - 2e-9)])),
               "running_settled": settle.settled_after(time, vreg, release, late[1], fraction, reads["period"])}
    if figures["running_settled"] > late[0]:
        raise measure.MeasureError(f"vreg settles to {fraction:.2g} of its level "
                                   f"{(figures['running_settled'] - release) * 1e9:.2f} ns after the restart, "
                                   f"after the late span starts")
    figures["restart"] = regulator.restart_errors(reads["edges"], release, *late)

    # what the ring still moves inside the late span, as its second half against its first
    middle = (late[0] + late[1]) / 2
    halves = [regulator.span_frequency(reads["edges"], *span) for span in ((late[0], middle), (middle, late[1]))]
    figures["late_drift_ppm"] = (halves[1] / halves[0] - 1) * 1e6
    return figures


# noise and rail with the ring's equivalent load

# The ring itself cannot stand in the .noise deck. Its operating point is the trip point of every
# stage, where the inverters draw their crowbar current as linear amplifiers, and not the average
# current and slope of a running ring, so we use a noiseless load that draws what the running ring
# draws.
def noise_deck(includes, point, conductance, current):
    params = {"vlock": point.vctrl, "load_conductance": conductance, "load_current": current}
    body = ["Vctrl vctrl 0 dc {vlock} ac 1",
            "Xload vreg equivalent_load conductance={load_conductance} current={load_current}"]
    control = ["op", "print v(vreg)",
               f"noise v(vreg) vctrl {NOISE_SWEEP}", "setplot noise1",
               "wrdata noise.txt inoise_spectrum onoise_spectrum",
               "alter vctrl acmag=0", f"alter vdd acmag={RAIL_AMPLITUDE:g}",
               f"ac lin 1 {RAIL_FREQUENCY:g} {RAIL_FREQUENCY:g}", "wrdata rail.txt vm(vreg)", "rusage all"]
    return deck("noise and rail transfer with the ring's equivalent load", includes, params, body, control)


# start from en low

# The ring runs from en's rise, since the sequencer releases stop on the same edge, but a 6 us
# transient of a 5.5 GHz ring costs too much. The deck takes the running ring's equivalent load of the
# noise deck instead, measured at the lock band and vctrl rather than at the start band and the
# middle tap. vctrl sits at the middle tap, where the preset holds it through the whole wait.
# Gear at second order: trap, plain and at first order, each stalled with a time step too small on
# en's edge at ff_cold for some rise times and stop times (Design failures, start deck). The figure
# feeds no other deck.
def start_deck(includes, vdd, conductance, current):
    params = {"en_low": 1, "en_rise": START_EN_RISE, "vpreset": loopbench.window(vdd)[1],
              "load_conductance": conductance, "load_current": current}
    body = ["Vctrl vctrl 0 {vpreset}",
            "Xload vreg starting_load conductance={load_conductance} current={load_current} from={en_rise}"]
    control = ["save v(vreg) v(en)", f"tran 1p {START_EN_RISE + START_RUN:.4e} 0 {START_MAX_STEP:.4e}",
               "rusage all", "wrdata start.txt v(vreg) v(en)"]
    return deck("start from en low with the ring's equivalent load", includes, params, body, control,
                method="gear")


def printed_vreg(text):
    found = VREG_PRINT.findall(text)
    if len(found) != 1:
        raise measure.MeasureError(f"the noise deck prints v(vreg) {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        value = float("nan")
    if not math.isfinite(value):
        raise measure.MeasureError(f"the noise deck prints v(vreg) = {found[0]}")
    return value


def rail_amplitude(path):
    table = measure.read_table(path)
    amplitude = table["vm(vreg)"]
    if len(amplitude) != 1:
        raise measure.MeasureError(f"{path}: {len(amplitude)} rail points, expected one")
    return float(amplitude[0])


def part(name, action, failures):
    """One read whose failure leaves the others to print; the bench still fails at the end."""
    try:
        return action()
    except measure.MeasureError as error:
        print(f"reg: {name}: {error}", file=sys.stderr, flush=True)
        failures.append(name)
        return None


def main():
    env = environment()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    includes = [env["header"], env["netlist"]]
    failures = []

    # lock point
    point = looppoint.loop_point(folder, includes, env["vdd"], temp=env["temp"], rscale=env["rscale"],
                                 cscale=env["cscale"])
    show("band", point.band)
    show("icp_code", point.icp_code)
    show("vctrl_lock", point.vctrl, 5)
    show("kvco_ghz_per_v", point.kvco / 1e9)
    show("icp_ua", point.icp * 1e6)
    show("cpu_lock_point_s", point.cpu_s)

    # running ring: its load, the pole and the restart
    path = folder / "running.sp"
    path.write_text(running_deck(includes, point))
    _, cpu_running = loopbench.run_ngspice(path, folder / "running.log")
    table = measure.read_table(folder / "running.txt")
    reads = running_reads(table, env["vdd"])
    load = load_figures(table, reads)
    conductance, current = regulator.equivalent_load(load["v_first"], load["i_first"], load["v_second"],
                                                     load["i_second"])
    show("f_running_ghz", load["f_first"] / 1e9, 6)
    show("ring_current_ua", load["i_first"] * 1e6)
    show("ring_conductance_ms", conductance * 1e3)
    show("ring_slope_ghz_per_v", load["ring_slope"] / 1e9)
    show("reg_step_gain", load["step_gain"])

    # The fit reads vreg's mean over one ring period, so a response faster than that period reads
    # only as its tail, and a pole near 1 GHz or above says no more than that the regulator is fast.
    # A response that cannot be fitted as one pole is given as the lowest pole that settles as fast,
    # and reg_pole_fitted says which of the two the figure is.
    def fitted_or_bound():
        try:
            return settle.fit_pole(table["time"], table["v(vreg)"], reads["step_at"], reads["stop"], reads["period"]), 1
        except measure.MeasureError:
            return settle.pole_bound(table["time"], table["v(vreg)"], reads["step_at"], reads["stop"], reads["period"]), 0

    found = part("pole", fitted_or_bound, failures)
    pole = None if found is None else found[0]
    if pole is not None:
        show("reg_pole_mhz", pole.pole_hz / 1e6)
        show("reg_pole_fitted", found[1])
        if found[1]:
            show("reg_pole_residual_pct", pole.residual_volts / abs(pole.step_volts) * 100, 3)
        show("reg_pole_fit_step_mv", pole.step_volts * 1e3)
        show("reg_step_mv", (load["v_second"] - load["v_first"]) * 1e3)

    restart = part("restart", lambda: restart_figures(table, reads, load), failures)
    if restart is not None:
        worst = restart["restart"]
        show("restart_ppm", abs(worst.worst_ppm))
        show("restart_signed_ppm", worst.worst_ppm)
        show("restart_worst_at_ns", worst.worst_at * 1e9, 3)
        show("restart_first_ppm", worst.errors_ppm[0])
        show("late_drift_ppm", restart["late_drift_ppm"])
        show("vreg_stopped_mv", restart["v_stopped"] * 1e3, 5)
        show("vreg_running_mv", load["v_first"] * 1e3, 5)
        show("vreg_stopped_settled_ns", restart["stopped_settled"] * 1e9, 3)
        show("vreg_restart_settled_ns", (restart["running_settled"] - reads["release"]) * 1e9, 3)
    show("cpu_running_s", cpu_running)

    # noise and rail
    path = folder / "noise.sp"
    path.write_text(noise_deck(includes, point, conductance, current))
    text, cpu_noise = loopbench.run_ngspice(path, folder / "noise.log")
    show("vreg_noise_deck_mv", printed_vreg(text) * 1e3, 5)
    freq, density = regulator.read_spectrum(folder / "noise.txt")
    for at, value in zip(NOISE_POINTS, regulator.density_at(freq, density, NOISE_POINTS)):
        show(f"noise_{at / 1e3:g}khz_nv" if at < 1e6 else f"noise_{at / 1e6:g}mhz_nv", value * 1e9)
    rail = rail_amplitude(folder / "rail.txt")
    show("rail_vreg_mv", rail * 1e3)
    show("rail_rejection_db", 20 * math.log10(RAIL_AMPLITUDE / rail))
    show("cpu_noise_s", cpu_noise)

    # start from en low
    def start():
        path = folder / "start.sp"
        path.write_text(start_deck(includes, env["vdd"], conductance, current))
        _, cpu = loopbench.run_ngspice(path, folder / "start.log", retry_steps=START_RETRY_STEPS)
        return regulator.start_figures(measure.read_table(folder / "start.txt"), env["vdd"]), cpu

    found = part("start", start, failures)
    if found is not None:
        show("reg_start_us", found[0].seconds * 1e6)
        show("vreg_start_final_mv", found[0].final_volts * 1e3, 5)
        show("cpu_start_s", found[1])

    # through the loop with the fitted pole
    open_jitter = regulator.jitter_s(freq, density, point.kvco, np.ones_like, looppoint.N)
    show("reg_jitter_open_loop_ps", open_jitter * 1e12)
    if pole is not None:
        jitter = regulator.jitter_s(freq, density, point.kvco,
                                    lambda grid: looppoint.one_minus_h(point, grid, pole.pole_hz), looppoint.N)
        show("reg_jitter_ps", jitter * 1e12)
    show("cpu_s", child_cpu())
    if failures:
        print(f"reg: no figure from {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"reg: {error}", file=sys.stderr)
        sys.exit(1)
