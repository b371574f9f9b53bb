#!/usr/bin/env python3
"""Supply bench: the output's jitter from a 10 mV, 50 MHz sine on the rail, open loop at the lock point with
every block on vctrl in its locked state."""

import argparse
import dataclasses
import os
import resource
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "benches"))

from loop import environment, includes_of  # noqa: E402
from weymark import loopbench, looppoint, measure, model, settle, supply  # noqa: E402

MODULATION, RIPPLE = supply.MODULATION, supply.RIPPLE
FIXTURE = REPO / "benches" / "supply_fixture.sp"

# The paths from the rail as the fixture splits them
PATHS = ("core", "shifters", "buffer", "bands", "loop")

# The paths mode is for the datasheet. `make supply-paths` asks for it through the environment,
# because signoff passes no arguments to a command bench.
PATHS_VARIABLE = "WEYMARK_SUPPLY_PATHS"
RAILS = {path: f"v(vdd_{path})" for path in PATHS}

# 200 steps a VCO cycle, as for any jitter figure. A stall starts the run again at a shorter step,
# never at the loop chain's longer ones.
MAX_STEP = 1 / (200 * loopbench.F_TARGET)
RETRY_STEPS = (0.75e-12, 0.6e-12)

# The run: the ring's restart, up to SETTLE_LIMIT for vreg to settle, then PERIODS modulation periods.
# vreg counts as settled once its mean over one modulation period stays within SETTLE_FRACTION of
# its value at the end of the run. The ring moves by up to twice vreg's relative change, so that
# leaves at most 200 ppm where the window starts, and its decay puts under 0.15 ps pp into the
# 50 MHz component after the fitted line. vreg settled by 10.3 ns in every run with the blocks on
# vctrl in place, so 16 ns leaves more than half again, and a later settling fails the run.
SETTLE_LIMIT = 16e-9
SETTLE_FRACTION = 1e-4

# Two modulation periods. In CI's supply runs on 3e7a9c1, which held four, the first two, the middle
# two and the last two read the time-interval error, vreg's tone and vctrl's tone within 0.6% of the
# four together at tt, ss_hot and ff_cold, and two cost 56 ns of run against 96.
PERIODS = 2
STOP = SETTLE_LIMIT + PERIODS / MODULATION

# |1 - H| takes the regulator's pole that the loop model uses by default, not one measured here.
REG_POLE = {item.name: item.default for item in dataclasses.fields(model.LoopParams)}["reg_pole"]

VCTRL = "v(vctrl)"

SAVES = f"v(clk_out) v(vreg) {VCTRL} " + " ".join(RAILS.values())


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def filter_params():
    """R1, C1 and C2 as the top level sizes the filter, for the fixture's own lpf."""
    r1, c1, c2 = looppoint.model_bench().filter_values(loopbench.REPO / "spice" / "pll.sp")
    return {"filter_r1": r1, "filter_c1": c1, "filter_c2": c2}


def supply_deck(includes, point, driven):
    params = {"band": point.band, "icp_code": point.icp_code, "vlock": round(point.vctrl, 6), "ripple": RIPPLE,
              "fmod": MODULATION, **filter_params()}
    params.update({f"on_{path}": int(path in driven) for path in PATHS})
    control = [f"save {SAVES}", f"tran 1p {STOP:.4e} 0 {MAX_STEP:.4e}", "rusage all", f"wrdata supply.txt {SAVES}"]
    text = loopbench.deck("", includes, params, control=control, fixture=FIXTURE)
    title = "* weymark-pll supply bench, sine on " + ", ".join(driven)
    return title + text[text.index("\n"):]


def simulate(runs):
    """Run (deck, log) pairs side by side through the loop chain's runner, with this bench's own steps
    after a stall."""
    chain_steps = loopbench.RETRY_STEPS
    loopbench.RETRY_STEPS = RETRY_STEPS
    try:
        return [seconds for _, seconds in loopbench.run_together(runs)]
    finally:
        loopbench.RETRY_STEPS = chain_steps


def check_rails(rails, driven):
    for path, amplitude in rails.items():
        expected = RIPPLE if path in driven else 0.0
        if abs(amplitude - expected) > supply.RAIL_TOLERANCE * RIPPLE:
            raise measure.MeasureError(f"rail {path} carries {amplitude * 1e3:.3f} mV at 50 MHz, "
                                       f"expected {expected * 1e3:.3f} mV")


def read_run(folder, vdd, driven):
    table = measure.read_table(folder / "supply.txt")
    time = table["time"]
    settled = settle.settled_after(time, table["v(vreg)"], time[0], time[-1], SETTLE_FRACTION, period=1 / MODULATION)
    found = supply.figures(table, vdd, settled, MODULATION, rails=RAILS.values(), vctrl=VCTRL, least=PERIODS)
    rails = {path: found.rail_amplitude_v[RAILS[path]] for path in PATHS}
    check_rails(rails, driven)
    return found, rails


def run_paths(folder, env, point, groups):
    """Each group of driven paths in its own folder, two runs at a time. Returns the figures, the rail
    amplitudes and the CPU seconds of each group."""
    results = []
    for first in range(0, len(groups), 2):
        batch = groups[first:first + 2]
        runs = []
        for driven in batch:
            run_folder = folder / "_".join(driven)
            run_folder.mkdir(parents=True, exist_ok=True)
            path = run_folder / "supply.sp"
            path.write_text(supply_deck(includes_of(env), point, driven))
            runs.append((path, run_folder / "supply.log"))
        seconds = simulate(runs)
        for driven, (path, _), cpu in zip(batch, runs, seconds):
            results.append((*read_run(path.parent, env["vdd"], driven), cpu))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--paths", action="store_true",
                        help="the sine on one path at a time (core, shifters, buffer, bands, loop), for the datasheet")
    options = parser.parse_args()
    by_path = options.paths or os.environ.get(PATHS_VARIABLE) == "1"

    env = environment()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    loopbench.set_corner_temperature(env["temp"])

    # the lock point and the loop's equations there
    point = looppoint.loop_point(folder / "point", includes_of(env), env["vdd"], temp=env["temp"],
                                 rscale=env["rscale"], cscale=env["cscale"])
    one_minus_h = float(abs(looppoint.one_minus_h(point, MODULATION, REG_POLE)))
    show("band", point.band)
    show("vctrl_v", point.vctrl, 6)
    show("one_minus_h", one_minus_h)
    show("reg_pole_mhz", REG_POLE / 1e6)
    show("cpu_point_s", point.cpu_s)

    if by_path:
        print("supply: the sine on one path at a time", flush=True)
    groups = [(path,) for path in PATHS] if by_path else [PATHS]
    results = run_paths(folder, env, point, groups)

    for driven, (found, rails, cpu) in zip(groups, results):
        suffix = f"_{driven[0]}" if by_path else ""
        rail = max(rails[path] for path in driven)
        show(f"pj_pp_ps{suffix}", found.tie_pp_s * one_minus_h * 1e12)
        show(f"tie_pp_ps{suffix}", found.tie_pp_s * 1e12)
        show(f"vreg_mv{suffix}", found.vreg_amplitude_v * 1e3)
        show(f"vctrl_uv{suffix}", found.vctrl_amplitude_v * 1e6)
        show(f"rail_mv{suffix}", rail * 1e3)
        show(f"settled_ns{suffix}", found.start * 1e9)
        show(f"periods{suffix}", found.periods)
        show(f"cpu_run_s{suffix}", cpu)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("cpu_s", cpu.ru_utime + cpu.ru_stime)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
