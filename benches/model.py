#!/usr/bin/env python3
"""Model bench: block figures at the corner, the sampled loop, and the real-number model around the logic."""

import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from weymark import model  # noqa: E402
from weymark.measure import MeasureError, signoff_environment, check_log, crossings, read_table  # noqa: E402
from weymark.ring import BANDS, ring_period, settled_read  # noqa: E402
from weymark.settle import fit_pole, pole_bound, settled_after  # noqa: E402

DECKS = REPO / "benches" / "model"
F_REF = 250e6
MODULI = (20, 22, 24)
CODES = 8

# ring runs: vlo until the step at 6 ns and vhi after it to 16 ns, and the small step at 6 ns with
# 21 ns after it. The ring's frequency moves about 1.5 times vreg's relative change, so vreg within
# 1e-4 of its final value leaves at most 0.015 % on the ring where a read starts, far below what the
# loop gains need. The same bound before the small step keeps the restart's tail out of the pole fit.
# vreg settled at most 2.6 ns after the restart in every band of CI's ring runs on 3e7a9c1.
RESTART = 65e-12
STEP_AT = 6.02e-9
BAND_STOP = 16e-9
READ_FRACTION = 1e-4
SMALL_STEP = 5e-3

# Pump compliance, as in the pump's own testbench: both currents within 3% of their value at the
# middle tap.
COMPLIANCE = 0.03

# Values the bench does not measure, with the design's own figures.
TYPED = {
    "div_latency": (0.15e-9, "divider's last VCO edge to div edge, s (design value)"),
    "window_offset": (0.0, "comparator offset, V (design value)"),
    "preset_tau": (360e-9, "vctrl towards the preset level through driver and switch, s (design value)"),
}

RELOCK_TB = REPO / "tb" / "relock_tb.sv"
# The hold over standby comes from its budget, which the standby bench holds at every corner over eight
# mismatch seeds: vctrl drifts by at most 0.3 mV in 10 us either way, which the relock sweep spans
# from no drift, and Cs leaves standby at most 5 mV from vctrl. The model bench once ran its own copy
# of the standby deck for the nominal devices, the same block measured twice at one corner.
HOLD = 10e-6
HOLD_DROOP_RATE = 0.0
HOLD_CS_OFFSET = 5e-3


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def note(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def show(name, value, digits=5):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {value}", flush=True)
    else:
        print(f"{name} = {value:.{digits}g}", flush=True)


def environment():
    try:
        return signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
    except MeasureError as error:
        fail(str(error))


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# decks

def run_deck(name, folder, corner_files, replace=None, copy=None):
    """Copy one deck into the run folder with the corner's files, under the name copy if given, and
    run it."""
    text = (DECKS / f"{name}.sp").read_text()
    for old, new in (replace or {}).items():
        if old not in text:
            raise MeasureError(f"{name}.sp has no line '{old}' to replace")
        text = text.replace(old, new)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = corner_files.get(words[1])
            if target is None:
                target = (DECKS / words[1]).resolve()
                if not target.exists():
                    raise MeasureError(f"{name}.sp includes {words[1]}, which does not exist")
            line = f".include {target}"
        lines.append(line)
    copy = copy or name
    deck = folder / f"{copy}.sp"
    deck.write_text("\n".join(lines) + "\n")

    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{copy}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"{copy}.sp: ngspice exited with {done.returncode}")
    check_log(log)
    return log


def echoed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def filter_values(netlist):
    """R1, C1 and C2 as the top level sets them on the filter instance."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and "lpf" in [word.lower() for word in words]:
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if {"r1", "c1", "c2"} <= values.keys():
                return values["r1"], values["c1"], values["c2"]
    raise MeasureError(f"{netlist}: no lpf instance with r1, c1 and c2")


# ring and regulator

# The bands are split over two decks, even and odd, which run beside the other decks, so the bench's
# wall is about that of one half.
RING_LOOP = "foreach band " + " ".join(str(band) for band in range(BANDS))
RING_PARTS = {"ring_even": range(0, BANDS, 2), "ring_odd": range(1, BANDS, 2)}


def run_ring_part(copy, folder, corner_files):
    bands = " ".join(str(band) for band in RING_PARTS[copy])
    return run_deck("ring", folder, corner_files, replace={RING_LOOP: f"foreach band {bands}"}, copy=copy)


def ring_figures(folder, vdd):
    f_lo, f_hi = [], []
    for band in range(BANDS):
        data = read_table(folder / f"ring_band{band}.txt")
        try:
            for frequencies, (since, stop) in ((f_lo, (RESTART, STEP_AT - 20e-12)), (f_hi, (STEP_AT, BAND_STOP))):
                frequency, _ = settled_read(data["time"], data["v(div)"], data["v(vreg)"], vdd / 2, since, stop,
                                            READ_FRACTION, least=3)
                frequencies.append(frequency * 1e9)
        except MeasureError as error:
            raise MeasureError(f"band {band}: {error}") from None
        if f_hi[-1] <= f_lo[-1]:
            raise MeasureError(f"band {band}: {f_hi[-1]:.4g} Hz at vhi is not above {f_lo[-1]:.4g} Hz at vlo")
    return f_lo, f_hi


def regulator_pole(folder, vdd):
    """Single pole fitted to vreg's answer to the small step, averaged over one ring period, and the
    regulator's gain."""
    data = read_table(folder / "ring_step.txt")
    time, vreg = data["time"], data["v(vreg)"]
    edges = crossings(time, data["v(div)"], vdd / 2, "rise")
    before = ring_period(edges, STEP_AT / 2, STEP_AT)
    settled_after(time, vreg, RESTART, STEP_AT - 20e-12, READ_FRACTION, before)
    period = ring_period(edges, STEP_AT, time[-1])
    try:
        pole = fit_pole(time, vreg, STEP_AT, time[-1], period)
    except MeasureError as error:
        # A regulator that settles within a ring period or two (about 2 GHz at ff_cold) cannot be
        # fitted from ring-period means. The model then takes the lowest pole that settles that
        # fast, which only adds phase lag to the loop.
        pole = pole_bound(time, vreg, STEP_AT, time[-1], period)
        note(f"regulator pole not fitted ({error}), bound {pole.pole_hz / 1e6:.4g} MHz used")
    gain = pole.step_volts / SMALL_STEP
    if not 0.5 < gain < 2:
        raise MeasureError(f"vreg moves {pole.step_volts * 1e3:.2f} mV for a {SMALL_STEP * 1e3:.0f} mV step")
    return pole.pole_hz, gain


# pump and ladder

def pump_figures(folder):
    icp, mismatch, lows, highs = [], [], [], []
    ladder = None
    for code in range(CODES):
        data = read_table(folder / f"pump_code{code}.txt")
        volts = data["v-sweep"]
        up, down = -data["i(vsenseup)"], data["i(vsensedn)"]
        vlo, vhi, vmid = (float(np.median(data[name])) for name in ("v(vlo)", "v(vhi)", "v(vpre)"))
        ladder = ladder or (vlo, vhi, vmid)
        if not volts[0] < vlo < vmid < vhi < volts[-1]:
            raise MeasureError(f"code {code}: the ladder {vlo:.4f}, {vmid:.4f}, {vhi:.4f} V is off the sweep")

        up_mid, down_mid = np.interp(vmid, volts, up), np.interp(vmid, volts, down)
        if not up_mid > 0 or not down_mid > 0:
            raise MeasureError(f"code {code}: no pump current ({up_mid:.3g}, {down_mid:.3g} A)")
        icp.append(float(up_mid))
        mismatch.append(float((down_mid - up_mid) / up_mid))

        inside = (np.abs(up / up_mid - 1) < COMPLIANCE) & (np.abs(down / down_mid - 1) < COMPLIANCE)
        middle = int(np.argmin(np.abs(volts - vmid)))
        low = high = middle
        while low > 0 and inside[low - 1]:
            low -= 1
        while high < len(volts) - 1 and inside[high + 1]:
            high += 1
        lows.append(float(volts[low]))
        highs.append(float(volts[high]))
    if any(later <= earlier for earlier, later in zip(icp, icp[1:])):
        raise MeasureError(f"pump current does not rise with the code: {icp}")
    return icp, mismatch, max(lows), min(highs), ladder


# detector, pump and sampler

def share_figures(folder, vdd):
    aligned = read_table(folder / "share_aligned.txt")
    late = read_table(folder / "share_late.txt")
    half = vdd / 2

    def edges(table, name, edge):
        found = crossings(table["time"], table[name], half, edge)
        if len(found) < 1:
            raise MeasureError(f"{name} has no {edge} edge")
        return found

    ref_rise = edges(aligned, "v(ref)", "rise")[0]
    ref_fall = edges(aligned, "v(ref)", "fall")[0]
    refd = edges(aligned, "v(refd)", "rise")
    phis_close = edges(aligned, "v(phis)", "rise")
    phis_close = phis_close[phis_close > ref_fall][0] - ref_fall
    refd_delay = refd[refd > ref_rise][0] - ref_rise

    # Both pulses last the reset delay on the lagging side, whichever input leads.
    widths = []
    for name in ("v(up)", "v(dn)"):
        rise = edges(aligned, name, "rise")[0]
        fall = edges(aligned, name, "fall")
        widths.append(fall[fall > rise][0] - rise)
    pfd_reset = min(widths)

    # The late edge's extra charge sits on Cs alone until phis closes. The gap to vctrl then
    # closes, and we read its time constant between the 1/e and 1/e^2 points.
    grid = np.arange(max(aligned["time"][0], late["time"][0]), min(aligned["time"][-1], late["time"][-1]), 0.5e-12)

    def difference(name):
        return np.interp(grid, late["time"], late[name]) - np.interp(grid, aligned["time"], aligned[name])

    gap = difference("v(vs)") - difference("v(vctrl)")
    close = ref_fall + phis_close
    start = gap[np.argmin(np.abs(grid - close))]
    if not start > 1e-3:
        raise MeasureError(f"the late edge leaves only {start * 1e3:.3f} mV on Cs")
    after = grid > close
    first = grid[after][np.argmax(gap[after] <= start / math.e)]
    second = grid[after][np.argmax(gap[after] <= start / math.e ** 2)]
    if not second > first > close:
        raise MeasureError("the gap between Cs and vctrl does not close")
    return {"refd_delay": refd_delay, "phis_close": phis_close, "pfd_reset": pfd_reset,
            "share_interval": second - first}


def fitted_share(interval, params):
    """tau_share that gives the measured 1/e to 1/e^2 interval in the model's own closed phase."""
    def reading(tau):
        trial = model.checked(params)
        trial.tau_share = tau
        return model.share_interval(trial)

    low, high = interval / 20, interval * 5
    for _ in range(60):
        middle = math.sqrt(low * high)
        try:
            slow = reading(middle) > interval
        except MeasureError:
            slow = True
        if slow:
            high = middle
        else:
            low = middle
    tau = math.sqrt(low * high)
    if abs(reading(tau) / interval - 1) > 0.01:
        raise MeasureError(f"no sharing time constant gives the measured {interval * 1e12:.0f} ps")
    return tau


# pulse-width detector

TRIAL = re.compile(r"^pwdet_trial\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)

# A search must close to within this fraction of its tau.
PWDET_RESOLUTION = 0.03


def pwdet_taus(log):
    """tau_int and tau_frac from the pwdet deck's trials, each the narrowest pulse that is flagged.

    A mode's tau is the middle of the gap between its widest unflagged trial and its narrowest
    flagged one.
    """
    trials = {0: [], 1: []}
    for fields in TRIAL.findall(log):
        try:
            frac, width, flagged = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"pwdet trial '{' '.join(fields)}' is not three numbers") from None
        if frac not in trials or flagged not in (0, 1) or not 0 < width < 1e-8:
            raise MeasureError(f"pwdet trial '{' '.join(fields)}' is out of range")
        trials[int(frac)].append((width, bool(flagged)))

    taus = {}
    for frac, name in ((0, "pwdet_tau_int"), (1, "pwdet_tau_frac")):
        mode = "fractional" if frac else "integer"
        passed = [width for width, flagged in trials[frac] if not flagged]
        caught = [width for width, flagged in trials[frac] if flagged]
        if not passed or not caught:
            raise MeasureError(f"pwdet: the {mode} search has {len(passed)} unflagged and {len(caught)} flagged pulses")
        below, above = max(passed), min(caught)
        if below >= above:
            raise MeasureError(f"pwdet: {mode} mode flags {above * 1e12:.1f} ps but not {below * 1e12:.1f} ps")
        taus[name] = (below + above) / 2
        if above - below > PWDET_RESOLUTION * taus[name]:
            raise MeasureError(f"pwdet: the {mode} search stops {(above - below) * 1e12:.1f} ps wide")
    if not taus["pwdet_tau_frac"] > taus["pwdet_tau_int"]:
        raise MeasureError(f"pwdet: fractional tau {taus['pwdet_tau_frac'] * 1e12:.1f} ps is not above "
                           f"the integer {taus['pwdet_tau_int'] * 1e12:.1f} ps")
    return taus


# standby hold

# parameter file

def write_params(path, values, comments):
    lines = ["# weymark-pll model parameters at one corner, from the model bench"]
    for name, value in values.items():
        text = f"{name} {value:.6g}"
        if name in comments:
            text = f"{text:<28}# {comments[name]}"
        lines.append(text)
    path.write_text("\n".join(lines) + "\n")


# logic picks and relock

def build_relock(folder):
    if not RELOCK_TB.exists():
        raise MeasureError(f"{RELOCK_TB.relative_to(REPO)} is missing")
    sources = sorted((REPO / "model").glob("*.sv")) + sorted((REPO / "rtl").glob("*.sv")) + [RELOCK_TB]
    image = folder / "relock.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "relock_tb", *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog: {done.stderr.strip()[:400]}")
    return image


def run_relock(folder, image, params_file, arguments, name):
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params_file}", *arguments],
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"{name}: vvp exited with {done.returncode}")
    if re.search(r"^(ERROR|FATAL|Error)", log, re.MULTILINE):
        raise MeasureError(f"{name}: the testbench reports an error, see {name}.log")
    figures = {}
    for key, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        try:
            figures[key] = float(value)
        except ValueError:
            raise MeasureError(f"{name}: {key} = {value} is not a number") from None
    return figures


# N.F of the relock cases as (N, F of 16 bits): integer, and two fractions whose modulator
# restarts from its reset state on every wake
RELOCK_CASES = ((22, 0), (20, 6554), (22, 19661))
STANDBY_US = 10
DROOP_SPREAD = 0.3e-3

# The retimer releases the divider on a refd edge and its first div edge lands near the next one.
# The release deck measures that offset at two clock phases half a VCO period apart. Over every
# phase the offset spans one VCO period, so the relock sweep, from half a period under the least
# to one period over the greatest, covers every phase.
RELEASE_STEPS = (0, 4)


def first_edge_offsets(folder, corner_files):
    """First div edge after a retimed release against the next refd edge, VCO periods, one a phase."""
    log = run_deck("release", folder, corner_files)
    return [echoed(log, f"first_edge_offset_periods_{step}") for step in RELEASE_STEPS]


def relock_figures(folder, image, params_file, droop_rate, offsets):
    """Worst relock over the cases with the lock rise at that case, and the logic's pick at N = 22.

    Every case starts cold, so the integer case also gives the band and code that the logic picks.
    """
    drift = droop_rate * STANDBY_US * 1e-6
    droops = ",".join(f"{value:.6g}" for value in (drift, drift + DROOP_SPREAD, drift - DROOP_SPREAD))
    offsets = ",".join(f"{value:.6g}" for value in model.relock_offsets(offsets, step=0.5))
    figures = {"lock_before_settled": 0, "failures": 0}

    def case(n, fraction):
        return run_relock(folder, image, params_file,
                          [f"+n_int={n}", f"+frac={fraction}", f"+standby_us={STANDBY_US}", "+phases=16",
                           f"+droops={droops}", f"+offsets={offsets}"], f"relock_n{n}_f{fraction}")

    # the cases side by side
    with ThreadPoolExecutor(max_workers=len(RELOCK_CASES)) as pool:
        found_cases = list(pool.map(lambda pair: case(*pair), RELOCK_CASES))
    for (n, fraction), found in zip(RELOCK_CASES, found_cases):
        name = f"relock_n{n}_f{fraction}"
        for key in ("relock_us", "lock_rise_us", "lock_before_settled", "assertion_failures", "band", "icp"):
            if key not in found:
                raise MeasureError(f"{name} prints no {key}")
        figures["lock_before_settled"] += int(found["lock_before_settled"])
        figures["failures"] += int(found["assertion_failures"])
        if "relock_us" not in figures or found["relock_us"] > figures["relock_us"]:
            figures |= {"relock_us": found["relock_us"], "lock_rise_us": found["lock_rise_us"],
                        "nf": n + fraction / 65536}
        if (n, fraction) == (22, 0):
            figures["pick"] = (int(found["band"]), int(found["icp"]))
    return figures


# area

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", re.IGNORECASE)


def spice_value(text, names):
    """A SPICE number or {expression} over the given parameters."""
    text = text.strip().strip("{}'")

    def number(match):
        scale = SUFFIX.get((match.group(2) or "").lower(), 1)
        return repr(float(match.group(1)) * scale)

    expression = NUMBER.sub(number, text)
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(names)))
    except Exception:
        raise MeasureError(f"cannot evaluate {text!r}") from None


def subcircuits(text):
    """{name: (ports, defaults, lines)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            current = found.setdefault(words[1].lower(), (ports, defaults, []))
        elif head == ".ends":
            current = None
        elif current is not None:
            current[2].append(words)
    return found


# A fin counts as one fin pitch (27 nm) by its gate length plus one contacted poly pitch (54 nm).
# A resistor counts as a 0.1 um wide strip of 500 ohm per square with equal spacing, 0.04 um2 a
# kohm. A capacitor counts at 10 fF/um2 of MOS capacitance. Wire loads are no drawn part.
FIN_PITCH_UM = 0.027
POLY_PITCH_UM = 0.054
RESISTOR_UM2_PER_OHM = 0.04e-3
CAPACITOR_UM2_PER_F = 1 / 10e-15


def area_um2(cells, name, overrides=None, seen=()):
    if name not in cells:
        source = REPO / "spice" / f"{name}.sp"
        if not source.exists():
            raise MeasureError(f"no subcircuit {name} for the area")
        note(f"{name} is not among the bench's cells, so its area comes from spice/{name}.sp")
        cells.update(subcircuits(source.read_text()))
        if name not in cells:
            raise MeasureError(f"spice/{name}.sp holds no subcircuit {name}")
    if name in seen:
        raise MeasureError(f"{name} contains itself")
    ports, defaults, lines = cells[name]
    names = {"rscale": 1.0, "cscale": 1.0, "cwire": 0.0, "vdd": 0.7, "vtsigma": 0.0}
    for key, value in {**defaults, **(overrides or {})}.items():
        names[key] = spice_value(value, names)

    total = 0.0
    for words in lines:
        kind = words[0][0].lower()
        options = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if kind == "n":
            fins = spice_value(options.get("nfin", "1"), names) * spice_value(options.get("m", "1"), names)
            length = spice_value(options.get("l", "20n"), names) * 1e6
            total += fins * FIN_PITCH_UM * (length + POLY_PITCH_UM)
        elif kind == "r":
            total += spice_value(words[3], names) * RESISTOR_UM2_PER_OHM
        elif kind == "c" and "cwire" not in words[3].lower():
            total += spice_value(words[3], names) * CAPACITOR_UM2_PER_F
        elif kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            child = {key: str(spice_value(value, names)) for key, value in options.items()}
            total += area_um2(cells, plain[-1].lower(), child, (*seen, name))
    return total


def pll_area(netlist):
    cells = subcircuits(Path(netlist).read_text())
    for level in ("div", "pll"):
        cells.update(subcircuits((REPO / "spice" / f"{level}.sp").read_text()))
    return area_um2(cells, "pll")


# loop

def loop_params(values, band, code, n):
    gain = (values[f"f_hi_{band}"] - values[f"f_lo_{band}"]) / (values["vhi"] - values["vlo"])
    return model.LoopParams(
        kvco=gain, icp=values[f"icp_{code}"], icp_mismatch=values["icp_mismatch"],
        r1=values["r1"], c1=values["c1"], c2=values["c2"], cs=values["cs"], n=n, f_ref=values["f_ref"],
        tau_share=values["tau_share"], reg_pole=values["reg_pole"], refd_delay=values["refd_delay"],
        phis_close=values["phis_close"], pfd_reset=values["pfd_reset"])


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    filter_file = folder / "loop.spice"
    corner_files = {"header.spice": Path(env["SIGNOFF_HEADER"]).resolve(), "cells.spice": netlist,
                    "loop.spice": filter_file}
    try:
        # block figures
        r1, c1, c2 = filter_values(REPO / "spice" / "pll.sp")
        filter_file.write_text(f".param filter_r1={r1} filter_c1={c1} filter_c2={c2}\n")
        # the ring's two halves beside the other decks, which run in turn
        def others():
            run_deck("pump", folder, corner_files)
            share = run_deck("share", folder, corner_files)
            pwdet = run_deck("pwdet", folder, corner_files)
            run_deck("ring_step", folder, corner_files)
            return share, pwdet, first_edge_offsets(folder, corner_files)

        with ThreadPoolExecutor(max_workers=1 + len(RING_PARTS)) as pool:
            halves = [pool.submit(run_ring_part, copy, folder, corner_files) for copy in RING_PARTS]
            log, pwdet_log, offsets = pool.submit(others).result()
            for half in halves:
                half.result()
        icp, mismatch, vctrl_min, vctrl_max, (vlo, vhi, vmid) = pump_figures(folder)
        shared = share_figures(folder, vdd)
        taus = pwdet_taus(pwdet_log)
        f_lo, f_hi = ring_figures(folder, vdd)
        reg_pole, reg_gain = regulator_pole(folder, vdd)
        droop_rate, cs_offset = HOLD_DROOP_RATE, HOLD_CS_OFFSET

        values = {"vdd": vdd, "f_ref": F_REF}
        values |= {f"f_lo_{band}": f_lo[band] for band in range(BANDS)}
        values |= {f"f_hi_{band}": f_hi[band] for band in range(BANDS)}
        values |= {"vlo": vlo, "vhi": vhi, "vmid": vmid, "vctrl_min": vctrl_min, "vctrl_max": vctrl_max}
        values |= {f"icp_{code}": icp[code] for code in range(CODES)}
        values |= {"icp_mismatch": mismatch[2]}
        values |= {"r1": echoed(log, "filter_r1"), "c1": echoed(log, "filter_c1"),
                   "c2": echoed(log, "filter_c2"), "cs": echoed(log, "sampler_cs")}
        values |= {"tau_share": shared["share_interval"], "reg_pole": reg_pole, "pfd_reset": shared["pfd_reset"],
                   "refd_delay": shared["refd_delay"], "phis_close": shared["phis_close"]}
        values |= {name: value for name, (value, _) in TYPED.items()}
        values |= taus
        values |= {"droop_rate": droop_rate, "cs_offset": cs_offset}

        comments = {name: text for name, (_, text) in TYPED.items()}
        comments["icp_mismatch"] = "(dn - up)/up at code 2"
        comments["pwdet_tau_int"] = "narrowest flagged pulse on dn, s"
        comments["pwdet_tau_frac"] = "narrowest flagged pulse on dn, s"
        comments["vctrl_min"] = "both pump currents within 3% of their value at vmid, worst code"
        comments["droop_rate"] = "the hold budget, spanned by the relock sweep's droops"
        comments["cs_offset"] = "the standby_cs_offset limit"

        # The sharing time constant is fitted in the model's own network, R1 and C1 included.
        values["tau_share"] = fitted_share(shared["share_interval"], loop_params(values, 5, 2, 22))
        params_file = folder / "model_params.txt"
        write_params(params_file, values, comments)
    except MeasureError as error:
        fail(str(error))

    for name in ("refd_delay", "phis_close", "pfd_reset", "tau_share"):
        show(f"{name}_ps", values[name] * 1e12, 4)
    show("pwdet_tau_int_ps", values["pwdet_tau_int"] * 1e12, 4)
    show("pwdet_tau_frac_ps", values["pwdet_tau_frac"] * 1e12, 4)
    show("reg_pole_mhz", values["reg_pole"] / 1e6, 4)
    show("reg_gain", reg_gain, 4)
    for code in range(CODES):
        show(f"icp{code}_ua", icp[code] * 1e6, 4)
    show("icp_mismatch_pct", values["icp_mismatch"] * 100, 3)
    show("vctrl_min_v", vctrl_min, 4)
    show("vctrl_max_v", vctrl_max, 4)
    show("vmid_v", vmid, 4)
    show("r1_ohm", values["r1"], 4)
    show("c1_pf", values["c1"] * 1e12, 4)
    show("c2_pf", values["c2"] * 1e12, 4)
    show("cs_pf", values["cs"] * 1e12, 4)
    show("droop_mv_10us", droop_rate * HOLD * 1e3, 3)
    show("cs_offset_mv", cs_offset * 1e3, 3)
    show("first_edge_offset_min_periods", min(offsets), 4)
    show("first_edge_offset_max_periods", max(offsets), 4)

    # band and pump code the logic picks, and relock after standby
    try:
        image = build_relock(folder)
        relocked = relock_figures(folder, image, params_file, droop_rate, offsets)
        picks = {22: relocked.pop("pick")}
        failures = relocked.pop("failures")
        for n in MODULI:
            if n in picks:
                continue
            found = run_relock(folder, image, params_file, ["+cold_only=1", f"+n_int={n}", "+frac=0"],
                               f"cold_n{n}")
            for name in ("band", "icp", "assertion_failures"):
                if name not in found:
                    raise MeasureError(f"cold start at N = {n} prints no {name}")
            picks[n] = (int(found["band"]), int(found["icp"]))
            failures += int(found["assertion_failures"])
        picks = dict(sorted(picks.items()))
    except MeasureError as error:
        fail(str(error))

    # loop in discrete time
    try:
        results = {}
        for n, (band, code) in picks.items():
            results[n] = model.margins(loop_params(values, band, code, n))
        gains = [(f_hi[band] - f_lo[band]) / (vhi - vlo) for band in range(BANDS)]

        # highest-gain band at N = 20 with the code picked there, the case of least phase margin
        steepest = int(np.argmax(gains))
        steep = model.margins(loop_params(values, steepest, picks[20][1], 20))
    except MeasureError as error:
        fail(str(error))

    for n, (band, code) in picks.items():
        show(f"n{n}_band", band)
        show(f"n{n}_icp_code", code)
        show(f"n{n}_kvco_ghz_per_v", gains[band] / 1e9, 4)
        show(f"n{n}_bw_mhz", results[n].bw_mhz, 4)
        show(f"n{n}_pm_deg", results[n].pm_deg, 4)
    show("pm_deg", min(result.pm_deg for result in results.values()), 4)

    # The row has both a floor and a ceiling, so both ends over N are printed under its name.
    bw_values = [result.bw_mhz for result in results.values()]
    show("bw_mhz", min(bw_values), 4)
    show("bw_mhz", max(bw_values), 4)
    show("bw3db_mhz", max(result.bw3db_mhz for result in results.values()), 4)
    show("high_gain_band", steepest)
    show("high_gain_kvco_ghz_per_v", gains[steepest] / 1e9, 4)
    show("high_gain_pm_deg", steep.pm_deg, 4)
    show("high_gain_bw_mhz", steep.bw_mhz, 4)

    show("relock_us", relocked["relock_us"], 4)
    show("lock_rise_us", relocked["lock_rise_us"], 4)
    show("lock_before_settled", relocked["lock_before_settled"])
    show("relock_worst_nf", relocked["nf"], 4)
    show("model_assertion_failures", failures)

    try:
        show("area_est_um2", pll_area(netlist), 4)
    except MeasureError as error:
        fail(str(error))

    show("cpu_s", child_cpu(), 4)


if __name__ == "__main__":
    main()
