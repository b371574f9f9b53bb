#!/usr/bin/env python3
"""Ring tuning curves and the lock transient as PNGs in plots/."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

REPO = Path(__file__).resolve().parents[1]


def read_rows(path, columns):
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        missing = set(columns) - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        rows = [{name: float(row[name]) for name in columns} for row in reader]
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def run_name(folder):
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(REPO))
    except ValueError:
        return str(folder)


def ring_plot(folder, target, label=None):
    rows = read_rows(Path(folder) / "ring_curves.csv", ("band", "vctrl", "f_ghz"))
    bands = sorted({int(row["band"]) for row in rows})

    figure, axes = plt.subplots(figsize=(6, 4.2))
    for band in bands:
        points = sorted((row["vctrl"], row["f_ghz"]) for row in rows if int(row["band"]) == band)
        axes.plot(*zip(*points), marker=".", linewidth=1, label=str(band))
    axes.axhspan(5.0, 6.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning by band, transistors", fontsize=10)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="upper left")
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"ring bench, schematic, {label or run_name(folder)}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=110)
    plt.close(figure)


def lock_plot(folder, target, label=None):
    rows = read_rows(Path(folder) / "lock_transient.csv", ("time_ns", "vctrl_v", "error_ppm"))
    time = [row["time_ns"] for row in rows]

    described = Path(folder) / "lock_run.txt"
    kind = described.read_text().strip() if described.exists() else "lock run"

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.8))
    upper.plot(time, [row["vctrl_v"] * 1e3 for row in rows], linewidth=1)
    upper.set_ylabel("vctrl (mV)")
    upper.set_title(f"Lock at N = 22 from the preset, {kind}", fontsize=10)
    lower.plot(time, [row["error_ppm"] for row in rows], marker=".", markersize=3, linewidth=0.8)
    lower.axhspan(-100, 100, color="0.9", zorder=0)
    # The first cycles sit thousands of ppm out, so the axis is linear only inside 100 ppm.
    lower.set_yscale("symlog", linthresh=100)
    lower.set_ylabel("cycle error (ppm)")
    lower.set_xlabel("time (ns)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"loop bench, {kind}, schematic, {label or run_name(folder)}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=110)
    plt.close(figure)


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: python3 benches/plots.py RING_DIR LOOP_DIR [RUN_LABEL]", file=sys.stderr)
        return 2
    ring_folder, loop_folder = arguments[:2]
    label = arguments[2] if len(arguments) == 3 else None
    output = REPO / "plots"
    output.mkdir(exist_ok=True)
    try:
        ring_plot(ring_folder, output / "ring_curves.png", label)
        lock_plot(loop_folder, output / "lock_transient.png", label)
    except (OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
