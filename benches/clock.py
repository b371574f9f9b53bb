#!/usr/bin/env python3
"""Clock bench: clk_out's pulses through a wake and a standby entry at six phases of the ring."""

import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "benches"))

from loop import environment, show, total_cpu  # noqa: E402
from weymark import clock, loopbench, measure, oppoint  # noqa: E402

FIXTURE = REPO / "benches" / "clock_fixture.sp"

# The middle of the window in a middle band; the bench is about the pulses, not the frequency.
BAND = 8
VCTRL_FRACTION = sum(loopbench.WINDOWS_FRACTION) / 2

# The logic's timing: the ring restarts, lsen follows two reference periods later, and the entry
# raises stop and drops lsen on one edge once the output has run a few pulses.
STOP_RELEASE = 0.2e-9
SHIFT_DELAY = 2 * loopbench.PERIOD
RUNNING = 6e-9
TAIL = 1.2e-9

EDGE = 15e-12
PHASES = 6
TOGETHER = 3

# 50 steps of an 8 GHz cycle, above the middle band's frequency at every corner (7.1 GHz at ff_cold),
# and finer after a stall
MAX_STEP = 2.5e-12
RETRY_STEPS = (2e-12, 1.5e-12)


def enable_edges(shift):
    """lsen's rise and the entry's edge, each where its source starts to move."""
    lsen_on = STOP_RELEASE + SHIFT_DELAY + shift
    return lsen_on, lsen_on + RUNNING


def clock_deck(includes, vdd, shift):
    """One run with both enable edges moved by shift."""
    lsen_on, entry = enable_edges(shift)
    params = {"band": BAND, "edge": EDGE, "stop_release": STOP_RELEASE, "lsen_on": lsen_on, "entry": entry}
    body = [f"Vforce vctrl 0 {VCTRL_FRACTION * vdd:.6f}"]
    control = ["save v(clk_out)", f"tran 1p {entry + TAIL:.4e} 0 {MAX_STEP:.4e}", "rusage all",
               "wrdata clock.txt v(clk_out)"]
    text = loopbench.deck("", includes, params, body, control, fixture=FIXTURE)
    return "* weymark-pll clock bench, wake and entry" + text[text.index("\n"):]


def run_phases(folder, includes, vdd, shifts, nodeset=None):
    """Each (phase, shift) run in its own folder, TOGETHER at a time; returns the runs' pulses and CPU
    seconds."""
    found, seconds = [], []
    for first in range(0, len(shifts), TOGETHER):
        runs = []
        for phase, shift in shifts[first:first + TOGETHER]:
            run_folder = folder / f"phase{phase}"
            run_folder.mkdir(parents=True, exist_ok=True)
            path = run_folder / "clock.sp"
            path.write_text(clock_deck(includes, vdd, shift))
            if nodeset is not None:
                loopbench.include_nodeset(path, nodeset)
            runs.append((path, run_folder / "clock.log"))
        seconds += [cpu for _, cpu in loopbench.run_together(runs)]
        for path, _ in runs:
            table = measure.read_table(path.parent / "clock.txt")
            found.append(clock.pulses(table["time"], table["v(clk_out)"], vdd))
    return found, seconds


def main():
    env = environment()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    loopbench.set_corner_temperature(env["temp"])
    loopbench.RETRY_STEPS = RETRY_STEPS
    includes = [env["header"], env["netlist"]]
    vdd = env["vdd"]

    # The first phase's run gives the period that steps the others. Below 0 C its walk down in
    # temperature is the start of every run, because the enable edges leave the operating point alone.
    first, seconds = run_phases(folder, includes, vdd, [(0, 0.0)])
    period = first[0].period_s
    nodeset = None
    if env["temp"] < 0:
        nodeset = folder / "phase0" / f"clock{oppoint.NODESET}"
        if not nodeset.exists():
            raise measure.MeasureError(f"no walked operating point in {nodeset}")
    shifts = [(phase, phase * period / PHASES) for phase in range(1, PHASES)]
    rest, more = run_phases(folder, includes, vdd, shifts, nodeset)
    found, seconds = first + rest, seconds + more

    # delays from the middle of each enable source's edge
    opened, closed = [], []
    for run, (_, shift) in zip(found, [(0, 0.0)] + shifts):
        lsen_on, entry = enable_edges(shift)
        opened.append(run.first_s - lsen_on - EDGE / 2)
        closed.append(run.last_s - entry - EDGE / 2)

    shortest, short_phase = clock.worst([run.shortest for run in found])
    excursion, high_phase = clock.worst([run.excursion for run in found], highest=True)
    show("period_ps", period * 1e12)
    show("min_pulse_pct", shortest * 100)
    show("min_pulse_phase_deg", short_phase * 360 / PHASES)
    show("min_wake_pct", min(run.wake for run in found) * 100)
    show("min_entry_pct", min(run.entry for run in found) * 100)
    show("stopped_excursion_pct", excursion * 100)
    show("excursion_phase_deg", high_phase * 360 / PHASES)
    show("first_edge_min_ns", min(opened) * 1e9)
    show("first_edge_max_ns", max(opened) * 1e9)
    show("last_edge_min_ps", min(closed) * 1e12)
    show("last_edge_max_ps", max(closed) * 1e12)
    for index, cpu in enumerate(seconds):
        show(f"cpu_phase{index}_s", cpu)
    show("cpu_s", total_cpu())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"clock: {error}", file=sys.stderr)
        sys.exit(1)
