#!/usr/bin/env python3
"""Divider bench: the divider's highest exact count frequency against the ring's fastest band."""

import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weymark.divider import counts_exact, fastest_band, frequency_grid, highest_passing, margin_ghz  # noqa: E402
from weymark.measure import MeasureError, signoff_environment, check_log, crossings, read_table  # noqa: E402
from weymark.ring import frequency_ghz  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHAIN = ROOT / "benches" / "divider_chain.sp"
RING = ROOT / "benches" / "ring_fixture.sp"
DIV = ROOT / "spice" / "div.sp"

# Bisection over this grid takes five runs. A divider that counts at the top is reported
# at the top.
GRID = frequency_grid(8.0, 23.0, 0.5)

# The reset is released after three input periods and the first output edge comes on input
# edge N - 1, 30 periods later at modulus 31. From there one interval at 31 passes every state
# of the chain once, and 68 periods hold it and two intervals at 16. An edge that comes later
# still reads as a miss, never as a pass.
PERIODS = 68
RELEASE_PERIODS = 3
INTERVALS = {16: 2, 31: 1}
STEPS = 30

# vctrl's top is the pump's compliance limit. The up source and its switch need about
# 0.2 V, so the pump stops sourcing its full current 0.2 V under the rail.
PUMP_HEADROOM_V = 0.2
SELECTABLE_BANDS = range(16)
RING_STOP = 4e-9
RING_WINDOW = (2.5e-9, 4e-9)

CHAIN_DECK = """\
* divider speed at {ghz} GHz
.include {header}
.include {netlist}
.include {div}
.param fin={ghz}g tin={{1/fin}} tedge={{min(15p, 0.2*tin)}} trelease={{{release}*tin}}
.include {chain}

* The chain starts from a power-up with its reset held, not from an operating point. At -40 C
* the off stacks of the dynamic cells leave nodes that no operating point can settle.
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(out16) v(out31)
tran 1p {stop:.6g} 0 {step:.6g} uic
wrdata {table} v(out16) v(out31)
quit
.endc
.end
"""

RING_DECK = """\
* ring in band {band} with vctrl at {vctrl:.4f} V
.include {header}
.include {netlist}
.param b0={b0} b1={b1} b2={b2} b3={b3}

Vctrl ctrlsrc 0 {vctrl:.5f}
.include {fixture}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(p1) v(vreg)
tran 1p {stop:.6g} 0 3p
wrdata {table} v(p1) v(vreg)
quit
.endc
.end
"""


def fail(message):
    print(f"divider: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        return signoff_environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
    except MeasureError as error:
        fail(str(error))


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}")
    check_log(log.read_text(errors="replace"))


def divider_counts(folder, env, ghz):
    """Run both moduli at one input frequency and say whether every count is exact."""
    name = f"chain_{ghz:05.2f}".replace(".", "p")
    period = 1e-9 / ghz
    simulate(folder, name, CHAIN_DECK.format(
        ghz=ghz, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], div=DIV,
        chain=CHAIN, release=RELEASE_PERIODS, stop=PERIODS * period, step=period / STEPS,
        table=f"{name}.txt"))
    data = read_table(folder / f"{name}.txt")
    level = float(env["SIGNOFF_VDD"]) / 2
    results = {}
    for modulus, least in INTERVALS.items():
        edges = crossings(data["time"], data[f"v(out{modulus})"], level, "rise")
        results[modulus] = counts_exact(edges, period, modulus, least, start=RELEASE_PERIODS * period)
    print(f"# {ghz:.2f} GHz: " + ", ".join(
        f"modulus {modulus} {'exact' if exact else 'wrong'}" for modulus, exact in results.items()))
    return all(results.values())


def ring_top(folder, env, band, vctrl, name=None):
    """Ring frequency in GHz and the mean vreg, with vctrl held at the given level."""
    name = name or f"ring_band{band:02d}"
    bits = {f"b{bit}": (band >> bit) & 1 for bit in range(4)}
    simulate(folder, name, RING_DECK.format(
        band=band, vctrl=vctrl, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
        fixture=RING, stop=RING_STOP, table=f"{name}.txt", **bits))
    data = read_table(folder / f"{name}.txt")
    time = data["time"]
    inside = (time >= RING_WINDOW[0]) & (time <= RING_WINDOW[1])
    vreg = float(data["v(vreg)"][inside].mean())
    return frequency_ghz(time, data["v(p1)"], vreg / 2, *RING_WINDOW), vreg


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    vctrl = vdd - PUMP_HEADROOM_V

    try:
        divider_ghz, trials = highest_passing(GRID, lambda ghz: divider_counts(folder, env, ghz))
        if divider_ghz is None:
            print(f"# the divider miscounts at {GRID[0]} GHz, the bottom of the grid")
            divider_ghz = 0.0

        # The lowest selectable code has the least capacitance, so it is the fastest band.
        band = min(SELECTABLE_BANDS)
        ring_ghz, vreg = ring_top(folder, env, band, vctrl)
        ring = {band: ring_ghz}
        margin = margin_ghz(divider_ghz, ring, [band])
        fastest = fastest_band(ring, [band])

        # A pump stuck on takes vctrl past its compliance limit toward the rail, so the
        # ring is read there as well.
        rail_ghz, _ = ring_top(folder, env, band, vdd, name="ring_rail")
    except MeasureError as err:
        fail(str(err))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"div_fmax_ghz = {divider_ghz:.2f}")
    print(f"div_trials = {len(trials)}")
    print(f"vctrl_top_v = {vctrl:.4f}")
    print(f"vreg_top_v = {vreg:.4f}")
    print(f"ring_band = {fastest}")
    print(f"ring_fmax_ghz = {ring[fastest]:.4f}")
    print(f"div_margin_ghz = {margin:.4f}")
    print(f"ring_rail_ghz = {rail_ghz:.4f}")
    print(f"div_margin_rail_ghz = {divider_ghz - rail_ghz:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
