#!/usr/bin/env python3
"""Prints each bench run's wall time and CPU from a finished signoff run, beside the bench's time-out."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

# The bench's last CPU figure; the loop bench prints its total under its own name.
CPU = re.compile(r"(?m)^(?:cpu_s|cpu_total_s) = (\S+)$")


def timeouts(config):
    """Each bench's minutes from the configuration."""
    try:
        benches = tomllib.loads(Path(config).read_text())["bench"]
        return {bench["name"]: float(bench["minutes"]) for bench in benches}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{config}: no bench time-outs ({error})") from None


def run_times(folder):
    """Wall seconds from the command's start to its log's last write, and the CPU that it printed."""
    start, log = folder / "command.log.cmd", folder / "command.log"
    if not start.is_file() or not log.is_file():
        raise ValueError(f"{folder}: no command log")
    wall = log.stat().st_mtime - start.stat().st_mtime
    found = CPU.findall(log.read_text(errors="replace"))
    try:
        cpu = float(found[-1]) if found else None
    except ValueError:
        raise ValueError(f"{folder}: CPU figure {found[-1]!r} is not a number") from None
    return wall, cpu


def report(run, config):
    """One line a bench run and a line for each bench's longest, as text lines."""
    limits = timeouts(config)
    spec = Path(run) / "spec"
    folders = sorted(path for path in spec.glob("*/*") if path.is_dir()) if spec.is_dir() else []
    if not folders:
        raise ValueError(f"{run}: no bench runs")
    lines = [f"{'bench':10} {'run':24} {'wall_s':>8} {'cpu_s':>9}"]
    longest = {}
    for folder in folders:
        bench = folder.parent.name
        wall, cpu = run_times(folder)
        longest[bench] = max(longest.get(bench, 0.0), wall)
        cpu_text = f"{cpu:9.0f}" if cpu is not None else f"{'none':>9}"
        lines.append(f"{bench:10} {folder.name:24} {wall:8.0f} {cpu_text}")
    for bench, wall in sorted(longest.items()):
        if bench not in limits:
            raise ValueError(f"bench {bench} has no time-out in {config}")
        minutes = limits[bench]
        verdict = "at least twice" if minutes * 60 >= 2 * wall else "UNDER twice"
        lines.append(f"{bench}: longest run {wall / 60:.1f} min of wall against a time-out of {minutes:g} min, "
                     f"{verdict} the wall")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the signoff output folder, e.g. build/signoff/weymark")
    parser.add_argument("--config", type=Path, default=Path("signoff/weymark.toml"))
    arguments = parser.parse_args()
    try:
        print("\n".join(report(arguments.run, arguments.config)))
    except ValueError as error:
        print(f"times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
