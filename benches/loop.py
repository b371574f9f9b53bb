#!/usr/bin/env python3
"""Closed loop at N = 22 on transistors, started from the corner's preset band and vctrl."""

import os
import re
import resource
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

import numpy as np  # noqa: E402

from weymark import agreement, loopbench, measure, model  # noqa: E402

# A whole run projected past this takes the two-run form unless WEYMARK_LOOP_FORM=full.
FULL_RUN_LIMIT_S = 1800
STEP_S = 50e-12
PROBE_STOP = 2e-9

# Cycles from the first edge pair before the counted 40 of the whole run. The loop's zero at R1 C1
# leaves a tail of about 200 ppm for a 170 ps start 150 ns on (attempt at tt on the schematic).
WHOLE_SETTLE_CYCLES = 90

# In the two-run form, power and the sampler gap are read over the last cycles of the run without
# the step, and no lock figure is printed, because the pair is far shorter than the whole run.
PAIR_POWER_CYCLES = 16

# The ring settles with a time constant near 1 ns after its start and after a vctrl step at ss_hot,
# so the gain deck reads each level over the last 1.5 ns of 10 ns and of 7 ns. Read from 3 ns, as
# the band search reads it, the first level ran 1% fast and the gain came out 17.5 GHz/V against a
# settled 23.5. The higher level goes first, so that the start and the step both settle from above
# and what is left of them cancels in the slope.
GAIN_OFFSET = 5e-3
GAIN_SWITCH = 10e-9
GAIN_STOP = 17e-9
GAIN_WINDOWS = ((8.5e-9, 10e-9), (15.5e-9, 17e-9))
PUMP_FIXTURE = REPO / "benches" / "pump_fixture.sp"
PUMP_PRINT = re.compile(r"^i\((vsenseup|vsensedn)\)\s*=\s*(\S+)\s*$", re.MULTILINE)

# The transistor runs cost about an hour of CPU at each corner, more than CI's whole share, so by
# default no corner runs them and the bench stops after the cost probe and the band search.
# `make loop-pair` runs the two-run form at tt and ss_hot, `make lock-corners` the whole runs.
DEFAULT_CORNERS = ""


def environment():
    found = measure.signoff_environment(("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                         "SIGNOFF_RSCALE", "SIGNOFF_CSCALE"))
    try:
        env = {"folder": Path(found["SIGNOFF_DIR"]), "header": Path(found["SIGNOFF_HEADER"]),
               "netlist": Path(found["SIGNOFF_NETLIST"]), "vdd": float(found["SIGNOFF_VDD"]),
               "rscale": float(found["SIGNOFF_RSCALE"]), "cscale": float(found["SIGNOFF_CSCALE"])}
    except ValueError as error:
        raise measure.MeasureError(f"signoff environment garbled: {error}") from None
    env["corner"] = os.environ.get("SIGNOFF_CORNER", "unnamed")
    env["form"] = os.environ.get("WEYMARK_LOOP_FORM", "auto")
    env["corners"] = [name.strip() for name in os.environ.get("WEYMARK_LOOP_CORNERS", DEFAULT_CORNERS).split(",")
                      if name.strip()]
    return env


def total_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def includes_of(env):
    return [env["header"], env["netlist"], REPO / "spice" / "div.sp", REPO / "spice" / "pll.sp"]


def gain_deck(includes, start):
    """The oscillator at the lock band with vctrl forced above the lock point, then below it."""
    params = {"band": start.band, "vhigh": start.vctrl + GAIN_OFFSET, "vlow": start.vctrl - GAIN_OFFSET}
    body = [f"Vforce vctrl 0 pwl(0 {{vhigh}} {GAIN_SWITCH:.4e} {{vhigh}} {GAIN_SWITCH + 50e-12:.4e} {{vlow}})"]
    control = ["save v(clk_out)", f"tran 1p {GAIN_STOP:.4e} 0 {loopbench.MAX_STEP:.4e}", "rusage all",
               "wrdata gain.txt v(clk_out)"]
    return loopbench.deck("oscillator gain at the lock point", includes, params, body, control,
                          fixture=loopbench.OSCILLATOR)


def lock_gain(table, vdd, high, low):
    """Kvco in Hz/V between the settled frequencies at the gain deck's two levels."""
    edges = measure.crossings(table["time"], table["v(clk_out)"], vdd / 2, "rise")
    f_high, f_low = (loopbench.frequency_ghz(edges, *window) * 1e9 for window in GAIN_WINDOWS)
    gain = (f_high - f_low) / (high - low)
    if not gain > 0:
        raise measure.MeasureError(f"the ring runs at {f_high / 1e9:.4f} GHz at {high:.4f} V and "
                                   f"{f_low / 1e9:.4f} GHz at {low:.4f} V, no positive gain")
    return gain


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
    """Kvco in Hz/V, up and down current in amps at the lock point, and the CPU seconds of both decks."""
    gain_path, pump_path = folder / "gain.sp", folder / "pump.sp"
    gain_path.write_text(gain_deck(includes_of(env), start))
    pump_path.write_text(pump_deck(includes_of(env), start.icp_code, start.vctrl))
    _, gain_cpu = loopbench.run_ngspice(gain_path, folder / "gain.log")
    text, pump_cpu = loopbench.run_ngspice(pump_path, folder / "pump.log")
    kvco = lock_gain(measure.read_table(folder / "gain.txt"), env["vdd"], start.vctrl + GAIN_OFFSET,
                     start.vctrl - GAIN_OFFSET)
    return kvco, *pump_currents(text), gain_cpu + pump_cpu


def loop_params(env, kvco, up, down):
    """The model at this corner's lock point: the measured gain and pump currents, and the filter at the
    corner's passives."""
    return model.LoopParams(kvco=kvco, icp=up, icp_mismatch=(down - up) / up,
                            r1=loopbench.R1 * env["rscale"], c1=loopbench.C1 * env["cscale"],
                            c2=loopbench.C2 * env["cscale"], cs=loopbench.CS * env["cscale"], n=loopbench.N)


def probe(folder, env):
    """CPU seconds of a simulated nanosecond of the whole deck, from a short closed-loop start."""
    _, middle, _ = loopbench.window(env["vdd"])
    start = loopbench.Start(8, middle)
    path = folder / "probe.sp"
    path.write_text(loopbench.closed_deck("cost probe", includes_of(env), start, PROBE_STOP, "probe.txt"))
    _, seconds = loopbench.run_ngspice(path, folder / "probe.log")
    return seconds / (PROBE_STOP * 1e9)


def show_lock(figures):
    show("phase_step_ps", figures.first_phase_ps)
    show("start_kick_mv", figures.start_kick_mv)
    show("settle_ns", figures.settle_ns)
    show("lock_ppm", figures.lock_ppm)
    show("power_mw", figures.power_mw)
    show("phis_gap_ps", figures.phis_gap_ps)


def whole_run(folder, env, start):
    figures, cpu, cpu_first = loopbench.run_lock(folder, "lock", includes_of(env), env["vdd"], start,
                                                 WHOLE_SETTLE_CYCLES)
    loopbench.write_transient(folder / "lock_transient.csv", figures.rows)
    (folder / "lock_run.txt").write_text("whole transistor run from the lock point\n")
    print("loop: every figure below comes from the whole transistor run", flush=True)
    show_lock(figures)
    show("cpu_100ns_s", cpu_first)
    show("cpu_lock_s", cpu)


def two_runs(folder, env, start):
    cycles = agreement.AGREEMENT_CYCLES
    kvco, up, down, cpu_lock_point = measure_lock_point(folder, env, start)
    params = loop_params(env, kvco, up, down)
    show("kvco_lock_ghz_per_v", kvco / 1e9)
    show("icp_ua", up * 1e6)
    show("icp_mismatch_pct", params.icp_mismatch * 100, 3)
    show("cpu_lock_point_s", cpu_lock_point)

    pair, figures, (cpu_step, cpu_still) = loopbench.run_pair(folder, includes_of(env), env["vdd"], start, cycles,
                                                              STEP_S, PAIR_POWER_CYCLES)
    predicted = model.phase_step_response(params, STEP_S, cycles)
    with open(folder / "step_response.csv", "w") as out:
        out.write("cycle,transistor_ps,model_ps\n")
        for cycle, (measured, modelled) in enumerate(zip(pair.response_s, predicted)):
            out.write(f"{cycle},{measured * 1e12:.3f},{modelled * 1e12:.3f}\n")
    loopbench.write_transient(folder / "lock_transient.csv", figures.rows)
    (folder / "lock_run.txt").write_text("transistor run without the step, from the lock point\n")
    print(f"loop: two-run form, so no lock figure. Power and the sampler gap come from the last "
          f"{PAIR_POWER_CYCLES} cycles of the transistor run without the step", flush=True)
    show("phase_step_ps", figures.first_phase_ps)
    show("start_kick_mv", figures.start_kick_mv)
    show("settle_ns", figures.settle_ns)
    show("power_mw", figures.power_mw)
    show("phis_gap_ps", figures.phis_gap_ps)
    show("count_ok", int(pair.count_ok))
    show("correction_ok", int(pair.correction_ok))
    show("step_first_ps", pair.response_s[0] * 1e12)
    show("step_last_ps", pair.response_s[-1] * 1e12)
    show("step_vctrl_mv", pair.vctrl_step_mv)
    show("agreement_pct", agreement.agreement_pct(predicted, pair.response_s))
    show("cpu_step_s", cpu_step)
    show("cpu_still_s", cpu_still)
    if not (pair.count_ok and pair.correction_ok):
        raise measure.MeasureError("the transistor pair shows a wrong count or a correction of the wrong sign")


def main():
    env = environment()
    folder = env["folder"]
    if env["form"] not in ("auto", "full", "split"):
        raise measure.MeasureError(f"WEYMARK_LOOP_FORM must be auto, full or split, not {env['form']}")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"loop: corner {env['corner']}", flush=True)

    per_ns = probe(folder, env)
    whole_s = per_ns * loopbench.run_length(WHOLE_SETTLE_CYCLES + loopbench.LOCK_CYCLES + 1) * 1e9
    show("cpu_per_ns_s", per_ns)
    show("cpu_whole_projected_s", whole_s)

    start, seconds = loopbench.search_band(folder, includes_of(env), env["vdd"])
    show("band", start.band)
    show("vctrl_preset", start.vctrl, 5)
    for name, value in start.extra.items():
        show(name, value)
    for name, value in seconds.items():
        show(name, value)
    if env["form"] != "full" and env["corner"] not in env["corners"]:
        held = ", ".join(env["corners"]) or "none"
        raise measure.MeasureError(f"the transistor runs at {env['corner']} are left out of this run for CPU "
                                   f"(WEYMARK_LOOP_CORNERS: {held}); make loop-pair and make lock-corners run them")

    if env["form"] == "full" or env["form"] == "auto" and whole_s <= FULL_RUN_LIMIT_S:
        whole_run(folder, env, start)
    else:
        two_runs(folder, env, start)
    show("cpu_total_s", total_cpu())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
