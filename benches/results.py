#!/usr/bin/env python3
"""Writes the README's results table from a finished signoff run."""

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
            runs[corner] = bench_figures((folder / "command.log").read_text(), LOOP_FIGURES)
            lock_run = folder / "lock_run.txt"
            runs[corner]["lock run"] = lock_run.read_text().strip() if lock_run.is_file() else "none"
    if runs:
        corners = list(runs)
        lines += ["", "The loop bench's runs in the same sign-off (schematic), one column a corner:", "",
                  "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for name in ("lock run", *LOOP_FIGURES):
            if any(name in runs[corner] for corner in corners):
                lines.append(f"| {name} | " + " | ".join(runs[corner].get(name, "") for corner in corners) + " |")

    text = arguments.readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"{arguments.readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    arguments.readme.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
