#!/usr/bin/env python3
"""Hold bench: a band calibrated at one end of the temperature range must keep lock at the other."""

import csv
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weymark.hold import LINEAR_BEYOND_V, hold_case, level_frequencies, side_needed, worst  # noqa: E402
from weymark.measure import MeasureError, signoff_environment, check_log, read_table  # noqa: E402
from weymark.ring import BANDS  # noqa: E402

F_REF_GHZ = 0.25
MODULI = range(20, 25)
COLD, HOT = -40, 125
DIRECTIONS = (("cold_to_hot", COLD, HOT), ("hot_to_cold", HOT, COLD))

# Points past the window, out to the end of the linear range. Beyond that the
# ring at the slow corner may run too slowly to read, so a target out there is
# found by extending the last segment, which still gives the right sign.
OUTSIDE_V = (LINEAR_BEYOND_V / 2, LINEAR_BEYOND_V)

# Every run climbs through its vctrl levels, because the regulator only sinks its output through the
# ring's load and takes several ns to settle a step down. Each level is read from the moment vreg has
# settled to its end. vreg settled at most 2.3 ns after the restart in every window run of the bench
# at tt on 1c5504e, whose first level was 12 ns, and at most 2.6 ns in CI's ring runs on 3e7a9c1 at
# every corner, so the first level is 6 ns.
RESTART = 65e-12
FIRST_LEVEL = 6e-9
LEVEL = 9e-9
EDGE = 20e-12

# The ring's frequency moves about 1.5 times vreg's relative change, so vreg within 1e-4 of its
# final value leaves at most 0.015 % on the ring where a read starts, about 0.04 mV of vctrl
# against margins read to a tenth of a mV. vreg must get there within the first four fifths of its
# level, about 4.7 ns after the restart and 7.2 ns after a step, or the run fails.
READ_FRACTION = 1e-4

FIXTURE = Path(__file__).resolve().parent / "ring_fixture.sp"

# Each extreme's bands are split over two decks that run side by side. With one deck an extreme
# and its runs in series the bench took 17 minutes of wall at tt, near its time-out on a loaded machine.
DECKS_PER_EXTREME = 2

DECK = """\
* hold bench, {title}
.include {header}
.temp {temp}
.include {netlist}
.param b0=0 b1=0 b2=0 b3=0 {levels}

* vctrl through a source impedance
Vctrl ctrlsrc 0 pwl({staircase})
.include {fixture}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(div) v(vreg)
{runs}
quit
.endc
.end
"""

RUN = """\
{levels}
alterparam b0={b0}
alterparam b1={b1}
alterparam b2={b2}
alterparam b3={b3}
reset
tran 1p {stop} 0 3p
wrdata {table} v(div) v(vreg)
destroy all
"""

TEMPERATURE = re.compile(r"Doing analysis at TEMP\s*=\s*([-+.\deE]+)")


def fail(message):
    print(f"hold: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        return signoff_environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
    except MeasureError as error:
        fail(str(error))


def label(temp):
    return "cold" if temp == COLD else "hot"


def level_ends(count):
    """End time of each level."""
    return [FIRST_LEVEL + LEVEL * index for index in range(count)]


def level_spans(count):
    """Each level's span, from the restart or the end of the step before it."""
    ends = level_ends(count)
    return list(zip([RESTART] + [end + EDGE for end in ends[:-1]], ends))


def staircase(count):
    """PWL points through the level parameters l1 to l<count>."""
    points = ["0 {l1}"]
    for index, end in enumerate(level_ends(count)[:-1], 1):
        points.append(f"{end:.4e} {{l{index}}} {end + EDGE:.4e} {{l{index + 1}}}")
    return " ".join(points)


def write_levels(folder, name, header, netlist, temp, runs):
    """Write one deck of (band, levels) runs at temp.

    The band lines are filtered far more slowly than a run lasts, so every band
    gets its own run from a fresh operating point.
    """
    count = len(runs[0][1])
    if any(len(levels) != count for _, levels in runs):
        raise MeasureError(f"{name}: runs differ in their number of levels")
    ends = level_ends(count)

    body = ""
    for index, (band, levels) in enumerate(runs):
        values = "\n".join(f"alterparam l{number}={level:.5f}"
                           for number, level in enumerate(levels, 1))
        bits = {f"b{bit}": (band >> bit) & 1 for bit in range(4)}
        body += RUN.format(levels=values, stop=f"{ends[-1]:.4e}", table=f"{name}_{index:02d}.txt",
                           **bits)
    defaults = " ".join(f"l{number}=0" for number in range(1, count + 1))
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(fixture=FIXTURE, title=name, header=header, netlist=netlist, temp=temp,
                                levels=defaults, staircase=staircase(count), runs=body))
    return deck


def read_levels(folder, name, temp, runs, vdd, returncode):
    """Check one finished deck and return each run's frequencies."""
    deck = folder / f"{name}.sp"
    text = (folder / f"{name}.log").read_text(errors="replace")
    if returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {returncode}")
    check_log(text)

    # The corner header sets its own .temp, so make sure ours is the one used.
    used = [float(value) for value in TEMPERATURE.findall(text)]
    if len(used) != len(runs) or any(abs(value - temp) > 1e-6 for value in used):
        raise MeasureError(f"{deck.name}: simulated at {used} C, expected {temp} C")

    count = len(runs[0][1])
    found = []
    for index, (band, levels) in enumerate(runs):
        data = read_table(folder / f"{name}_{index:02d}.txt")
        try:
            found.append(level_frequencies(data["time"], data["v(div)"], data["v(vreg)"], vdd / 2,
                                           level_spans(count), READ_FRACTION))
        except MeasureError as err:
            raise MeasureError(f"{deck.name}: band {band} at {', '.join(f'{level:.4f}' for level in levels)} V: "
                               f"{err}") from None
    return found


def measure(folder, header, netlist, decks, vdd, curves):
    """Simulate (name, temp, runs) decks side by side and add their frequencies to the curves.

    Each deck is one ngspice process, so the decks share the cores and the bench's wall time is
    about that of its longest deck.
    """
    started = []
    for name, temp, runs in decks:
        deck = write_levels(folder, name, header, netlist, temp, runs)
        log = open(folder / f"{name}.log", "w")
        started.append((name, temp, runs, log,
                        subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                         stderr=subprocess.STDOUT)))
    codes = []
    for *_, log, process in started:
        codes.append(process.wait())
        log.close()
    for (name, temp, runs, *_), code in zip(started, codes):
        found = read_levels(folder, name, temp, runs, vdd, code)
        for (band, levels), frequencies in zip(runs, found):
            curves[temp].setdefault(band, {}).update(zip(levels, frequencies))


def outside_levels(side, v_low, v_high):
    if side == "low":
        return tuple(v_low - step for step in reversed(OUTSIDE_V))
    return tuple(v_high + step for step in OUTSIDE_V)


def cases(curves, v_low, v_high):
    results = {}
    for n in MODULI:
        for direction, calibrated, other in DIRECTIONS:
            results[(n, direction)] = hold_case(curves[calibrated], curves[other], n * F_REF_GHZ,
                                                v_low, v_high)
    return results


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    v_low, v_high = 0.486 * vdd, 0.6 * vdd
    window = (v_low, (v_low + v_high) / 2, v_high)
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    curves = {COLD: {}, HOT: {}}

    try:
        # every band inside the window at both extremes
        decks = []
        for temp in (COLD, HOT):
            runs = [(band, window) for band in range(BANDS)]
            for part in range(DECKS_PER_EXTREME):
                decks.append((f"hold_window_{label(temp)}_{part}", temp, runs[part::DECKS_PER_EXTREME]))
        measure(folder, header, netlist, decks, vdd, curves)

        # picked bands beyond the window where the other extreme needs it
        needs = {COLD: set(), HOT: set()}
        for (n, direction), case in cases(curves, v_low, v_high).items():
            other = HOT if direction == "cold_to_hot" else COLD
            side = side_needed(curves[other][case.band], n * F_REF_GHZ)
            if side:
                needs[other].add((case.band, side))
        decks = [(f"hold_outside_{label(temp)}", temp,
                  [(band, outside_levels(side, v_low, v_high)) for band, side in sorted(needs[temp])])
                 for temp in (COLD, HOT) if needs[temp]]
        if decks:
            measure(folder, header, netlist, decks, vdd, curves)

        results = cases(curves, v_low, v_high)
        (worst_n, worst_direction), worst_case = worst(results)
    except MeasureError as err:
        fail(str(err))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    with open(folder / "hold_curves.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["temp_c", "band", "vctrl", "f_ghz"])
        for temp in (COLD, HOT):
            for band in sorted(curves[temp]):
                for level, frequency in sorted(curves[temp][band].items()):
                    writer.writerow([temp, band, f"{level:.4f}", f"{frequency:.4f}"])

    print(f"linear_low_v = {v_low - LINEAR_BEYOND_V:.4f}")
    print(f"linear_high_v = {v_high + LINEAR_BEYOND_V:.4f}")
    for (n, direction), case in results.items():
        calibrated, other = (COLD, HOT) if direction == "cold_to_hot" else (HOT, COLD)
        name = f"n{n}_{direction}"
        print(f"{name}_band = {case.band}")
        print(f"{name}_vctrl_{label(calibrated)}_v = {case.vctrl_calibrated:.4f}")
        print(f"{name}_vctrl_{label(other)}_v = {case.vctrl_other:.4f}")
        print(f"{name}_margin_mv = {case.margin_mv:.1f}")
        if case.extrapolated:
            print(f"hold: {name} extrapolated past the last measured point", file=sys.stderr)
    print(f"hold_worst_n = {worst_n}")
    print(f"hold_worst_calibrated_cold = {int(worst_direction == 'cold_to_hot')}")
    print(f"hold_margin_mv = {worst_case.margin_mv:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
