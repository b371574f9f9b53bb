#!/usr/bin/env python3
"""Preset bench: vctrl driven to each ladder level through the preset switch within the sequencer's wait."""

import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weymark.measure import MeasureError, check_log, read_table  # noqa: E402
from weymark.standby import settling_time, value_at, worst_signed  # noqa: E402

F_REF = 250e6
PRESET_WAIT = 512
TOLERANCE = 1e-3
PRESET_AT = 20e-9
STOP_AFTER = 50e-9

# Each level starts from the window end farther away, or from vlo for the middle.
# The level is read from the ladder's own tap, so a wrong select shows as an error.
LEVELS = (
    ("middle", (0, 0), 0.486, "v(xbias.vmid)"),
    ("vlo", (1, 0), 0.6, "v(vlo)"),
    ("vhi", (0, 1), 0.486, "v(vhi)"),
)

FIXTURE = Path(__file__).resolve().parent / "preset_fixture.sp"

DECK = """\
* preset bench
.include {header}
.include {netlist}
.include {fixture}

* Backward Euler, because trap stalls on the preset edge at ss_hot with the sampler closed.
.options method=trap maxord=1
.control
set wr_singlescale
set wr_vecnames
{runs}
quit
.endc
.end
"""

RUN = """\
alterparam vstart={{{start}*vdd}}
alterparam sel0={sel0}
alterparam sel1={sel1}
alterparam tpreset={preset_at}
reset
tran 1p {stop} 0 0.5n
wrdata {table} v(vctrl) {probe} i(vdd)
destroy all
"""


def fail(message):
    print(f"preset: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"environment not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    wait_end = PRESET_AT + PRESET_WAIT / F_REF

    runs = ""
    for name, (sel0, sel1), start, probe in LEVELS:
        runs += RUN.format(start=start, sel0=sel0, sel1=sel1, preset_at=f"{PRESET_AT:.4e}",
                           stop=f"{wait_end + STOP_AFTER:.4e}", table=f"preset_{name}.txt", probe=probe)
    deck = folder / "preset.sp"
    deck.write_text(DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                fixture=FIXTURE, runs=runs))

    log = folder / "preset.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    try:
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited with {result.returncode}")
        check_log(log.read_text(errors="replace"))

        errors, settles, currents = {}, {}, {}
        for name, _, _, probe in LEVELS:
            data = read_table(folder / f"preset_{name}.txt")
            time, vctrl, level = data["time"], data["v(vctrl)"], data[probe]
            errors[name] = (value_at(time, vctrl, wait_end, "vctrl")
                            - value_at(time, level, wait_end, "level")) * 1e3
            settles[name] = settling_time(time, vctrl, level, TOLERANCE, PRESET_AT, wait_end + STOP_AFTER,
                                          "vctrl")
            currents[name] = -value_at(time, data["i(vdd)"], wait_end, "supply current") * 1e6
        worst_name, worst = worst_signed(errors)
    except MeasureError as err:
        fail(str(err))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    for name, _, _, _ in LEVELS:
        print(f"preset_{name}_err_mv = {errors[name]:.4f}")
        if settles[name] is None:
            print(f"preset: vctrl is not within 1 mV of {name} by the end of the run", file=sys.stderr)
        else:
            print(f"preset_{name}_settle_ns = {settles[name] * 1e9:.1f}")
        print(f"preset_{name}_idd_ua = {currents[name]:.1f}")
    print(f"preset_worst_level = {[name for name, _, _, _ in LEVELS].index(worst_name)}")
    print(f"preset_err_mv = {abs(worst):.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
