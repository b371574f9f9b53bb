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
LOOP_FIGURES = ("band", "vctrl_preset", "lock_ppm", "power_mw", "phis_gap_ps", "settle_ns",
                "cpu_100ns_s", "cpu_lock_s")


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

    loop_log = arguments.run / "spec" / "loop" / "tt" / "command.log"
    figures = bench_figures(loop_log.read_text(), LOOP_FIGURES) if loop_log.is_file() else {}
    # In CI the loop bench stops after its band search, and then there is no loop run to show.
    if {"lock_ppm", "power_mw"} & set(figures):
        lines += ["", "The typical-corner loop run of the same sign-off (schematic):", "",
                  "| Figure | Value |", "|---|---|"] + [f"| {name} | {figures[name]} |" for name in LOOP_FIGURES if name in figures]

    text = arguments.readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"{arguments.readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    arguments.readme.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
