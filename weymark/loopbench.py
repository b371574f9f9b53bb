"""Decks and figures for the closed-loop bench."""

import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from weymark import measure

F_REF = 250e6
PERIOD = 1 / F_REF
N = 22
F_TARGET = N * F_REF
P_BITS = [(N - 16) >> bit & 1 for bit in range(4)]
ICP_CODE = 2
KVCO_DESIGN = 31e9
MAX_STEP = "3p"
# The shunt gives the divider's dynamic nodes an operating point at -40 C. Its leak on vctrl and Cs
# (38 pA at 0.38 V) costs about 4 ps of static phase offset.
OPTIONS = "method=trap rshunt=1e10"
EDGE = "15p"
REF_OHMS = 200
CLOCK_LOAD = "100f"
WINDOWS_FRACTION = (0.486, 0.6)


@dataclass
class Point:
    """One open-loop operating point: a band and a forced vctrl."""

    band: int
    vctrl: float
    f_ghz: float = float("nan")
    first_div_s: float = float("nan")
    refd_delay_s: float = float("nan")


@dataclass
class Start:
    """Where the lock run begins."""

    band: int
    vctrl: float
    first_div_s: float
    refd_delay_s: float
    f_hz: float = F_TARGET
    icp_code: int = ICP_CODE
    extra: dict = field(default_factory=dict)


def bits(value, count):
    return [value >> bit & 1 for bit in range(count)]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck_path, log_path, may_fail=()):
    """Run one deck in its own folder; returns its log and CPU seconds, raising on any ngspice failure."""
    deck_path, log_path = Path(deck_path), Path(log_path)
    before = child_cpu()
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                          capture_output=True, text=True)
    seconds = child_cpu() - before
    text = done.stdout + done.stderr
    log_path.write_text(text)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice exit code {done.returncode}, see {log_path}")
    measure.check_log(text, may_fail)
    return text, seconds


def analysis_marks(text):
    """The transient CPU seconds that each 'rusage all' printed, in order."""
    return [float(value) for value in re.findall(r"Transient analysis time\s*=\s*([-+.\deE]+)", text)]


COSIM_SOURCES = ("benches/cosim/mash_cosim.sv", "rtl/mash111.sv", "rtl/modulus.sv")


def build_cosim(repo, folder):
    """Compile the modulator's co-simulation image into the run folder; None if its sources are absent."""
    sources = [Path(repo) / name for name in COSIM_SOURCES]
    if not all(path.exists() for path in sources):
        return None
    image = Path(folder).resolve() / "mash_cosim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "mash_cosim", *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {done.stderr.strip()[:300]}")
    return image


def cosim_lines(image, vdd):
    """The modulator in Icarus, clocked by div, driving p0..p3 through kit inverters."""
    return [
        "* The bridges default to 1 ns, so every delay is set. ivlng hands p[3] over first.",
        "Alogic [div modreset] [div_logic modreset_logic] logic_in",
        f".model logic_in adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
        "Amodulator [div_logic modreset_logic] [p3_logic p2_logic p1_logic p0_logic] modulator",
        f'.model modulator d_cosim simulation="ivlng" delay=10p sim_args=["{image}" "+n_int={N}" "+frac=0"]',
        "Alogic_out [p0_logic p1_logic p2_logic p3_logic] [psource0 psource1 psource2 psource3] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} t_rise=10p t_fall=10p",
    ] + [f"Xp{bit} psource{bit} p{bit} vbench 0 benchdrive" for bit in range(4)]


def bench_circuit(includes, vdd, band, icp_code=ICP_CODE, ref_delay=1e-9, stop_release=0.1e-9,
                  rstb_release=0.3e-9, cosim=None):
    """Sources, drivers, loads and the pll instance shared by every deck of the bench."""
    lines = [f".include {Path(path).resolve()}" for path in includes]
    lines += [
        f".options {OPTIONS}",
        "",
        "* supplies, the IP's own and the bench drivers'",
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "",
        "* reference through its source impedance",
        f"Vref refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} {EDGE} {EDGE} {PERIOD / 2 - 15e-12:.6e} {PERIOD:.6e})",
        f"Rref refsource ref {REF_OHMS}",
        "",
        "* bench logic drivers",
        ".subckt benchdrive a y vdd vss",
        "Nn1 mid a vss vss nmos_lvt l=20n nfin=2",
        "Np1 mid a vdd vdd pmos_lvt l=20n nfin=2",
        "Nn2 y mid vss vss nmos_lvt l=20n nfin=2",
        "Np2 y mid vdd vdd pmos_lvt l=20n nfin=2",
        ".ends benchdrive",
        f"Vstop stopsource 0 pwl(0 {{vdd}} {stop_release:.6e} {{vdd}} {stop_release + 15e-12:.6e} 0)",
        "Xstop stopsource stop vbench 0 benchdrive",
        f"Vrstb rstbsource 0 pwl(0 0 {rstb_release:.6e} 0 {rstb_release + 15e-12:.6e} {{vdd}})",
        "Xrstb rstbsource rstb vbench 0 benchdrive",
        "",
        "* The modulator's asynchronous reset must see a falling edge, because div is still while rstb",
        "* is low and the reset branch would never run.",
        f"Vmodreset modreset 0 pwl(0 {{vdd}} 50p {{vdd}} 65p 0 {rstb_release:.6e} 0 {rstb_release + 15e-12:.6e} {{vdd}})",
    ]

    # Static codes come from bench sources so that their current stays out of the power figure.
    ties = {"en": 1, "hold": 0, "preset": 0}
    ties |= {f"icp{bit}": value for bit, value in enumerate(bits(icp_code, 3))}
    lines += ["", "* static controls"]
    lines += [f"V{name} {name} 0 {{vdd*{value}}}" for name, value in ties.items()]
    lines += [f".param bandbit{bit}={value}" for bit, value in enumerate(bits(band, 4))]
    lines += [f"Vband{bit} band{bit} 0 {{vdd*bandbit{bit}}}" for bit in range(4)]

    lines += ["", "* modulus for N = 22"]
    if cosim:
        lines += cosim
    else:
        for bit, value in enumerate(P_BITS):
            lines += [f"Vpsource{bit} psource{bit} 0 {{vdd*{value}}}", f"Xp{bit} psource{bit} p{bit} vbench 0 benchdrive"]

    lines += [
        "",
        "* the IP and its clock load",
        "Xpll ref clk_out div en band0 band1 band2 band3 icp0 icp1 icp2 stop hold preset rstb p0 p1 p2 p3 vdd 0 pll",
        f"Cload clk_out 0 {CLOCK_LOAD}",
        "Cdivload div 0 1f",
    ]
    return lines


SEGMENT = 5e-9
STOP_OPEN = 11e-9
WINDOWS = ((3e-9, 5e-9), (8e-9, 11e-9))


def open_loop_deck(includes, vdd, sweeps, data_prefix, cosim=None):
    """Deck with one transient a band, vctrl forced to two levels in turn."""
    band, (first, second) = sweeps[0]
    lines = ["* weymark-pll open loop with vctrl forced"]
    lines += bench_circuit(includes, vdd, band, cosim=cosim)
    lines += [
        "",
        "* vctrl forced through a small resistor, so the sampler's kicks barely move it",
        f"Vforce force 0 pwl(0 {{vfirst}} {SEGMENT:.4e} {{vfirst}} {SEGMENT + 50e-12:.4e} {{vsecond}})",
        "Rforce force xpll.vctrl 1",
        f".param vfirst={first:.6f} vsecond={second:.6f}",
        ".ic v(xpll.vctrl)={vfirst} v(xpll.xlpf.zero)={vfirst} v(xpll.vs)={vfirst}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(clk_out) v(div) v(ref) v(xpll.refd) v(rstb)",
    ]
    for index, (band, (first, second)) in enumerate(sweeps):
        lines += [f"alterparam vfirst={first:.6f}", f"alterparam vsecond={second:.6f}"]
        lines += [f"alterparam bandbit{bit}={value}" for bit, value in enumerate(bits(band, 4))]
        lines += [
            "reset" if index else "",
            f"tran 1p {STOP_OPEN:.4e} 0 {MAX_STEP}",
            f"wrdata {data_prefix}{index}.txt v(clk_out) v(div) v(ref) v(xpll.refd) v(rstb)",
            "rusage all",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def frequency_ghz(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 5:
        raise measure.MeasureError(f"the output clock has {len(inside)} edges between {start:.3g} and {stop:.3g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0]) / 1e9


def measure_sweep(table, band, voltages, vdd):
    """The two points of one band's run, with the first div edge and the refd delay on the first."""
    time = table["time"]
    half = vdd / 2
    clock = measure.crossings(time, table["v(clk_out)"], half, "rise")
    points = [Point(band, volts, frequency_ghz(clock, *window)) for volts, window in zip(voltages, WINDOWS)]

    first = points[0]
    release = measure.crossings(time, table["v(rstb)"], half, "rise")
    divided = measure.crossings(time, table["v(div)"], half, "rise")
    ref = measure.crossings(time, table["v(ref)"], half, "rise")
    refd = measure.crossings(time, table["v(xpll.refd)"], half, "rise")
    if len(release) < 1 or len(ref) < 1:
        raise measure.MeasureError(f"band {band}: rstb or ref has no edge")

    # Take the first rising edge a VCO period or more after the release, so that a divider whose
    # output sits high in reset does not count its own release.
    vco_period = 1 / (first.f_ghz * 1e9)
    divided = divided[divided > release[0] + vco_period]
    refd = refd[refd > ref[0]]
    if len(divided) < 1 or len(refd) < 1:
        raise measure.MeasureError(f"band {band}: div or refd never rises")
    first.first_div_s = divided[0]
    first.refd_delay_s = refd[0] - ref[0]
    return points


def run_sweeps(folder, name, includes, vdd, sweeps, cosim=None):
    """Run each (band, (v1, v2)) in one ngspice call; returns the points by band and the CPU seconds."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(open_loop_deck(includes, vdd, sweeps, f"{name}_", cosim))
    text, seconds = run_ngspice(deck, folder / f"{name}.log")
    marks = analysis_marks(text)
    if len(marks) != len(sweeps):
        raise measure.MeasureError(f"{name}: {len(marks)} runs finished of {len(sweeps)}")
    found = {}
    for index, (band, voltages) in enumerate(sweeps):
        found[band] = measure_sweep(measure.read_table(folder / f"{name}_{index}.txt"), band, voltages, vdd)
    return found, seconds


def window(vdd):
    low, high = (fraction * vdd for fraction in WINDOWS_FRACTION)
    return low, (low + high) / 2, high


def lock_vctrl(first, second, target_ghz=F_TARGET / 1e9):
    """vctrl where the line through two points of one band reaches the target, and the slope in GHz/V."""
    if first.band != second.band or first.vctrl == second.vctrl:
        raise measure.MeasureError("a lock point needs two voltages of one band")
    slope = (second.f_ghz - first.f_ghz) / (second.vctrl - first.vctrl)
    if not np.isfinite(slope) or slope <= 0:
        raise measure.MeasureError(f"band {first.band}: frequency does not rise with vctrl")
    return first.vctrl + (target_ghz - first.f_ghz) / slope, slope


def pump_code(kvco_ghz_per_v):
    """The pump code that keeps Icp times Kvco at its design value, as the pump calibration would."""
    if not np.isfinite(kvco_ghz_per_v) or kvco_ghz_per_v <= 0:
        raise measure.MeasureError(f"no pump code for a gain of {kvco_ghz_per_v} GHz/V")
    wanted = icp_amps(ICP_CODE) * KVCO_DESIGN / (kvco_ghz_per_v * 1e9)
    return int(np.clip(round((wanted - icp_amps(0)) / (icp_amps(1) - icp_amps(0))), 0, 7))


def predict_band(locks, middle):
    """Band whose lock vctrl should be nearest the middle, from the lock points of a few bands."""
    bands = np.array(sorted(locks), dtype=float)
    volts = np.array([locks[band] for band in sorted(locks)])
    if len(bands) < 2 or not np.all(np.isfinite(volts)):
        raise measure.MeasureError("need two or more measured bands")
    fit = np.polyfit(bands, volts, min(2, len(bands) - 1))
    grid = np.arange(16)
    predicted = np.polyval(fit, grid)
    best = int(grid[np.argmin(np.abs(predicted - middle))])
    return best, float(predicted[best]), float(abs(np.polyval(np.polyder(fit), best)))


def search_band(folder, includes, vdd, cosim=None, log=print):
    """Band and vctrl for N = 22 at this corner, nearest the window middle, with the CPU seconds of each run."""
    low, middle, high = window(vdd)
    seconds, locks, slopes, points = {}, {}, {}, {}

    def measure_bands(name, sweeps):
        found, seconds[f"cpu_{name}_s"] = run_sweeps(folder, name, includes, vdd, sweeps, cosim)
        for band, pair in found.items():
            for point in pair:
                log(f"search: band {band} vctrl {point.vctrl:.4f} V -> {point.f_ghz:.4f} GHz")
            locks[band], slopes[band] = lock_vctrl(*pair)
            points[band] = pair[0]

    measure_bands("search1", [(band, (middle - 0.01, middle + 0.01)) for band in (4, 8, 12)])
    runs = 1

    # Up to two more bands, each measured around its predicted lock point. A slower band (higher
    # code) locks at a higher vctrl.
    for stage in (2, 3):
        band, predicted, spacing = predict_band(locks, middle)
        if band in locks:
            if abs(locks[band] - middle) <= spacing / 2:
                break
            nearer = band - 1 if locks[band] > middle else band + 1
            if not 0 <= nearer <= 15 or nearer in locks:
                break
            band, predicted = nearer, locks[band] + (nearer - band) * spacing
        predicted = float(np.clip(predicted, low, high - 0.01))
        runs += 1
        measure_bands(f"search{runs}", [(band, (predicted, predicted + 0.01))])

    # The lock run places its first reference edge from the first div edge of an open-loop run, so
    # that run must sit at the lock point itself. Off by 1 mV, the first edge moves by about 6 ps.
    chosen = min(locks, key=lambda band: (abs(locks[band] - middle), band))
    if abs(locks[chosen] - points[chosen].vctrl) > 0.001:
        runs += 1
        measure_bands(f"search{runs}", [(chosen, (locks[chosen], locks[chosen] + 0.01))])
    vctrl = locks[chosen]
    if not low <= vctrl <= high:
        raise measure.MeasureError(f"band {chosen} locks at {vctrl:.4f} V, outside the window")
    first = points[chosen]
    start = Start(chosen, vctrl, first.first_div_s, first.refd_delay_s, icp_code=pump_code(slopes[chosen]))
    start.extra = {"kvco_ghz_per_v": slopes[chosen], "icp_code": start.icp_code,
                   "first_div_ns": first.first_div_s * 1e9,
                   "refd_delay_ns": first.refd_delay_s * 1e9}
    return start, seconds


def lock_deck(includes, vdd, start, stop_time, timing_mark, data_file, cosim=None):
    """The closed loop from the preset state, paused once to time its first stretch."""
    ref_delay, rstb_release = first_edges(start)
    lines = ["* weymark-pll closed loop from the preset state"]
    lines += bench_circuit(includes, vdd, start.band, start.icp_code, ref_delay, rstb_release=rstb_release,
                           cosim=cosim)
    lines += [
        "",
        "* preset state, with the detector cleared",
        f".ic v(xpll.vctrl)={start.vctrl:.6f} v(xpll.xlpf.zero)={start.vctrl:.6f} v(xpll.vs)={start.vctrl:.6f}",
        ".ic v(xpll.up)=0 v(xpll.dn)=0",
        "",
        "* The pause at the timing mark is logged as 'Too many iterations without convergence'. It is",
        "* only the pause, and the run goes on after 'delete all' clears the stop condition.",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(div) v(ref) v(xpll.refd) v(xpll.vctrl) v(xpll.phis) v(xpll.up) v(xpll.dn) vdd#branch",
        f"stop when time > {timing_mark:.4e}",
        f"tran 1p {stop_time:.4e} 0 {MAX_STEP}",
        "rusage all",
        "delete all",
        "resume",
        "rusage all",
        f"wrdata {data_file} v(div) v(ref) v(xpll.refd) v(xpll.vctrl) v(xpll.phis) v(xpll.up) v(xpll.dn) vdd#branch",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def first_edges(start, release=0.3e-9):
    """Reference delay and rstb release that put the first div edge a quarter VCO period after refd."""
    vco_period = 1 / start.f_hz
    ref_delay = start.first_div_s - vco_period / 4 - start.refd_delay_s
    while ref_delay < 0.5e-9:
        ref_delay += PERIOD
    return ref_delay, release


@dataclass
class LockFigures:
    lock_ppm: float
    power_mw: float
    phis_gap_ps: float
    first_phase_ps: float
    settle_ns: float
    rows: list


def lock_figures(table, vdd, cycles=40, limit_ppm=100):
    """Lock, power and sampler gap over the last `cycles` reference cycles of the lock run."""
    time = table["time"]
    half = vdd / 2
    divided = measure.crossings(time, table["v(div)"], half, "rise")
    refd = measure.crossings(time, table["v(xpll.refd)"], half, "rise")
    if len(divided) < cycles + 2:
        raise measure.MeasureError(f"{len(divided)} divider edges, need {cycles + 2}")

    errors = measure.cycle_errors_ppm(divided, N, F_REF)
    worst = measure.lock_ppm(divided, N, F_REF, cycles)
    first_phase = measure.phase_errors_ps(refd, divided)[0]

    # The supply current is read as flowing into the IP, hence the sign.
    window_start, window_stop = divided[-cycles - 1], divided[-1]
    power = measure.average_power_mw(time, -table["vdd#branch"], vdd, window_start, window_stop)

    opens = measure.crossings(time, table["v(xpll.phis)"], half, "fall")
    pumps = np.unique(np.concatenate([measure.crossings(time, table[name], half, "rise")
                                      for name in ("v(xpll.up)", "v(xpll.dn)")]))
    opens = opens[(opens >= window_start) & (opens < window_stop)]
    pumps = pumps[pumps >= window_start]
    gap = min(measure.gap_ps(opens, pumps, PERIOD))

    outside = np.nonzero(np.abs(errors) > limit_ppm)[0]
    settle = divided[outside[-1] + 1] if len(outside) else divided[0]
    vctrl = np.interp(divided[1:], time, table["v(xpll.vctrl)"])
    rows = list(zip(divided[1:], vctrl, errors))
    return LockFigures(worst, power, gap, first_phase, settle * 1e9, rows)


def write_transient(path, rows):
    with open(path, "w") as out:
        out.write("time_ns,vctrl_v,error_ppm\n")
        for time, vctrl, error in rows:
            out.write(f"{time * 1e9:.4f},{vctrl:.6f},{error:.2f}\n")


def icp_amps(code):
    return 20e-6 + code * 60e-6 / 7


def open_loop_gain(freq, kvco, icp, r1, c1, c2, n=N, delay=3.3e-9, f_reg=150e6):
    """Continuous-time open-loop gain with the sampling delay and the regulator's pole."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return icp * kvco / n * impedance / s * np.exp(-s * delay) / (1 + s / (2 * np.pi * f_reg))


def crossover(kvco, icp, r1, c1, c2, **options):
    """Unity-gain frequency in Hz and the phase margin in degrees."""
    grid = np.logspace(4, 10, 6001)
    gain = np.abs(open_loop_gain(grid, kvco, icp, r1, c1, c2, **options))
    below = np.nonzero(gain < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise measure.MeasureError("no unity-gain crossing between 10 kHz and 10 GHz")
    upper = below[0]
    fraction = np.log(gain[upper - 1]) / (np.log(gain[upper - 1]) - np.log(gain[upper]))
    f_c = float(np.exp(np.log(grid[upper - 1]) + fraction * (np.log(grid[upper]) - np.log(grid[upper - 1]))))
    phase = np.degrees(np.angle(open_loop_gain(f_c, kvco, icp, r1, c1, c2, **options)))
    return f_c, float(180 + phase) if phase < 0 else float(phase - 180)


SETTLE = 360e-9
LOCK_CYCLES = 40


def lock_length(start, settle=None, cycles=None):
    """Simulated time of the lock run: the first reference edge, the settling and the counted cycles."""
    settle = SETTLE if settle is None else settle
    cycles = LOCK_CYCLES if cycles is None else cycles
    return first_edges(start)[0] + settle + (cycles + 1) * PERIOD


def run_lock(folder, includes, vdd, start, settle=None, cycles=None, cosim=None, timing_mark=100e-9):
    """The lock run; returns its figures, its CPU seconds and the CPU seconds of its first stretch."""
    folder = Path(folder)
    cycles = LOCK_CYCLES if cycles is None else cycles
    stop_time = lock_length(start, settle, cycles)
    deck = folder / "lock.sp"
    deck.write_text(lock_deck(includes, vdd, start, stop_time, timing_mark, "lock.txt", cosim))
    text, seconds = run_ngspice(deck, folder / "lock.log")
    marks = analysis_marks(text)
    if len(marks) != 2:
        raise measure.MeasureError(f"lock run: {len(marks)} timing marks, expected 2")
    return lock_figures(measure.read_table(folder / "lock.txt"), vdd, cycles), seconds, marks[0]


BEHAVIOURAL = ("reg", "ring", "div23", "div23_tspc")
STANDINS = Path(__file__).resolve().parents[1] / "benches" / "standins"


def strip_subckts(text, names):
    """The netlist without the named subcircuits."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def fitted_oscillator(vctrl, slope_ghz_per_v, f_hz=F_TARGET):
    """Behavioural reg and ring that follow the measured line of the chosen band through its lock point."""
    return f"""* Behavioural reg and ring fitted to the open-loop runs of this corner, used only in benches
.subckt reg vctrl en ibias vreg vdd vss
.func lv(x) {{0.5*(1+tanh((x)/0.02))}}
Rbias ibias vss 30k
* unity gain with the regulator's 150 MHz pole, so vreg stands for vctrl in the ring below
Btarget target vss V = v(vctrl)*lv(v(en)-v(vdd)/2)
Rpole target vreg 100
Cpole vreg vss 10.6p
.ends reg

.subckt ring vreg band0 band1 band2 band3 stop p1 p2 p3 vdd vss
.func lv(x) {{0.5*(1+tanh((x)/0.02))}}
Bfreq freq vss V = max({f_hz:.6e} + {slope_ghz_per_v * 1e9:.6e}*(v(vreg)-{vctrl:.6f}), 0.5e9)*(1-lv(v(stop)-v(vdd)/2))
Rfreq freq vss 1g
Bphase vss phase I = 1p*v(freq)*u(time-1f)
Cphase phase vss 1p
Rphase phase vss 1e15
Bp1 p1 vss V = v(vdd)*0.6*0.5*(1+tanh(sin(2*pi*v(phase))/0.2))
Bp2 p2 vss V = v(vdd)*0.6*0.5*(1+tanh(sin(2*pi*(v(phase)-1/3))/0.2))
Bp3 p3 vss V = v(vdd)*0.6*0.5*(1+tanh(sin(2*pi*(v(phase)-2/3))/0.2))
.ends ring
"""


def behavioural_netlist(folder, netlist, start):
    """The leaf cells with the oscillator and divider cells replaced by behavioural ones."""
    text = strip_subckts(Path(netlist).read_text(), BEHAVIOURAL)
    text += fitted_oscillator(start.vctrl, start.extra["kvco_ghz_per_v"])
    for name in ("div23_tspc", "div23"):
        text += (STANDINS / f"{name}.sp").read_text() + "\n"
    path = Path(folder) / "cells_behavioural.spice"
    path.write_text(text)
    return path


@dataclass
class ShortFigures:
    count_ok: bool
    correction_ok: bool
    first_phase_ps: float
    last_phase_ps: float
    vctrl_step_mv: float
    power_mw: float
    phis_gap_ps: float


def short_figures(table, vdd, cycles):
    """Count and correction sign of a short run that starts in lock with div a quarter period late."""
    time = table["time"]
    half = vdd / 2
    divided = measure.crossings(time, table["v(div)"], half, "rise")
    refd = measure.crossings(time, table["v(xpll.refd)"], half, "rise")
    clock = measure.crossings(time, table["v(clk_out)"], half, "rise")
    if len(divided) < cycles + 1:
        raise measure.MeasureError(f"{len(divided)} divider edges, need {cycles + 1}")
    divided = divided[-cycles - 1:]

    counts = [int(np.count_nonzero((clock >= early) & (clock < late))) for early, late in zip(divided, divided[1:])]
    phases = measure.phase_errors_ps(refd, divided)
    vctrl = np.interp(divided, time, table["v(xpll.vctrl)"])
    power = measure.average_power_mw(time, -table["vdd#branch"], vdd, divided[0], divided[-1])

    opens = measure.crossings(time, table["v(xpll.phis)"], half, "fall")
    pumps = np.unique(np.concatenate([measure.crossings(time, table[name], half, "rise")
                                      for name in ("v(xpll.up)", "v(xpll.dn)")]))
    opens = opens[(opens >= divided[0]) & (opens < divided[-1])]
    gap = min(measure.gap_ps(opens, pumps[pumps >= divided[0]], PERIOD))

    # A late divider must pump up, so vctrl rises and the phase error shrinks.
    late = phases[0] > 0
    correction = (vctrl[-1] > vctrl[0]) == late and abs(phases[-1]) < abs(phases[0])
    return ShortFigures(all(count == N for count in counts), correction, phases[0], phases[-1],
                        (vctrl[-1] - vctrl[0]) * 1e3, power, gap)


def run_short(folder, includes, vdd, start, cycles=10, cosim=None):
    """Ten reference cycles on transistors from the lock point; returns the figures, the CPU seconds and
    the transient's CPU seconds for each 100 ns simulated."""
    folder = Path(folder)
    stop_time = first_edges(start)[0] + (cycles + 1) * PERIOD
    deck = folder / "short.sp"
    text = lock_deck(includes, vdd, start, stop_time, stop_time / 2, "short.txt", cosim)
    text = text.replace("save v(div)", "save v(clk_out) v(div)").replace("wrdata short.txt v(div)",
                                                                         "wrdata short.txt v(clk_out) v(div)")
    deck.write_text(text)
    log, seconds = run_ngspice(deck, folder / "short.log")
    marks = analysis_marks(log)
    if len(marks) != 2:
        raise measure.MeasureError(f"short run: {len(marks)} timing marks, expected 2")
    per_100ns = marks[-1] * 100e-9 / stop_time
    return short_figures(measure.read_table(folder / "short.txt"), vdd, cycles), seconds, per_100ns
