#!/usr/bin/env python3
"""Closed loop on transistors at N = 22, started from the corner's preset band and vctrl."""

import os
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from weymark import loopbench, measure  # noqa: E402

# Past this the specification allows the two-run form, kept here as WEYMARK_LOOP_FORM=split.
FULL_RUN_LIMIT_S = 1800


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                os.environ.get("SIGNOFF_CORNER", "unnamed"), os.environ.get("WEYMARK_LOOP_FORM", "full"))
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"signoff environment incomplete: {error}") from None


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def full_form(folder, includes, vdd, start, cosim):
    figures, cpu_lock, cpu_first = loopbench.run_lock(folder, includes, vdd, start, cosim=cosim)
    loopbench.write_transient(folder / "lock_transient.csv", figures.rows)
    (folder / "lock_run.txt").write_text("whole transistor deck\n")
    show("phase_step_ps", figures.first_phase_ps)
    show("settle_ns", figures.settle_ns)
    show("lock_ppm", figures.lock_ppm)
    show("power_mw", figures.power_mw)
    show("phis_gap_ps", figures.phis_gap_ps)
    show("cpu_100ns_s", cpu_first)
    show("cpu_lock_s", cpu_lock)


def two_run_form(folder, includes, vdd, start, cosim, netlist):
    print("loop: lock_ppm and settle_ns come from the settling run with behavioural oscillator and divider, "
          "power_mw, phis_gap_ps, count_ok and correction_ok from ten cycles on transistors started in lock",
          flush=True)

    # settling run, the oscillator fitted to this corner's open-loop runs
    cells = loopbench.behavioural_netlist(folder, netlist, start)
    behavioural = [includes[0], cells, *includes[2:]]
    found, cpu_fit = loopbench.run_sweeps(folder, "fit", behavioural, vdd,
                                          [(start.band, (start.vctrl, start.vctrl + 0.01))], cosim)
    at_lock = found[start.band][0]
    show("fit_error_ppm", (at_lock.f_ghz * 1e9 / loopbench.F_TARGET - 1) * 1e6)
    show("cpu_fit_s", cpu_fit)
    settling = loopbench.Start(start.band, start.vctrl, at_lock.first_div_s, at_lock.refd_delay_s,
                               icp_code=start.icp_code)
    figures, cpu_settling, _ = loopbench.run_lock(folder, behavioural, vdd, settling, cosim=cosim)
    loopbench.write_transient(folder / "lock_transient.csv", figures.rows)
    (folder / "lock_run.txt").write_text("settling run, behavioural oscillator and divider\n")
    show("phase_step_ps", figures.first_phase_ps)
    show("settle_ns", figures.settle_ns)
    show("lock_ppm", figures.lock_ppm)
    show("cpu_settling_s", cpu_settling)

    # ten cycles on transistors
    short, cpu_short, cpu_100ns = loopbench.run_short(folder, includes, vdd, start, cosim=cosim)
    show("short_phase_first_ps", short.first_phase_ps)
    show("short_phase_last_ps", short.last_phase_ps)
    show("short_vctrl_step_mv", short.vctrl_step_mv)
    show("count_ok", int(short.count_ok))
    show("correction_ok", int(short.correction_ok))
    show("power_mw", short.power_mw)
    show("phis_gap_ps", short.phis_gap_ps)
    show("cpu_short_s", cpu_short)
    print("loop: cpu_100ns_s is the short run's transient time scaled to 100 ns", flush=True)
    show("cpu_100ns_s", cpu_100ns)
    if not (short.count_ok and short.correction_ok):
        raise measure.MeasureError("the transistor cycles show a wrong count or a correction of the wrong sign")


def main():
    folder, vdd, header, netlist, corner, form = environment()
    if form not in ("auto", "full", "split"):
        raise measure.MeasureError(f"WEYMARK_LOOP_FORM must be auto, full or split, not {form}")
    folder.mkdir(parents=True, exist_ok=True)
    includes = [header, netlist, REPO / "spice" / "div.sp", REPO / "spice" / "pll.sp"]
    image = loopbench.build_cosim(REPO, folder)
    cosim = loopbench.cosim_lines(image, vdd) if image else None
    print(f"loop: corner {corner}, modulus from {'the co-simulated modulator' if cosim else 'fixed ties'}", flush=True)

    # band and preset from short open-loop runs
    start, seconds = loopbench.search_band(folder, includes, vdd, cosim)
    show("band", start.band)
    show("vctrl_preset", start.vctrl, 5)
    for name, value in start.extra.items():
        show(name, value)
    for name, value in seconds.items():
        show(name, value)

    # The open-loop runs give the CPU time of a simulated nanosecond of the whole deck.
    per_ns = seconds["cpu_search1_s"] / (3 * loopbench.STOP_OPEN * 1e9)
    projected = per_ns * loopbench.lock_length(start) * 1e9
    show("cpu_lock_projected_s", projected)
    if projected > FULL_RUN_LIMIT_S:
        print("loop: the whole transistor run is projected over 30 minutes of CPU", flush=True)
    if form == "full" or form == "auto" and projected <= FULL_RUN_LIMIT_S:
        full_form(folder, includes, vdd, start, cosim)
    else:
        two_run_form(folder, includes, vdd, start, cosim, netlist)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
