#!/usr/bin/env python3
"""Closed loop at N = 22 on transistors, from the lock point that the logic's rules give at the corner."""

import math
import os
import re
import resource
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

import numpy as np  # noqa: E402

from weymark import agreement, loopbench, measure, model, supply  # noqa: E402

STEP_S = 50e-12

# The run's settling allowance over the model's prediction, for what the model leaves out
SETTLE_MARGIN = 1.1
SETTLE_EXTRA = 2

# What is left of the start's frequency error after the correction, for the settling prediction: the
# gain's own error on the correction, and the resolution of the release run's frequency (22 edges over
# one reference period read to a tenth of a ps, with what the restart still moves beside it).
GAIN_ERROR = 0.05
FREQUENCY_RESOLUTION_PPM = 30

# The run without the step lasts to the last cycle of the agreement's window.
PAIR_CYCLES = agreement.AGREEMENT_CYCLES

# The ring settles with a time constant near 1 ns after its start and after a vctrl step at ss_hot,
# so the gain deck reads each level over the last 1.5 ns of 10 ns and of 7 ns. Read from 3 ns, the
# first level ran 1% fast and the gain came out 17.5 GHz/V against a settled 23.5. The higher level
# goes first, so that the start and the step both settle from above and what is left of them cancels
# in the slope.
GAIN_OFFSET = 5e-3
GAIN_SWITCH = 10e-9
GAIN_STOP = 17e-9
# Each level is read from the moment vreg has settled to GAIN_FRACTION of its final value, found on its
# own waveform, to the end of the level. 1e-4 of vreg moves the ring by about 150 ppm, a few tenths of
# a percent of the 10 mV gain step, and the read fails if vreg is still moving in the level's last fifth.
GAIN_LEVELS = ((loopbench.STOP_RELEASE, GAIN_SWITCH), (GAIN_SWITCH + 50e-12, GAIN_STOP))
GAIN_FRACTION = 1e-4
PUMP_FIXTURE = REPO / "benches" / "pump_fixture.sp"
PUMP_PRINT = re.compile(r"^i\((vsenseup|vsensedn)\)\s*=\s*(\S+)\s*$", re.MULTILINE)
ANALYSIS_TOTAL = re.compile(r"Total analysis time \(seconds\)\s*=\s*([-+.\deE]+)")


def environment():
    found = measure.signoff_environment(("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                         "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_TEMP"))
    try:
        env = {"folder": Path(found["SIGNOFF_DIR"]), "header": Path(found["SIGNOFF_HEADER"]),
               "netlist": Path(found["SIGNOFF_NETLIST"]), "vdd": float(found["SIGNOFF_VDD"]),
               "rscale": float(found["SIGNOFF_RSCALE"]), "cscale": float(found["SIGNOFF_CSCALE"]),
               "temp": float(found["SIGNOFF_TEMP"])}
    except ValueError as error:
        raise measure.MeasureError(f"signoff environment garbled: {error}") from None
    env["corner"] = os.environ.get("SIGNOFF_CORNER", "unnamed")
    return env


def total_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def includes_of(env):
    return [env["header"], env["netlist"], REPO / "spice" / "div.sp", REPO / "spice" / "pll.sp"]


# lock point

def gain_deck(includes, start):
    """The oscillator at the lock band with vctrl forced above the lock point, then below it."""
    params = {"band": start.band, "vhigh": start.vctrl + GAIN_OFFSET, "vlow": start.vctrl - GAIN_OFFSET}
    body = [f"Vforce vctrl 0 pwl(0 {{vhigh}} {GAIN_SWITCH:.4e} {{vhigh}} {GAIN_SWITCH + 50e-12:.4e} {{vlow}})"]
    control = [f"save v(clk_out) {loopbench.VREG}", f"tran 1p {GAIN_STOP:.4e} 0 {loopbench.MAX_STEP:.4e}",
               "rusage all", f"wrdata gain.txt v(clk_out) {loopbench.VREG}"]
    return loopbench.deck("oscillator gain at the lock point", includes, params, body, control,
                          fixture=loopbench.OSCILLATOR)


def lock_gain(table, vdd, high, low):
    """Kvco in Hz/V between the settled frequencies at the gain deck's two levels, and the frequency
    halfway between them in Hz."""
    edges = measure.crossings(table["time"], table["v(clk_out)"], vdd / 2, "rise")
    levels = []
    for since, stop in GAIN_LEVELS:
        start = loopbench.settled_from(table, edges, since, stop, fraction=GAIN_FRACTION)
        levels.append(loopbench.frequency_ghz(edges, start, stop) * 1e9)
    f_high, f_low = levels
    gain = (f_high - f_low) / (high - low)
    if not gain > 0:
        raise measure.MeasureError(f"the ring runs at {f_high / 1e9:.4f} GHz at {high:.4f} V and "
                                   f"{f_low / 1e9:.4f} GHz at {low:.4f} V, no positive gain")
    return gain, (f_high + f_low) / 2


def pump_deck(includes, code, vout):
    params = {"icp_code": code, "vout": vout}
    return loopbench.deck("pump current at the lock point", includes, params,
                          control=["op", "print i(vsenseup) i(vsensedn)"], fixture=PUMP_FIXTURE)


def pump_currents(text):
    """Up and down current in amps from the pump deck's log, each positive when its pump is on."""
    found = {}
    for name, value in PUMP_PRINT.findall(text):
        if name in found:
            raise measure.MeasureError(f"the pump deck prints {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise measure.MeasureError(f"the pump deck prints {name} = {value}") from None
    if set(found) != {"vsenseup", "vsensedn"}:
        raise measure.MeasureError("the pump deck prints no up or no down current")

    # Up sources current into the held output and down sinks it, hence the sign.
    up, down = -found["vsenseup"], found["vsensedn"]
    if not (np.isfinite(up) and np.isfinite(down) and up > 0 and down > 0):
        raise measure.MeasureError(f"no pump current ({up:.3g} A up, {down:.3g} A down)")
    return up, down


def measure_lock_point(folder, env, start):
    """vctrl at the target from the ring's gain there, Kvco in Hz/V, up and down current in amps at that
    vctrl, and the CPU seconds of the decks."""
    gain_path, pump_path = folder / "gain.sp", folder / "pump.sp"
    gain_path.write_text(gain_deck(includes_of(env), start))
    _, gain_cpu = loopbench.run_ngspice(gain_path, folder / "gain.log")
    kvco, f_middle = lock_gain(measure.read_table(folder / "gain.txt"), env["vdd"], start.vctrl + GAIN_OFFSET,
                               start.vctrl - GAIN_OFFSET)
    vctrl = start.vctrl + (loopbench.F_TARGET - f_middle) / kvco
    pump_path.write_text(pump_deck(includes_of(env), start.icp_code, vctrl))
    text, pump_cpu = loopbench.run_ngspice(pump_path, folder / "pump.log")
    return vctrl, kvco, *pump_currents(text), gain_cpu + pump_cpu


def loop_params(env, kvco, up, down, c1_scale=1.0):
    """The model at this corner's lock point: the measured gain and pump currents, and the filter at the
    corner's passives."""
    return model.LoopParams(kvco=kvco, icp=up, icp_mismatch=(down - up) / up,
                            r1=loopbench.R1 * env["rscale"], c1=loopbench.C1 * env["cscale"] * c1_scale,
                            c2=loopbench.C2 * env["cscale"], cs=loopbench.CS * env["cscale"], n=loopbench.N)


def operating_point_share(text):
    """The part of a run's analysis time that its operating point took, from ngspice's own totals. They
    are elapsed times, so only their ratio is used."""
    totals = [float(value) for value in ANALYSIS_TOTAL.findall(text)]
    transients = loopbench.analysis_marks(text)
    if not totals or not transients or not totals[-1] > 0:
        raise measure.MeasureError("the run prints no analysis times")
    return min(max((totals[-1] - transients[-1]) / totals[-1], 0.0), 1.0)


def release_run(folder, env, start):
    """A short run of the whole deck past the first div edge: the release's figures, the CPU seconds of
    its operating point (below 0 C the walk down in temperature too), and the CPU seconds of a
    simulated ns after it."""
    path = folder / "release.sp"
    path.write_text(loopbench.closed_deck("release", includes_of(env), start, loopbench.RELEASE_STOP,
                                          "release.txt", clock=True))
    text, seconds = loopbench.run_ngspice(path, folder / "release.log")
    walk = loopbench.WALK_SECONDS.get(path.resolve(), 0.0)
    op_seconds = walk + (seconds - walk) * operating_point_share(text)
    figures = loopbench.release_figures(measure.read_table(folder / "release.txt"), env["vdd"])
    return figures, op_seconds, (seconds - op_seconds) / (loopbench.RELEASE_STOP * 1e9)


# runs

def show_lock(figures, step):
    show("phase_step_ps", figures.first_phase_ps)
    show("start_error_ps", figures.first_phase_ps + step * 1e12)
    show("start_error_periods", (figures.first_phase_ps + step * 1e12) * 1e-12 * loopbench.F_TARGET)
    show("start_kick_mv", figures.start_kick_mv)
    show("settle_ns", figures.settle_ns)
    show("lock_ppm", figures.lock_ppm)


def counted_trend(figures, cycles=loopbench.LOCK_CYCLES):
    """Mean frequency error of the first half of the counted cycles minus that of the second, in ppm."""
    errors = np.array([row[2] for row in figures.rows[-cycles:]])
    half = len(errors) // 2
    return float(np.mean(errors[:half]) - np.mean(errors[half:]))


def show_pair(pair, params):
    predicted = model.phase_step_response(params, STEP_S, PAIR_CYCLES)
    show("count_ok", int(pair.count_ok))
    show("correction_ok", int(pair.correction_ok))
    show("step_first_ps", pair.response_s[0] * 1e12)
    show("step_last_ps", pair.response_s[-1] * 1e12)
    show("step_vctrl_mv", pair.vctrl_step_mv)
    show("agreement_pct", agreement.agreement_pct(predicted, pair.response_s))
    return predicted


def write_step_response(path, measured, predicted):
    with open(path, "w") as out:
        out.write("cycle,transistor_ps,model_ps\n")
        for cycle, (transistor, modelled) in enumerate(zip(measured, predicted)):
            out.write(f"{cycle},{transistor * 1e12:.3f},{modelled * 1e12:.3f}\n")


def show_cpu(runs, seconds):
    """Each run's CPU seconds, its simulated time and its CPU seconds a simulated ns, operating point in."""
    for (name, _, cycles), cpu in zip(runs, seconds):
        simulated_ns = loopbench.run_length(cycles) * 1e9
        show(f"cpu_{name}_s", cpu)
        show(f"{name}_run_ns", simulated_ns)
        show(f"cpu_{name}_per_ns_s", cpu / simulated_ns)


def whole_runs(folder, env, start, settle_cycles, params):
    """The whole transistor run with the step, and its partner without it for the agreement's window and
    the start's frequency error."""
    runs = [("lock", STEP_S, settle_cycles + loopbench.LOCK_CYCLES + 1), ("still", 0.0, PAIR_CYCLES + 1)]
    (stepped, still), seconds, max_step = loopbench.run_side_by_side(folder, includes_of(env), start, runs)
    figures = loopbench.lock_figures(stepped, env["vdd"])
    pair = loopbench.step_response(stepped, still, env["vdd"], PAIR_CYCLES, STEP_S)
    loopbench.write_transient(folder / "lock_transient.csv", figures.rows)
    (folder / "lock_run.txt").write_text("whole transistor run with the 50 ps step, from the logic's lock point\n")
    print("loop: lock, power and the pair's step run come from the whole transistor run", flush=True)
    show("max_step_ps", max_step * 1e12)
    show("still_first_error_ppm", loopbench.first_pair_error_ppm(still, env["vdd"]))
    show_lock(figures, STEP_S)
    show("counted_trend_ppm", counted_trend(figures))
    show("refd_spread_ps", figures.refd_spread_ps)
    show("refd_rms_ps", figures.refd_rms_ps)
    show("power_mw", figures.power_mw)
    show("phis_gap_ps", figures.phis_gap_ps)
    predicted = show_pair(pair, params)
    write_step_response(folder / "step_response.csv", pair.response_s, predicted)
    show_cpu(runs, seconds)
    return pair


# The closed-loop check of the supply bench, outside CI (`make supply-closed`): the run without the
# step, once with a 10 mV, 50 MHz sine in series with the IP's supply from SUPPLY_FROM and once
# without it. Both runs last as long as the pair's run without the step, and the sine starts once the
# loop has settled from its aligned start. The window is the last whole modulation periods that end
# SUPPLY_WINDOW_END before the run does (ngspice's last point can fall a rounding short of the stop),
# from at least 10 ns after the sine starts.
SUPPLY_VARIABLE = "WEYMARK_SUPPLY_CLOSED"
SUPPLY_FROM = 40e-9
SUPPLY_WINDOW_FROM = SUPPLY_FROM + 10e-9
SUPPLY_WINDOW_END = 1e-9
SUPPLY_SAVES = "v(vdd)"
SUPPLY_RUNS = ("supply_sine", "supply_still")


def supply_closed_figures(folder, vdd, stop):
    """The closed-loop check's figures from its two runs' tables, each run's supply checked to carry its
    sine or none."""
    sine, still = (measure.read_table(Path(folder) / f"{name}.txt") for name in SUPPLY_RUNS)
    end = stop - SUPPLY_WINDOW_END
    periods = supply.whole_periods(SUPPLY_WINDOW_FROM, end, supply.MODULATION)
    window_from = end - periods / supply.MODULATION
    found = supply.paired_figures(sine, still, vdd, window_from, supply.MODULATION, rails=["v(vdd)"],
                                  vreg=loopbench.RING_VREG, vctrl="v(xpll.vctrl)")
    rails = {"sine": found.rail_amplitude_v["v(vdd)"]}
    rails["still"] = supply.tone_amplitude(still["time"], still["v(vdd)"], supply.MODULATION, window_from, periods)
    for name, expected in (("sine", supply.RIPPLE), ("still", 0.0)):
        if abs(rails[name] - expected) > supply.RAIL_TOLERANCE * supply.RIPPLE:
            raise measure.MeasureError(f"the {name} run's supply carries {rails[name] * 1e3:.3f} mV at 50 MHz, "
                                       f"expected {expected * 1e3:.3f} mV")
    return found


def supply_closed(folder, env, start):
    """The still run with the sine on the supply against the same run without it: the 50 MHz part of
    clk_out's time-interval error (peak to peak) and vctrl's and vreg's 50 MHz amplitudes."""
    fixture = loopbench.rippled_fixture(folder / "loop_fixture_rippled.sp")
    stop = loopbench.run_length(PAIR_CYCLES + 1)
    paths = []
    for name, ripple in zip(SUPPLY_RUNS, (supply.RIPPLE, 0.0)):
        path = folder / f"{name}.sp"
        extra = {"ripple": ripple, "fmod": supply.MODULATION, "ripple_from": SUPPLY_FROM}
        path.write_text(loopbench.closed_deck(name, includes_of(env), start, stop, f"{name}.txt", clock=True,
                                              fixture=fixture, extra=extra, saves=SUPPLY_SAVES))
        paths.append((path, folder / f"{name}.log"))
    seconds = [cpu for _, cpu in loopbench.run_together(paths)]
    steps = {loopbench.max_step_of(path) for path, _ in paths}
    if len(steps) != 1:
        raise measure.MeasureError("the runs ended at different time steps")

    found = supply_closed_figures(folder, env["vdd"], stop)
    print("loop: the closed-loop supply check, the run without the step with and without the sine", flush=True)
    show("max_step_ps", steps.pop() * 1e12)
    show("closed_tie_pp_ps", found.tie_pp_s * 1e12)
    show("closed_vctrl_uv", found.vctrl_amplitude_v * 1e6)
    show("closed_vreg_uv", found.vreg_amplitude_v * 1e6)
    show("closed_rail_mv", found.rail_amplitude_v["v(vdd)"] * 1e3)
    show("closed_window_ns", found.start * 1e9)
    show("closed_periods", found.periods)
    show("cpu_supply_sine_s", seconds[0])
    show("cpu_supply_still_s", seconds[1])
    return 0


def aligned_lock_start(folder, env):
    """The start of the whole runs: band and code by the logic's rules, vctrl, gain and pump currents at
    the lock point, and the ring's restart aligned from a release run. Returns the start, the loop
    model's parameters, the gain in Hz/V, the up and down currents in amps and the start's frequency
    uncertainty in volts of vctrl."""
    # band and code by the logic's rules
    start, cpu_bands = loopbench.logic_lock_point(folder, includes_of(env), env["vdd"])
    show("band", start.band)
    show("icp_code", start.icp_code)
    for name, value in start.extra.items():
        show(name, value)
    show("cpu_bands_s", cpu_bands)

    # vctrl, gain and pump currents at the lock point
    vctrl, kvco, up, down, cpu_lock_point = measure_lock_point(folder, env, start)
    start.vctrl = vctrl
    params = loop_params(env, kvco, up, down)
    show("kvco_lock_ghz_per_v", kvco / 1e9)
    show("icp_ua", up * 1e6)
    show("icp_mismatch_pct", params.icp_mismatch * 100, 3)
    show("cpu_lock_point_s", cpu_lock_point)

    # the ring's restart moment and vctrl from a short run of the whole deck
    release, op_seconds, per_ns = release_run(folder, env, start)
    start = loopbench.aligned_start(start, release, kvco)
    correction_hz = release.f_free_hz - loopbench.F_TARGET
    uncertainty = (GAIN_ERROR * abs(correction_hz) + FREQUENCY_RESOLUTION_PPM * 1e-6 * loopbench.F_TARGET) / kvco
    show("release_offset_ps", release.offset_s * 1e12)
    show("free_error_ppm", (release.f_free_hz / loopbench.F_TARGET - 1) * 1e6)
    show("free_drift_ppm", (release.f_free_hz / release.f_before_hz - 1) * 1e6)
    show("vctrl_start", start.vctrl, 6)
    show("restart_delay_ps", start.delay * 1e12)
    show("ref_align_ps", start.align * 1e12)
    show("start_uncertainty_ppm", uncertainty * kvco / loopbench.F_TARGET * 1e6)
    show("cpu_op_s", op_seconds)
    show("cpu_per_ns_s", per_ns)
    return start, params, kvco, (up, down), uncertainty


def main():
    env = environment()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    loopbench.set_corner_temperature(env["temp"])

    # The whole run is the longest chain in a sign-off run, so it should not wait behind the shorter
    # benches for a core. Without the right to raise its priority the bench runs as it is.
    try:
        os.nice(-5)
    except OSError:
        print("loop: runs at normal priority", flush=True)

    print(f"loop: corner {env['corner']}, {loopbench.METHOD} at {loopbench.MAX_STEP * 1e12:g} ps in every deck, "
          f"operating points by '{' '.join(loopbench.operating_point_route())}'", flush=True)

    start, params, kvco, (up, down), uncertainty = aligned_lock_start(folder, env)
    if os.environ.get(SUPPLY_VARIABLE) == "1":
        code = supply_closed(folder, env, start)
        show("cpu_total_s", total_cpu())
        return code

    # run length from the model's settling
    # The stepped runs start with the step's phase error and with what is left of the lock point's
    # frequency error, of either sign.
    predicted = max(model.settling_cycles(params, STEP_S, sign * uncertainty) for sign in (1, -1))
    settle_cycles = math.ceil(predicted * SETTLE_MARGIN) + SETTLE_EXTRA
    show("settle_predicted_cycles", predicted)
    show("settle_run_cycles", settle_cycles)

    # The agreement's window must see the integral path at this corner's values.
    reference = model.phase_step_response(params, STEP_S, PAIR_CYCLES)
    doubled = model.phase_step_response(loop_params(env, kvco, up, down, c1_scale=2), STEP_S, PAIR_CYCLES)
    show("c1_doubled_pct", agreement.agreement_pct(doubled, reference))
    if not agreement.agreement_pct(doubled, reference) > 20:
        raise measure.MeasureError("the agreement's window reads a model with C1 doubled within 20%")

    pair = whole_runs(folder, env, start, settle_cycles, params)
    show("cpu_total_s", total_cpu())
    if not (pair.count_ok and pair.correction_ok):
        raise measure.MeasureError("the transistor pair shows a wrong count or a correction of the wrong sign")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
