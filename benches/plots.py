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
    upper.set_title("Lock at N = 22 after a 50 ps reference step", fontsize=10)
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


def cold_start_plot(trace, params, target, label=None):
    rows = read_rows(trace, ("time_us", "band", "preset", "vctrl_v", "lock"))
    time = [row["time_us"] for row in rows]
    bands = [row["band"] for row in rows]

    limits = {}
    for line in Path(params).read_text().splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2 and fields[0] in ("vlo", "vhi"):
            limits[fields[0]] = float(fields[1])
    if len(limits) != 2:
        raise ValueError(f"{params}: no vlo or vhi")

    figure, (upper, middle, lower) = plt.subplots(3, 1, sharex=True, figsize=(6, 5),
                                                  gridspec_kw={"height_ratios": (1, 2, 0.7)})
    upper.step(time, bands, where="post", linewidth=1)
    upper.set_ylim(min(bands) - 0.5, max(bands) + 0.5)
    upper.set_yticks(range(int(min(bands)), int(max(bands)) + 1))
    upper.set_ylabel("band")
    upper.set_title("Cold start from the start request, model", fontsize=10)

    # preset spans
    start = None
    span_label = "preset"
    for row in rows + [{"time_us": time[-1], "preset": 0}]:
        if row["preset"] and start is None:
            start = row["time_us"]
        elif not row["preset"] and start is not None:
            middle.axvspan(start, row["time_us"], color="0.9", zorder=0, label=span_label)
            start = None
            span_label = None
    middle.plot(time, [row["vctrl_v"] * 1e3 for row in rows], linewidth=1, label="vctrl")
    for name, value in limits.items():
        middle.axhline(value * 1e3, color="0.4", linestyle="--", linewidth=0.8)
        middle.text(1.01, value * 1e3, name, transform=middle.get_yaxis_transform(), va="center", fontsize=7)
    middle.set_ylabel("vctrl (mV)")
    middle.legend(fontsize=7, loc="lower right")

    lower.step(time, [row["lock"] for row in rows], where="post", linewidth=1)
    lower.set_ylim(-0.2, 1.2)
    lower.set_yticks((0, 1), ("low", "high"))
    lower.set_ylabel("lock")
    lower.set_xlabel("time (us)")
    for axes in (upper, middle, lower):
        axes.grid(alpha=0.3)
    caption = f"cold_trace_tb, real-number model, {run_name(params)}"
    figure.text(0.01, 0.01, f"{caption}, {label}" if label else caption, fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=100)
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
