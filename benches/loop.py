#!/usr/bin/env python3
"""Closed loop at N = 22 on transistors, started from the corner's preset band and vctrl."""

import os
import resource
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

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


def loop_params(env, start):
    """The model at this corner's lock point: the measured gain, the pump code's current scaled with the
    supply and rscale as the bias sets it, and the filter at the corner's passives."""
    icp = loopbench.icp_amps(start.icp_code) * env["vdd"] / 0.7 / env["rscale"]
    return model.LoopParams(kvco=start.extra["kvco_ghz_per_v"] * 1e9, icp=icp,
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
    pair, figures, (cpu_step, cpu_still) = loopbench.run_pair(folder, includes_of(env), env["vdd"], start, cycles,
                                                              STEP_S, PAIR_POWER_CYCLES)
    params = loop_params(env, start)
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
    show("icp_ua", params.icp * 1e6)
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
