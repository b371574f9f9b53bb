"""Loop equations of the sampled charge-pump loop."""

import math
from dataclasses import dataclass, fields

import numpy as np

from weymark import measure

N = 22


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


@dataclass(kw_only=True)
class LoopParams:
    """One operating point of the loop, in SI units (kvco in Hz/V)."""

    kvco: float
    icp: float
    icp_mismatch: float = 0.0
    r1: float
    c1: float
    c2: float
    cs: float
    n: float
    f_ref: float = 250e6
    tau_share: float = 0.26e-9
    reg_pole: float = 150e6
    refd_delay: float = 0.81e-9
    phis_close: float = 0.1e-9
    pfd_reset: float = 43e-12


def checked(params):
    """The parameters as floats, raising MeasureError on any value the loop cannot have."""
    values = {}
    for item in fields(LoopParams):
        try:
            value = float(getattr(params, item.name))
        except (TypeError, ValueError):
            raise measure.MeasureError(f"{item.name}: not a number") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"{item.name}: not finite ({value})")
        values[item.name] = value

    for name in ("kvco", "icp", "r1", "c1", "c2", "cs", "n", "f_ref", "tau_share", "reg_pole"):
        if values[name] <= 0:
            raise measure.MeasureError(f"{name}: must be positive, got {values[name]}")
    for name in ("refd_delay", "phis_close", "pfd_reset"):
        if values[name] < 0:
            raise measure.MeasureError(f"{name}: must not be negative, got {values[name]}")
    if values["icp_mismatch"] <= -1:
        raise measure.MeasureError(f"icp_mismatch: {values['icp_mismatch']} leaves no down current")
    half = 0.5 / values["f_ref"]
    if values["phis_close"] >= half or values["refd_delay"] >= half + values["phis_close"]:
        raise measure.MeasureError("refd or the sampler's closing falls outside the reference cycle")
    return LoopParams(**values)


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 18):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


# state: Cs, vctrl on C2, the node of R1 and C1, the regulator's output and the VCO's excess cycles
VS, VC, VZ, VREG, PHASE = range(5)


class SampledLoop:
    """State-space form of one reference cycle: the pump onto Cs with phis open, then sharing."""

    def __init__(self, params):
        self.params = p = checked(params)
        self.period = 1 / p.f_ref
        self.f_vco = p.n * p.f_ref
        self.open_time = self.period / 2 + p.phis_close
        self.closed_time = self.period - self.open_time

        open_phase = np.zeros((5, 5))
        open_phase[VC, VC] = -1 / (p.r1 * p.c2)
        open_phase[VC, VZ] = 1 / (p.r1 * p.c2)
        open_phase[VZ, VZ] = -1 / (p.r1 * p.c1)
        open_phase[VZ, VC] = 1 / (p.r1 * p.c1)
        open_phase[VREG, VREG] = -2 * math.pi * p.reg_pole
        open_phase[VREG, VC] = 2 * math.pi * p.reg_pole
        open_phase[PHASE, VREG] = p.kvco

        # The switch resistance follows from the sharing time constant of Cs against C2.
        switch = p.tau_share * (p.cs + p.c2) / (p.cs * p.c2)
        closed_phase = open_phase.copy()
        closed_phase[VS, VS] -= 1 / (switch * p.cs)
        closed_phase[VS, VC] += 1 / (switch * p.cs)
        closed_phase[VC, VC] -= 1 / (switch * p.c2)
        closed_phase[VC, VS] += 1 / (switch * p.c2)

        self.open_phase = open_phase
        self.closed_phase = closed_phase
        self.open_step = expm(open_phase * self.open_time)
        self.closed_step = expm(closed_phase * self.closed_time)
        self.cycle = self.closed_step @ self.open_step
        self.charge_in = self.closed_step[:, VS] / p.cs

    def phase_at(self, state, time):
        """The VCO's excess cycles a time after ref rises, with phis still open."""
        return float(expm(self.open_phase * time)[PHASE] @ state)

    def gain_slope(self):
        """Charge per second of phase error on the side of the detector that the lock point uses."""
        p = self.params
        return p.icp if p.icp_mismatch >= 0 else p.icp * (1 + p.icp_mismatch)

    def static_offset(self):
        """div minus refd in lock, where up and down charge cancel over the reset pulse."""
        p = self.params
        if p.icp_mismatch >= 0:
            return p.icp_mismatch * p.pfd_reset
        return p.icp_mismatch * p.pfd_reset / (1 + p.icp_mismatch)


def share_interval(params):
    """Time from 1/e to 1/e^2 of the gap between Cs and vctrl once phis closes, as a bench reads it."""
    loop = SampledLoop(params)
    p = loop.params
    closed = loop.closed_phase
    step = 0.5e-12
    advance = expm(closed * step)
    state = np.zeros(5)
    state[VS] = 1.0
    times, gaps = [0.0], [1.0]
    while gaps[-1] > math.exp(-2.5) and times[-1] < loop.closed_time:
        state = advance @ state
        times.append(times[-1] + step)
        gaps.append(state[VS] - state[VC])
    times, gaps = np.array(times), np.array(gaps)
    if gaps[-1] > math.exp(-2):
        raise measure.MeasureError(f"Cs and vctrl do not settle while phis is closed (tau_share {p.tau_share:g} s)")
    first, second = (np.interp(-level, -gaps, times) for level in (math.exp(-1), math.exp(-2)))
    return float(second - first)


def open_loop_response(params, freqs):
    """Loop gain L on the unit circle, the phase error fed back being -L times itself."""
    loop = SampledLoop(params)
    p = loop.params
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise measure.MeasureError("frequencies must be finite and positive")

    # The div edge reads the phase at refd, part way into the open phase.
    sample = expm(loop.open_phase * (p.refd_delay + loop.static_offset()))[PHASE]
    scale = loop.gain_slope() / loop.f_vco
    response = []
    for z in np.exp(2j * np.pi * freqs / p.f_ref):
        state = np.linalg.solve(z * np.eye(5) - loop.cycle, loop.charge_in)
        response.append(scale * sample @ state)
    return np.array(response)


@dataclass
class Margins:
    bw_mhz: float
    pm_deg: float
    bw3db_mhz: float


def _refine(function, low, high, count=60):
    """Bisection on a log scale for the frequency where function changes sign."""
    for _ in range(count):
        middle = math.sqrt(low * high)
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def margins(params):
    """Open-loop unity-gain frequency, phase margin and closed-loop -3 dB bandwidth."""
    p = checked(params)
    grid = np.logspace(math.log10(p.f_ref * 1e-6), math.log10(p.f_ref / 2), 1201)
    gain = open_loop_response(p, grid)
    magnitude = np.abs(gain)

    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise measure.MeasureError("no unity-gain crossing below half the reference frequency")
    first = below[0]

    def excess(freq):
        return math.log(abs(open_loop_response(p, freq)[0]))

    f_unity = _refine(excess, grid[first - 1], grid[first])

    # Unwrap from the low end, where the double integrator puts -L near 0 degrees.
    phases = np.unwrap(np.angle(-gain[:first]))
    unity_phase = np.angle(-open_loop_response(p, f_unity)[0])
    unity_phase += 2 * math.pi * round((phases[-1] - unity_phase) / (2 * math.pi))
    pm = math.degrees(unity_phase)

    closed = np.abs(gain / (1 + gain))
    low_side = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if len(low_side) == 0 or low_side[0] == 0:
        raise measure.MeasureError("no closed-loop -3 dB point below half the reference frequency")
    edge = low_side[0]

    def closed_excess(freq):
        value = open_loop_response(p, freq)[0]
        return abs(value / (1 + value)) - 1 / math.sqrt(2)

    f_3db = _refine(closed_excess, grid[edge - 1], grid[edge])
    return Margins(f_unity / 1e6, pm, f_3db / 1e6)


def phase_step_response(params, step_s, cycles):
    """div minus refd of each cycle after a step of the reference at cycle 0, in seconds.

    The loop starts in lock, and the response is the difference of the stepped run and one
    without the step, as the transistor runs take it.
    """
    loop = SampledLoop(params)
    try:
        step = float(step_s)
    except (TypeError, ValueError):
        raise measure.MeasureError("step: not a number") from None
    if not math.isfinite(step):
        raise measure.MeasureError("step: not finite")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise measure.MeasureError(f"cycles must be a positive integer, got {cycles!r}")

    stepped = _run(loop, step, cycles)
    still = _run(loop, 0.0, cycles)
    return stepped - still


def _run(loop, step, cycles, vctrl_error=0.0):
    p = loop.params
    up_current = p.icp
    down_current = p.icp * (1 + p.icp_mismatch)
    locked_div = p.refd_delay + loop.static_offset()
    state = np.zeros(5)
    state[[VS, VC, VZ, VREG]] = vctrl_error
    errors = []

    for _ in range(cycles):
        # div edge from ref rise, found by iterating on the phase gathered before it
        div = locked_div - step - state[PHASE] / loop.f_vco
        for _ in range(3):
            div = locked_div - step - loop.phase_at(state, max(div, 0.0)) / loop.f_vco
        error = div - p.refd_delay
        errors.append(error)

        # pump charge while Cs is isolated
        end = max(div, p.refd_delay) + p.pfd_reset
        if min(div, p.refd_delay) < 0 or end > loop.open_time:
            raise measure.MeasureError(f"a pump pulse of {error * 1e12:.1f} ps leaves the open phase")
        charge = up_current * (end - p.refd_delay) - down_current * (end - div)

        state = loop.cycle @ state + loop.charge_in * charge
    return np.array(errors)


def settling_cycles(params, step_s, vctrl_error_v=0.0, limit_ppm=100.0, most=400):
    """Reference cycles from the step until every later cycle's frequency error stays within limit_ppm.

    The loop starts in lock but for a vctrl error_v on the filter (a frequency error of kvco times
    it), and the reference moves by step_s at cycle 0, as a lock run starts.
    """
    loop = SampledLoop(params)
    values = []
    for name, value in (("step", step_s), ("vctrl error", vctrl_error_v), ("limit", limit_ppm)):
        try:
            values.append(float(value))
        except (TypeError, ValueError):
            raise measure.MeasureError(f"{name}: not a number") from None
        if not math.isfinite(values[-1]):
            raise measure.MeasureError(f"{name}: not finite")
    step, error, limit = values
    if not limit > 0:
        raise measure.MeasureError(f"limit must be positive, got {limit}")

    errors = _run(loop, step, most, error)
    ppm = np.abs(np.diff(errors)) * loop.params.f_ref * 1e6
    outside = np.nonzero(ppm > limit)[0]
    if len(outside) and outside[-1] >= len(ppm) - 10:
        raise measure.MeasureError(f"the loop is not within {limit:g} ppm after {most} cycles")
    return int(outside[-1]) + 1 if len(outside) else 0


def relock_offsets(measured, below=0.5, above=1.0, step=0.25):
    """First-edge offsets for the relock sweep in VCO periods, from below under the least measured
    offset to above over the greatest, in steps, with both measured ends on the list."""
    try:
        values = [float(value) for value in measured]
    except (TypeError, ValueError):
        raise measure.MeasureError("first-edge offsets: not a list of numbers") from None
    if not values:
        raise measure.MeasureError("first-edge offsets: none measured")
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError("first-edge offsets: not finite")
    if not (below >= 0 and above >= 0 and step > 0):
        raise measure.MeasureError("first-edge offsets: below and above must not be negative, step positive")

    least, greatest = min(values), max(values)
    low, high = least - below, greatest + above
    grid = [low + index * step for index in range(math.ceil((high - low) / step - 1e-9))]
    return sorted({round(value, 4) for value in (*grid, least, greatest, high)})
