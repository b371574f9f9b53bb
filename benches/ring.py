#!/usr/bin/env python3
"""Ring bench: every band at both ends of the vctrl window, regulator and level shifters included."""

import csv
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weymark.measure import MeasureError, signoff_environment, check_log, read_table  # noqa: E402
from weymark.ring import BANDS, gain_ghz_per_v, pick_band, range_figures, settled_read  # noqa: E402

TARGET_GHZ = 5.5
KVCO_STEP = 0.010

# Each run holds vctrl at a first level, restarts the ring from the clamp at 50 ps and steps vctrl
# to a second level at STEP_AT. Each level is read from the moment vreg has settled up to the step
# or the end of the run. vreg settled at most 2.6 ns after the restart and 6.8 ns after the step
# in every band of CI's ring runs on 3e7a9c1, whose levels were 12 and 10 ns, so the first level
# is 6 ns.
RESTART = 65e-12
STEP_AT = 6e-9
STOP_AT = 16e-9

# The ring's frequency moves about 1.5 times vreg's relative change, so vreg within 1e-4 of its
# final value leaves at most 0.015 % on the ring where a read starts, well under the range rows'
# 0.1 %. vreg must get there within the first four fifths of its level, about 4.7 ns after the
# restart and 8 ns after the step, or the run fails.
READ_FRACTION = 1e-4

FIXTURE = Path(__file__).resolve().parent / "ring_fixture.sp"

DECK = """\
* ring bench, {title}
.include {header}
.include {netlist}
.param vfirst=0.34 vsecond=0.42 b0=0 b1=0 b2=0 b3=0

* vctrl through a source impedance
Vctrl ctrlsrc 0 pwl(0 {{vfirst}} {step_at} {{vfirst}} {step_end} {{vsecond}})
.include {fixture}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(div) v(vreg) v(p1) i(vcore)
{runs}
quit
.endc
.end
"""

RUN = """\
alterparam vfirst={first}
alterparam vsecond={second}
alterparam b0={b0}
alterparam b1={b1}
alterparam b2={b2}
alterparam b3={b3}
reset
tran 1p {stop_at} 0 3p
wrdata {table} v(div) v(vreg) v(p1) i(vcore)
destroy all
"""


def fail(message):
    print(f"ring: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        return signoff_environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
    except MeasureError as error:
        fail(str(error))


def run_deck(folder, name, header, netlist, runs):
    """Write one deck with the given (table, first, second, band) runs and simulate it."""
    body = ""
    for table, first, second, band in runs:
        bits = {f"b{bit}": (band >> bit) & 1 for bit in range(4)}
        body += RUN.format(first=f"{first:.5f}", second=f"{second:.5f}", stop_at=STOP_AT,
                           table=folder / table, **bits)
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(fixture=FIXTURE, title=name, header=header, netlist=netlist, step_at=STEP_AT,
                                step_end=STEP_AT + 20e-12, runs=body))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}")
    check_log(text)
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def measure(folder, table, vdd):
    """Frequencies at the two levels in GHz, the table, and each level's read window."""
    data = read_table(folder / table)
    time, div, vreg = data["time"], data["v(div)"], data["v(vreg)"]
    level = vdd / 2
    windows = []
    frequencies = []
    for since, stop in ((RESTART, STEP_AT), (STEP_AT + 20e-12, STOP_AT)):
        frequency, start = settled_read(time, div, vreg, level, since, stop, READ_FRACTION, least=3)
        frequencies.append(frequency)
        windows.append((start, stop))
    return *frequencies, data, windows


def mean_between(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no samples between {start} and {stop}")
    return float(values[inside].mean())


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    v_low, v_high = 0.486 * vdd, 0.6 * vdd
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]

    try:
        # all bands, vlo then vhi
        runs = [(f"band{band:02d}.txt", v_low, v_high, band) for band in range(BANDS)]
        cpu = run_deck(folder, "ring_bands", header, netlist, runs)
        points = {}
        vreg = {}
        for table, _, _, band in runs:
            try:
                low, high, data, (first, second) = measure(folder, table, vdd)
            except MeasureError as error:
                raise MeasureError(f"band {band}: {error}") from None
            points[band] = (low, high)
            vreg[band] = (mean_between(data["time"], data["v(vreg)"], *first),
                          mean_between(data["time"], data["v(vreg)"], *second))
        figures = range_figures(points)

        # gain at the lock point
        band, vctrl = pick_band(points, v_low, v_high, TARGET_GHZ)
        lower, upper = vctrl - KVCO_STEP, vctrl + KVCO_STEP
        cpu = run_deck(folder, "ring_kvco", header, netlist, [("kvco.txt", lower, upper, band)])
        f_lower, f_upper, data, (first, _) = measure(folder, "kvco.txt", vdd)
        kvco = gain_ghz_per_v(lower, f_lower, upper, f_upper)
        current = -mean_between(data["time"], data["i(vcore)"], *first)
        vreg_lock = mean_between(data["time"], data["v(vreg)"], *first)
    except MeasureError as err:
        fail(str(err))

    with open(folder / "ring_curves.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "vctrl", "f_ghz"])
        for band_number in range(BANDS):
            writer.writerow([band_number, f"{v_low:.4f}", f"{points[band_number][0]:.4f}"])
            writer.writerow([band_number, f"{v_high:.4f}", f"{points[band_number][1]:.4f}"])
        writer.writerow([band, f"{lower:.4f}", f"{f_lower:.4f}"])
        writer.writerow([band, f"{upper:.4f}", f"{f_upper:.4f}"])

    for band_number in range(BANDS):
        low, high = points[band_number]
        print(f"band{band_number:02d}_ghz_vlo = {low:.4f}")
        print(f"band{band_number:02d}_ghz_vhi = {high:.4f}")
    print(f"vreg_vlo_band15_v = {vreg[15][0]:.4f}")
    print(f"vreg_vhi_band0_v = {vreg[0][1]:.4f}")
    print(f"f_low_ghz = {figures['f_low_ghz']:.4f}")
    print(f"f_high_ghz = {figures['f_high_ghz']:.4f}")
    print(f"overlap_pct = {figures['overlap_pct']:.2f}")
    print(f"span_over_step = {figures['span_over_step']:.3f}")
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"lock_vreg_v = {vreg_lock:.4f}")
    print(f"kvco_ghz_per_v = {kvco:.2f}")
    print(f"ring_reg_power_mw = {current * vdd * 1e3:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
