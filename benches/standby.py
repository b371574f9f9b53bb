#!/usr/bin/env python3
"""Standby bench: the sampler's clock over the first reference cycles and vctrl and Cs held for 10 us on
transistors, nominal and over fixed mismatch seeds, and the whole IP's supply current in standby."""

import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weymark import loopbench, oppoint  # noqa: E402
from weymark.measure import MeasureError, signoff_environment, check_log, read_table  # noqa: E402
from weymark.standby import (ATTEMPTS, START_FAILED, closings_while_held, nodeset_from_log,  # noqa: E402
                             standby_supply, value_at, with_mismatch, worst_signed)

SEEDS = range(1, 9)
HOLD = 10e-6

# The preset driver lets go of vctrl and the pump turns off at 20 ns. The hold is timed from
# 200 ns, once the switches' charge has spread from C2 onto C1 and Cs is back on the guard.
START = 200e-9

# The reference runs through the clock deck, ten cycles from 1 ns, and novl's sampler clock is read
# there. It needs steps of 3 ps: at 5 and 10 ps the deck stopped with a time step too small on the
# first edges in novl. At that step 10 us would take about 10,000 CPU-s a sample, so the hold deck
# runs with the reference stopped low, the level at which novl's sample gate would close phis
# without hold.
CLOCK_RUN = 41e-9
CLOCK_MAX_STEP = 3e-12
CLOCK_FROM = 1e-9
STOPPED = 1.0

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
alterparam ref_from={ref_from}
{start}
reset
tran {tran}
wrdata {table} {vectors}
quit
.endc
.end
"""

# the two decks of a sample: reference from, transient and the vectors written
KINDS = {
    "hold": (STOPPED, f"1n {START + HOLD:.4e} 0 50n", "v(vctrl) v(vs) v(vguard)"),
    "clock": (CLOCK_FROM, f"1p {CLOCK_RUN:.4e} 0 {CLOCK_MAX_STEP:.4e}", "v(phis) v(hold)"),
}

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


def write_deck(deck, kind, header, netlist, nodeset, pumpon, options, start):
    ref_from, tran, vectors = KINDS[kind]
    deck.write_text(DECK.format(title=deck.stem, header=header, netlist=netlist, fixture=FIXTURE,
                                nodeset=f".include {nodeset}" if nodeset else "", pumpon=pumpon,
                                options=options, ref_from=ref_from, start=start, tran=tran,
                                table=f"{deck.stem}.txt", vectors=vectors))


def walk_down(folder, title, header, netlist, temp):
    """Below 0 C, the sample's operating point walked down from 25 C or warmer (weymark.oppoint), as
    a nodeset for both decks. The walk takes ngspice's own solver and stepping with the pump off, and
    each deck first takes the same way, so that it repeats the walk's last step."""
    walked = (0, "", "")
    deck = folder / f"{title}_walk.sp"
    write_deck(deck, "hold", header, netlist, None, *walked)
    nodeset, _, temps = oppoint.step_down(deck, temp)
    print(f"standby: {title}: operating point walked down through {', '.join(f'{t:g}' for t in temps)} C",
          file=sys.stderr)
    return nodeset, walked


def simulate(folder, title, kind, header, netlist, temp, nodeset=None, walked=None):
    """Run one deck of a sample and return its table and log, or None when no way into standby gets
    through."""
    deck = folder / f"{title}_{kind}.sp"
    log = deck.with_suffix(".log")
    attempts = ATTEMPTS if walked is None else (walked, *ATTEMPTS)
    for pumpon, options, start in attempts:
        write_deck(deck, kind, header, netlist, nodeset, pumpon, options, start)
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if not START_FAILED.search(text):
            break
        print(f"standby: {deck.stem}: failed to start or stopped with pumpon={pumpon}, options '{options}', "
              f"start '{start}' and {'a nodeset' if nodeset else 'no nodeset'}", file=sys.stderr)
    else:
        return None
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}")
    check_log(text)
    used = [float(value) for value in TEMPERATURE.findall(text)]
    if not used or any(abs(value - temp) > 1e-6 for value in used):
        raise MeasureError(f"{deck.name}: simulated at {used} C, expected {temp} C")
    return read_table(deck.with_suffix(".txt")), text


def hold_figures(data):
    """vctrl's change over the hold and Cs minus vctrl at its end, mV."""
    time, vctrl, cs = data["time"], data["v(vctrl)"], data["v(vs)"]
    end = START + HOLD
    drift = value_at(time, vctrl, end, "vctrl") - value_at(time, vctrl, START, "vctrl")
    offset = value_at(time, cs, end, "Cs") - value_at(time, vctrl, end, "vctrl")
    return drift * 1e3, offset * 1e3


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

    drifts, offsets, closures = {}, {}, {}
    try:
        header = env["SIGNOFF_HEADER"]
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        samples = [("nominal", env["SIGNOFF_NETLIST"])]
        for seed in SEEDS:
            path = folder / f"cells_seed{seed}.spice"
            path.write_text(with_mismatch(netlist, seed, sigma))
            samples.append((f"seed{seed}", str(path)))

        # A deck whose operating point fails every way from scratch starts again from the operating
        # point of the first sample that got through. The op of this deck is fragile (at tt one
        # 0.34 mV draw on a preset switch device made every way fail), and Newton converges from a
        # few millivolts away. Both decks start from the same state, with the reference low.
        nodeset = folder / "standby_nodeset.sp"
        nodeset.unlink(missing_ok=True)
        outcomes, retry = {}, []
        for label, path in samples:
            title = f"standby_{label}"
            walked_nodeset, walked = walk_down(folder, title, header, path, temp) if temp < 0 else (None, None)
            for kind in KINDS:
                outcomes[label, kind] = simulate(folder, title, kind, header, path, temp, walked_nodeset, walked)
                if outcomes[label, kind] is None:
                    retry.append((label, path, kind))
                elif not nodeset.exists():
                    nodeset.write_text(nodeset_from_log(outcomes[label, kind][1]))
        for label, path, kind in retry:
            if not nodeset.exists():
                raise MeasureError("no sample has an operating point")
            outcomes[label, kind] = simulate(folder, f"standby_{label}", kind, header, path, temp, nodeset)
            if outcomes[label, kind] is None:
                raise MeasureError(f"standby_{label}_{kind}: no way into standby got through, with or without "
                                   "the nodeset")
        vdd = float(env["SIGNOFF_VDD"])
        for label, _ in samples:
            drifts[label], offsets[label] = hold_figures(outcomes[label, "hold"][0])
            data = outcomes[label, "clock"][0]
            closures[label] = closings_while_held(data["time"], data["v(phis)"], data["v(hold)"], vdd / 2)
        drift_label, drift = worst_signed(drifts)
        offset_label, offset = worst_signed(offsets)
        closure_label, closure = worst_signed(closures)
    except (MeasureError, OSError, KeyError) as err:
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
    for label in closures:
        print(f"phis_closures_{label} = {closures[label]}")
    print(f"phis_closures_worst_sample = {list(closures).index(closure_label)}")
    print(f"phis_closures = {int(closure)}")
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
