#!/usr/bin/env python3
"""Standby bench: vctrl and Cs held on transistors for 10 us, nominal and over fixed mismatch seeds, and the
whole IP's supply current in standby."""

import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weymark import loopbench, oppoint  # noqa: E402
from weymark.measure import MeasureError, signoff_environment, check_log, read_table  # noqa: E402
from weymark.standby import (ATTEMPTS, START_FAILED, nodeset_from_log, standby_supply, value_at,  # noqa: E402
                             with_mismatch, worst_signed)

SEEDS = range(1, 9)
HOLD = 10e-6

# The preset driver lets go of vctrl and the pump turns off at 20 ns. The hold is timed from
# 200 ns, once the switches' charge has spread from C2 onto C1 and Cs is back on the guard.
START = 200e-9

FIXTURE = Path(__file__).resolve().parent / "standby_fixture.sp"
SPICE = Path(__file__).resolve().parent.parent / "spice"

# The whole IP's supply in standby is read over whole reference periods from SUPPLY_FROM, once the
# filter nodes that the operating point starts at the middle tap have let go. hold rises at HOLD_AT
# as the logic raises it on entry, because with hold high from the start source stepping fails.
HOLD_AT = 2e-9
SUPPLY_FROM = 20e-9
SUPPLY_PERIODS = 8
SUPPLY_RUN = 60e-9
SUPPLY_MAX_STEP = 10e-12

# Backward Euler, as in the hold decks. At ff_cold both it and trap stopped with a time step too small
# on a ref edge at some maximum steps and not at others (10 and 2 ps against 3 ps), so a stall starts
# the deck again at the next step below. The loop chain's own retry at 1.2 ps costs several times the run.
SUPPLY_RETRY_STEPS = (5e-12, 3e-12, 2e-12, 1.5e-12)

# Backward Euler (trap with maxord=1), as in the preset bench. The control nodes sit behind 200 ohm
# on femtofarads, and after the preset's release plain trap rings on them with a sign change every
# step until some runs stop with a time step too small.

DECK = """\
* standby bench, {title}
.include {header}
.include {netlist}
.include {fixture}
{nodeset}
.options method=trap maxord=1 {options}
.control
set wr_singlescale
set wr_vecnames
alterparam pumpon={pumpon}
{start}
reset
tran 1n {stop} 0 50n
wrdata {table} v(vctrl) v(vs) v(vguard)
quit
.endc
.end
"""

TEMPERATURE = re.compile(r"Doing analysis at TEMP\s*=\s*([-+.\deE]+)")


def fail(message):
    print(f"standby: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        return signoff_environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VTSIGMA",
                                    "SIGNOFF_VDD"))
    except MeasureError as error:
        fail(str(error))


def simulate(folder, title, header, netlist, temp, nodeset=None):
    """Run one hold and return vctrl's change, Cs minus vctrl at the end in mV, and the log.

    Below 0 C a run with no nodeset first walks its own operating point down from 25 C or warmer
    (weymark.oppoint) and takes it as the nodeset. The answer is None when no way into standby gets
    through.
    """
    deck = folder / f"{title}.sp"
    table = folder / f"{title}.txt"
    log = folder / f"{title}.log"
    attempts = ATTEMPTS
    if temp < 0 and nodeset is None:
        # The walk takes ngspice's own solver and stepping with the pump off, and the run first takes
        # the same way, so that it repeats the walk's last step.
        walked = (0, "", "")
        pumpon, options, start = walked
        deck.write_text(DECK.format(title=title, header=header, netlist=netlist, fixture=FIXTURE, nodeset="",
                                    pumpon=pumpon, options=options, start=start,
                                    stop=f"{START + HOLD:.4e}", table=table.name))
        nodeset, _, temps = oppoint.step_down(deck, temp)
        attempts = (walked, *ATTEMPTS)
        print(f"standby: {title}: operating point walked down through {', '.join(f'{t:g}' for t in temps)} C",
              file=sys.stderr)
    include = f".include {nodeset}" if nodeset else ""
    for pumpon, options, start in attempts:
        deck.write_text(DECK.format(title=title, header=header, netlist=netlist, fixture=FIXTURE,
                                    nodeset=include, pumpon=pumpon, options=options, start=start,
                                    stop=f"{START + HOLD:.4e}", table=table.name))
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if not START_FAILED.search(text):
            break
        print(f"standby: {title}: failed to start or stopped with pumpon={pumpon}, options '{options}', "
              f"start '{start}' and {'the nodeset' if nodeset else 'no nodeset'}", file=sys.stderr)
    else:
        return None
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}")
    check_log(text)
    used = [float(value) for value in TEMPERATURE.findall(text)]
    if not used or any(abs(value - temp) > 1e-6 for value in used):
        raise MeasureError(f"{deck.name}: simulated at {used} C, expected {temp} C")

    data = read_table(table)
    time, vctrl, cs = data["time"], data["v(vctrl)"], data["v(vs)"]
    end = START + HOLD
    drift = value_at(time, vctrl, end, "vctrl") - value_at(time, vctrl, START, "vctrl")
    offset = value_at(time, cs, end, "Cs") - value_at(time, vctrl, end, "vctrl")
    return drift * 1e3, offset * 1e3, text


def supply_deck(env):
    """The whole IP on the loop chain's fixture as the logic leaves it in standby: en and hold high, the
    ring stopped with its shifters off, the divider and the PFD held, and the reference running.
    vctrl starts at the middle tap, near any lock point, and the ring sits in the start band."""
    vdd = float(env["SIGNOFF_VDD"])
    never = 1.0
    params = {"band": loopbench.START_BAND, "icp_code": loopbench.ICP_CODE, "vstart": loopbench.window(vdd)[1],
              "stop_release": never, "lsen_on": never, "release": never, "hold_on": 1,
              "hold_at": HOLD_AT}
    control = ["save v(ref) vdd#branch", f"tran 1p {SUPPLY_RUN:.4e} 0 {SUPPLY_MAX_STEP:.4e}", "rusage all",
               "wrdata standby_supply.txt v(ref) vdd#branch"]
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], SPICE / "div.sp", SPICE / "pll.sp"]
    return loopbench.deck("the whole IP in standby, for the standby bench's supply figure", includes, params,
                          body=[".options maxord=1"], control=control)


def supply(env, folder):
    """Current in mA, power in mW and CPU seconds of the whole IP in standby."""
    loopbench.set_corner_temperature(float(env["SIGNOFF_TEMP"]))
    deck = folder / "standby_supply.sp"
    deck.write_text(supply_deck(env))
    _, cpu = loopbench.run_ngspice(deck, folder / "standby_supply.log", retry_steps=SUPPLY_RETRY_STEPS)
    current, power = standby_supply(read_table(folder / "standby_supply.txt"), float(env["SIGNOFF_VDD"]),
                                    SUPPLY_FROM, SUPPLY_PERIODS)
    return current, power, cpu


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    temp = float(env["SIGNOFF_TEMP"])
    sigma = float(env["SIGNOFF_VTSIGMA"])

    drifts, offsets = {}, {}
    try:
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        samples = [("nominal", env["SIGNOFF_NETLIST"])]
        for seed in SEEDS:
            path = folder / f"cells_seed{seed}.spice"
            path.write_text(with_mismatch(netlist, seed, sigma))
            samples.append((f"seed{seed}", str(path)))

        # A sample whose operating point fails every way from scratch starts again from the operating
        # point of the first sample that got through. The op of this deck is fragile (at tt one
        # 0.34 mV draw on a preset switch device made every way fail), and Newton converges from a
        # few millivolts away.
        nodeset = folder / "standby_nodeset.sp"
        nodeset.unlink(missing_ok=True)
        outcomes, retry = {}, []
        for label, path in samples:
            outcomes[label] = simulate(folder, f"standby_{label}", env["SIGNOFF_HEADER"], path, temp)
            if outcomes[label] is None:
                retry.append((label, path))
            elif not nodeset.exists():
                nodeset.write_text(nodeset_from_log(outcomes[label][2]))
        for label, path in retry:
            if not nodeset.exists():
                raise MeasureError("no sample has an operating point")
            outcomes[label] = simulate(folder, f"standby_{label}", env["SIGNOFF_HEADER"], path, temp, nodeset)
            if outcomes[label] is None:
                raise MeasureError(f"standby_{label}: no way into standby got through, with or without the nodeset")
        for label, _ in samples:
            drifts[label], offsets[label], _ = outcomes[label]
        drift_label, drift = worst_signed(drifts)
        offset_label, offset = worst_signed(offsets)
    except (MeasureError, OSError) as err:
        fail(str(err))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    for label in drifts:
        print(f"drift_{label}_mv = {drifts[label]:.5f}")
        print(f"cs_offset_{label}_mv = {offsets[label]:.4f}")
    print(f"drift_worst_sample = {list(drifts).index(drift_label)}")
    print(f"drift_signed_mv = {drift:.5f}")
    print(f"drift_mv = {abs(drift):.5f}")
    print(f"drift_rate_v_per_s = {drift * 1e-3 / HOLD:.4g}")
    print(f"cs_offset_worst_sample = {list(offsets).index(offset_label)}")
    print(f"cs_offset_signed_mv = {offset:.4f}")
    print(f"cs_offset_mv = {abs(offset):.4f}")
    print(f"cpu_s = {cpu:.1f}", flush=True)

    # whole IP
    try:
        current, power, cpu_supply = supply(env, folder)
    except (MeasureError, OSError, ValueError) as err:
        fail(f"whole IP's supply: {err}")
    print(f"standby_current_ma = {current:.4f}")
    print(f"standby_power_mw = {power:.4f}")
    print(f"cpu_standby_supply_s = {cpu_supply:.1f}")


if __name__ == "__main__":
    main()
