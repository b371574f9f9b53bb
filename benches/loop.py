#!/usr/bin/env python3
"""Closed loop at N = 22, started from the corner's preset band and vctrl."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from weymark import agreement, loopbench, measure, model  # noqa: E402

# A whole transistor run projected past this takes the two-run form unless WEYMARK_LOOP_FORM=full.
FULL_RUN_LIMIT_S = 1800
STEP_S = 50e-12

# CI's share for this bench at one corner, and the whole-deck time that its two-run form simulates:
# the band search (about five 11 ns runs) and the pair of 28-cycle runs after the 6 ns release.
BENCH_BUDGET_S = 1200
PROBE_STOP = 2e-9
TWO_RUN_NS = 5 * 11 + 2 * (6 + 30 * 4)


def environment():
    try:
        return {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "rscale": float(os.environ["SIGNOFF_RSCALE"]),
            "cscale": float(os.environ["SIGNOFF_CSCALE"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
            "form": os.environ.get("WEYMARK_LOOP_FORM", "auto"),
        }
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"signoff environment incomplete: {error}") from None


def total_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def settling_run(folder, env, start):
    """The loop with the oscillator, shifters and divider replaced by stand-ins fitted at this corner."""
    fit = {"fit_vctrl": start.vctrl, "fit_f": loopbench.F_TARGET,
           "fit_kvco": start.extra["kvco_ghz_per_v"] * 1e9, "fit_first": loopbench.divided_count(start)}
    cells = loopbench.behavioural_cells(folder, env["netlist"], fit)
    includes = [env["header"], cells, REPO / "spice" / "pll.sp"]

    # The stand-ins' own first edge places the reference, as the transistors' does for them.
    placed, f_hz, cpu_fit = loopbench.run_placement(folder, "fit", includes, env["vdd"], start)
    show("fit_error_ppm", (f_hz / loopbench.F_TARGET - 1) * 1e6)
    show("cpu_fit_s", cpu_fit)
    figures, cpu, _ = loopbench.run_lock(folder, "settling", includes, env["vdd"], placed,
                                         max_step=loopbench.BEHAVIOURAL_MAX_STEP)
    loopbench.write_transient(folder / "settling_transient.csv", figures.rows)
    return figures, cpu


def whole_run(folder, env, start, settle):
    figures, cpu, cpu_first = loopbench.run_lock(folder, "lock", includes_of(env), env["vdd"], start, settle=settle)
    loopbench.write_transient(folder / "lock_transient.csv", figures.rows)
    return figures, cpu, cpu_first


def includes_of(env):
    return [env["header"], env["netlist"], REPO / "spice" / "div.sp", REPO / "spice" / "pll.sp"]


def loop_params(env, start):
    """The model at this corner's lock point: the measured gain and refd delay, the pump code's current
    scaled with the supply and rscale as the bias sets it, and the filter at the corner's passives."""
    icp = loopbench.icp_amps(start.icp_code) * env["vdd"] / 0.7 / env["rscale"]
    return model.LoopParams(kvco=start.extra["kvco_ghz_per_v"] * 1e9, icp=icp,
                            r1=loopbench.R1 * env["rscale"], c1=loopbench.C1 * env["cscale"],
                            c2=loopbench.C2 * env["cscale"], cs=loopbench.CS * env["cscale"], n=loopbench.N,
                            refd_delay=start.refd_delay_s)


def step_pair(folder, env, start):
    """The transistor pair from the lock point and its comparison with the model."""
    cycles = agreement.AGREEMENT_CYCLES
    pair, (cpu_step, cpu_still) = loopbench.run_pair(folder, includes_of(env), env["vdd"], start, cycles, STEP_S)
    params = loop_params(env, start)
    predicted = model.phase_step_response(params, STEP_S, cycles)
    with open(folder / "step_response.csv", "w") as out:
        out.write("cycle,transistor_ps,model_ps\n")
        for cycle, (measured, modelled) in enumerate(zip(pair.response_s, predicted)):
            out.write(f"{cycle},{measured * 1e12:.3f},{modelled * 1e12:.3f}\n")
    show("icp_ua", params.icp * 1e6)
    show("count_ok", int(pair.count_ok))
    show("correction_ok", int(pair.correction_ok))
    show("step_first_ps", pair.response_s[0] * 1e12)
    show("step_last_ps", pair.response_s[-1] * 1e12)
    show("step_vctrl_mv", pair.vctrl_step_mv)
    show("pair_start_kick_mv", pair.start_kick_mv)
    show("agreement_pct", agreement.agreement_pct(predicted, pair.response_s))
    show("cpu_step_s", cpu_step)
    show("cpu_still_s", cpu_still)
    return pair


def main():
    env = environment()
    folder, vdd = env["folder"], env["vdd"]
    if env["form"] not in ("auto", "full", "split"):
        raise measure.MeasureError(f"WEYMARK_LOOP_FORM must be auto, full or split, not {env['form']}")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"loop: corner {env['corner']}", flush=True)

    # A short open-loop run prices a simulated nanosecond of the whole deck before anything long starts.
    probe = folder / "probe.sp"
    low, middle, high = loopbench.window(vdd)
    probe.write_text(loopbench.open_loop_deck(includes_of(env), [(8, (middle, middle + 0.01))], "probe_",
                                              stop=PROBE_STOP))
    _, cpu_probe = loopbench.run_ngspice(probe, folder / "probe.log")
    per_ns = cpu_probe / (PROBE_STOP * 1e9)
    show("cpu_probe_s", cpu_probe)
    show("cpu_per_ns_s", per_ns)
    show("cpu_two_run_projected_s", per_ns * TWO_RUN_NS)
    if env["form"] != "full" and per_ns * TWO_RUN_NS > BENCH_BUDGET_S:
        raise measure.MeasureError(f"the two-run form is projected at {per_ns * TWO_RUN_NS:.0f} CPU-s, over the "
                                   f"bench's {BENCH_BUDGET_S} s at one corner, so it is not run")

    # band and preset from short open-loop runs
    start, seconds = loopbench.search_band(folder, includes_of(env), vdd)
    show("band", start.band)
    show("vctrl_preset", start.vctrl, 5)
    for name, value in start.extra.items():
        show(name, value)
    for name, value in seconds.items():
        show(name, value)

    # The first open-loop run gives the CPU time of a simulated nanosecond of the whole deck.
    per_ns = seconds["cpu_search1_s"] / (3 * loopbench.STOP_OPEN * 1e9)
    projected = per_ns * loopbench.lock_length(start) * 1e9
    show("cpu_lock_projected_s", projected)
    whole = env["form"] == "full" or env["form"] == "auto" and projected <= FULL_RUN_LIMIT_S

    settling, cpu_settling = settling_run(folder, env, start)
    show("cpu_settling_s", cpu_settling)
    if whole:
        print("loop: every figure below comes from the whole transistor run, settling_* from the run with "
              "the fitted oscillator and divider", flush=True)
        show("settling_settle_ns", settling.settle_ns)
        show("settling_lock_ppm", settling.lock_ppm)

        # The whole run lasts the stand-ins' settling and half as much again, so its counted
        # cycles start after the slow tail of the filter's zero.
        allowance = float(np.clip(1.5 * settling.settle_ns * 1e-9, 150e-9, loopbench.SETTLE))
        figures, cpu_lock, cpu_first = whole_run(folder, env, start, allowance)
        (folder / "lock_run.txt").write_text("whole transistor deck\n")
        show("settle_allowance_ns", allowance * 1e9)
        show("cpu_100ns_s", cpu_first)
        show("cpu_lock_s", cpu_lock)
    else:
        print("loop: lock_ppm, settle_ns, start_kick_mv and phase_step_ps come from the settling run with the "
              "fitted oscillator and divider. power_mw, phis_gap_ps, count_ok, correction_ok and agreement_pct "
              "come from the transistor pair started at the lock point", flush=True)
        figures = settling
        loopbench.write_transient(folder / "lock_transient.csv", figures.rows)
        (folder / "lock_run.txt").write_text("settling run, behavioural oscillator, shifters and divider\n")

    show("phase_step_ps", figures.first_phase_ps)
    show("start_kick_mv", figures.start_kick_mv)
    show("settle_ns", figures.settle_ns)
    show("lock_ppm", figures.lock_ppm)
    if whole:
        show("power_mw", figures.power_mw)
        show("phis_gap_ps", figures.phis_gap_ps)
        show("cpu_total_s", total_cpu())
        return 0

    pair = step_pair(folder, env, start)
    show("power_mw", pair.power_mw)
    show("phis_gap_ps", pair.phis_gap_ps)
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
