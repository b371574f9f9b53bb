#!/usr/bin/env python3
"""Writes the README's results table, and the datasheet's loop, regulator and output tables, from a finished signoff run."""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
LOOP_CORNERS = ("tt", "ss_hot", "ff_cold")
LOOP_FIGURES = ("band", "icp_code", "kvco_lock_ghz_per_v", "free_drift_ppm", "start_uncertainty_ppm",
                "still_first_error_ppm", "start_error_ps", "settle_ns", "lock_ppm", "counted_trend_ppm",
                "refd_spread_ps", "count_ok", "correction_ok", "agreement_pct", "power_mw", "max_step_ps",
                "cpu_op_s", "cpu_per_ns_s", "cpu_lock_s", "cpu_still_s", "cpu_total_s")

DATASHEET_BEGIN = ".. loop table begin (written by benches/results.py from a signoff run)"
DATASHEET_END = ".. loop table end"
# The datasheet's rows: a label and the loop bench's figures that fill its cells, joined by commas.
DATASHEET_ROWS = (
    ("Band, pump code (the logic's rules)", ("band", "icp_code")),
    ("Kvco at the lock point, GHz/V", ("kvco_lock_ghz_per_v",)),
    ("Icp up, uA, and down minus up, percent", ("icp_ua", "icp_mismatch_pct")),
    ("Ring's change from the reference period before the one read to the one read, ppm",
     ("free_drift_ppm",)),
    ("Start uncertainty that the bench states, ppm", ("start_uncertainty_ppm",)),
    ("Run without the step: error at its first edge pair, ppm", ("still_first_error_ppm",)),
    ("Start error of the first div edge, ps (step excluded)", ("start_error_ps",)),
    ("Settling predicted by the model, run's allowance, cycles",
     ("settle_predicted_cycles", "settle_run_cycles")),
    ("Last cycle outside 100 ppm, ns", ("settle_ns",)),
    ("lock_ppm, worst over the last 40 cycles (limit 100)", ("lock_ppm",)),
    ("Mean error of the first half of the 40 counted cycles minus the second, ppm", ("counted_trend_ppm",)),
    ("refd's period spread and rms over the counted cycles, ps", ("refd_spread_ps", "refd_rms_ps")),
    ("count_ok, correction_ok", ("count_ok", "correction_ok")),
    ("agreement_pct, cycles 5 to 28 (limit 20)", ("agreement_pct",)),
    ("C1 doubled in the model reads, percent", ("c1_doubled_pct",)),
    ("start_kick_mv", ("start_kick_mv",)),
    ("power_mw, last 40 cycles", ("power_mw",)),
    ("Maximum step that the runs ended at, ps", ("max_step_ps",)),
    ("CPU of the operating point, s (below 0 C with the walk)", ("cpu_op_s",)),
    ("CPU a simulated ns in the release run, s", ("cpu_per_ns_s",)),
    ("CPU of the whole run with the step, s, and its simulated ns", ("cpu_lock_s", "lock_run_ns")),
    ("CPU of the run without the step, s, and its simulated ns", ("cpu_still_s", "still_run_ns")),
    ("CPU of the bench at the corner, s", ("cpu_total_s",)),
)


REGULATOR_BEGIN = ".. regulator table begin (written by benches/results.py from a signoff run)"
REGULATOR_END = ".. regulator table end"
# (bench, folder suffix) for each column group, and the rows: a label, the bench and its figures.
REGULATOR_COLUMNS = (("", "wire loads as drawn"), ("_cwire_3e-16", "wire loads doubled"))
REGULATOR_ROWS = (
    ("Band, pump code and vctrl at the lock point, V", "reg", ("band", "icp_code", "vctrl_lock")),
    ("Kvco, GHz/V, and Icp, uA, that the loop equations take", "reg", ("kvco_ghz_per_v", "icp_ua")),
    ("Noise referred to vctrl at 10 kHz, 1, 10 and 100 MHz, nV/rtHz", "reg",
     ("noise_10khz_nv", "noise_1mhz_nv", "noise_10mhz_nv", "noise_100mhz_nv")),
    ("reg_jitter_ps through the loop, 10 kHz to 125 MHz (estimate; row at tt, limit 1.0)", "reg", ("reg_jitter_ps",)),
    ("vctrl-to-vreg pole, MHz (limit 100), and 1 where fitted, 0 where the lowest pole that settles as fast",
     "reg", ("reg_pole_mhz", "reg_pole_fitted")),
    ("vreg for a 10 mV, 50 MHz rail sine (ac), mV, and the rejection, dB", "reg", ("rail_vreg_mv", "rail_rejection_db")),
    ("restart_ppm from 8 ns after a restart (limit 100)", "reg", ("restart_ppm",)),
    ("vreg stopped and running, mV", "reg", ("vreg_stopped_mv", "vreg_running_mv")),
    ("Ring's current, uA, at the lock point", "reg", ("ring_current_ua",)),
    ("reg_start_us, from en's rise until vreg stays within 1 mV (limit 2.0)", "reg", ("reg_start_us",)),
    ("pj_pp_ps, supply jitter after the loop (limit 12)", "supply", ("pj_pp_ps",)),
    ("Time-interval error's 50 MHz part open loop, ps pp, and the loop's \\|1 - H\\|", "supply",
     ("tie_pp_ps", "one_minus_h")),
    ("vreg's 50 MHz part in the supply run, mV", "supply", ("vreg_mv",)),
    ("vctrl's 50 MHz part in the supply run, uV", "supply", ("vctrl_uv",)),
    ("CPU of the reg and supply benches, s", None, ("reg:cpu_s", "supply:cpu_s")),
)

OUTPUT_BEGIN = ".. output table begin (written by benches/results.py from a signoff run)"
OUTPUT_END = ".. output table end"
OUTPUT_ROWS = (
    ("Running period of clk_out, ps", "clock", ("period_ps",)),
    ("min_pulse_pct, shortest high or low time around an enable or a disable, percent of the period (limit 40)",
     "clock", ("min_pulse_pct",)),
    ("The same at the wake and at the entry alone, percent", "clock", ("min_wake_pct", "min_entry_pct")),
    ("stopped_excursion_pct, largest excursion of the stopped output, percent of vdd (limit 10)", "clock",
     ("stopped_excursion_pct",)),
    ("First output edge after lsen rises, earliest and latest over the phases, ns", "clock",
     ("first_edge_min_ns", "first_edge_max_ns")),
    ("Last output edge after stop rises, earliest and latest over the phases, ps", "clock",
     ("last_edge_min_ps", "last_edge_max_ps")),
    ("Supply current in standby, mA, and power, mW", "standby", ("standby_current_ma", "standby_power_mw")),
    ("CPU of the clock bench, s", "clock", ("cpu_s",)),
    ("phis_closures, rising edges of phis while hold is high over the first ten reference cycles, worst of "
     "nominal and eight seeds (limit 0)", "standby", ("phis_closures",)),
    ("drift_mv, vctrl's drift over 10 us with the reference stopped low, worst sample (limit 0.3)", "standby",
     ("drift_mv",)),
    ("cs_offset_mv, Cs minus vctrl after the 10 us, worst sample (limit 5)", "standby", ("cs_offset_mv",)),
    ("CPU of the standby bench's samples, failed tries and walks included, and of its whole-IP supply deck, s", "standby",
     ("cpu_s", "cpu_standby_supply_s")),
)


def figure_table(runs, rows, caption, what):
    """An RST list-table, one column a corner; a figure that a corner's log lacks fails."""
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in runs]
    for label, names in rows:
        lines.append(f"   * - {label}")
        for corner, figures in runs.items():
            missing = [name for name in names if name not in figures]
            if missing:
                raise ValueError(f"the {what} log at {corner} has no {', '.join(missing)}")
            lines.append("     - " + ", ".join(figures[name] for name in names))
    return lines


def datasheet_table(runs, run):
    """The datasheet's loop table as RST lines; a figure that a corner's log lacks fails."""
    return figure_table(runs, DATASHEET_ROWS, f"Loop bench in {run} (schematic, transistor-level, whole runs)",
                        "loop bench's")


def corner_figures(folder, rows, suffix=""):
    """{corner: {"bench:name": value}} for the rows' figures, from each bench's log at each corner."""
    wanted = {}
    for _, bench, names in rows:
        for name in names:
            owner, _, plain = name.rpartition(":")
            wanted.setdefault(owner or bench, set()).add(plain)
    runs = {}
    for corner in LOOP_CORNERS:
        figures = {}
        for bench, names in wanted.items():
            log = folder / "spec" / bench / f"{corner}{suffix}" / "command.log"
            if not log.is_file():
                raise ValueError(f"the run has no {bench} log at {corner}{suffix}")
            figures |= {f"{bench}:{name}": value for name, value in bench_figures(log.read_text(), names).items()}
        runs[corner] = figures
    return runs


def bench_rows(rows):
    """The rows as (label, names), each name qualified by its bench."""
    return [(label, tuple(name if ":" in name else f"{bench}:{name}" for name in names)) for label, bench, names in rows]


def regulator_tables(folder, run):
    """The datasheet's regulator and supply tables, one for each wire load, from the reg and supply logs."""
    lines = []
    for suffix, wires in REGULATOR_COLUMNS:
        if lines:
            lines.append("")
        lines += figure_table(corner_figures(folder, REGULATOR_ROWS, suffix), bench_rows(REGULATOR_ROWS),
                              f"Regulator and supply benches, {wires}, in {run} (schematic)", "reg or supply bench's")
    return lines


def output_table(folder, run):
    """The datasheet's output clock and standby table, from the clock and standby logs."""
    return figure_table(corner_figures(folder, OUTPUT_ROWS), bench_rows(OUTPUT_ROWS),
                        f"Output clock and standby benches in {run} (schematic)", "clock or standby bench's")


def replace_between(text, begin, end, lines, where, gap="\n\n"):
    """text with what lies between its markers replaced by lines, gap on either side."""
    if begin not in text or end not in text:
        raise ValueError(f"{where} has no markers {begin!r} and {end!r}")
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    return head + begin + gap + "\n".join(lines) + gap + end + tail


def spec_rows(table_text):
    """The rows of signoff's spec/table.md, as lists of cells."""
    rows = [line.strip().strip("|").split("|") for line in table_text.splitlines() if line.startswith("|")]
    if len(rows) < 3 or [cell.strip() for cell in rows[0]][:2] != ["Row", "Limit"]:
        raise ValueError("spec/table.md has no results table")
    return [[cell.strip() for cell in row] for row in rows[2:]]


def bench_figures(log_text, names):
    """The last 'name = number' of each name in a bench's command log."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log_text):
        if name in names:
            found[name] = value
    return found


def table(rows, run):
    lines = [f"Figures from {run}. Each row's text says where its figure comes from: rows marked "
             "transistors come from transistor-level simulation of the hand-written netlists, rows marked "
             "model from the model fitted at the same corner, and no figure comes from an extracted layout.", "",
             "| Row | Limit | Worst | Unit | Where | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        about, limit, worst, unit, where, *_, status = row
        lines.append(f"| {about} | {limit} | {worst} | {unit} | {where} | {status} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the signoff output folder, e.g. build/signoff/weymark")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.rst"))
    arguments = parser.parse_args()

    rows = spec_rows((arguments.run / "spec" / "table.md").read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    stamp = datetime.date.today().isoformat()
    verdict = ""
    report = arguments.run / "report.json"
    if report.is_file():
        verdict = re.search(r'"verdict":\s*"([^"]*)"', report.read_text())[1]
    run = f"`signoff run signoff/weymark.toml` on commit {commit or 'unknown'}, {stamp}" + (f", verdict {verdict}" if verdict else "")
    lines = table(rows, run)

    if any(row[-1].startswith("not measured") for row in rows):
        lines += ["", "A row that was not measured at every corner shows no figure here. The datasheet gives "
                  "the figures of the corners that ran, each with the run that made it."]

    runs = {}
    for corner in LOOP_CORNERS:
        folder = arguments.run / "spec" / "loop" / corner
        if (folder / "command.log").is_file():
            runs[corner] = bench_figures((folder / "command.log").read_text(),
                                         {name for _, names in DATASHEET_ROWS for name in names} | set(LOOP_FIGURES))
            lock_run = folder / "lock_run.txt"
            runs[corner]["lock run"] = lock_run.read_text().strip() if lock_run.is_file() else "none"
    if runs:
        corners = list(runs)
        lines += ["", "The loop bench's runs in the same sign-off (schematic), one column a corner:", "",
                  "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for name in ("lock run", *LOOP_FIGURES):
            if any(name in runs[corner] for corner in corners):
                lines.append(f"| {name} | " + " | ".join(runs[corner].get(name, "") for corner in corners) + " |")

    if list(runs) != list(LOOP_CORNERS):
        sys.exit(f"the run has loop logs at {', '.join(runs) or 'no corner'}, not at every corner")
    datasheet_run = f"the sign-off run on commit {commit or 'unknown'}, {stamp}"
    try:
        readme = replace_between(arguments.readme.read_text(), BEGIN, END, lines, arguments.readme, gap="\n")
        datasheet = replace_between(arguments.datasheet.read_text(), DATASHEET_BEGIN, DATASHEET_END,
                                    datasheet_table(runs, datasheet_run), arguments.datasheet)
        datasheet = replace_between(datasheet, REGULATOR_BEGIN, REGULATOR_END,
                                    regulator_tables(arguments.run, datasheet_run), arguments.datasheet)
        datasheet = replace_between(datasheet, OUTPUT_BEGIN, OUTPUT_END, output_table(arguments.run, datasheet_run),
                                    arguments.datasheet)
    except ValueError as error:
        sys.exit(str(error))
    arguments.readme.write_text(readme)
    arguments.datasheet.write_text(datasheet)
    return 0


if __name__ == "__main__":
    sys.exit(main())
