import math

import numpy as np
import pytest

from weymark.measure import MeasureError
from weymark import settle
from weymark.settle import fit_pole, moving_mean, settled_after

RING_HZ = 5.5e9
RIPPLE = 2e-3
STEP = 5e-3
STEP_AT = 10e-9


def uneven_time(stop, spacing=3e-12, seed=3):
    """Sample times up to stop with simulator-like uneven steps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.0, int(stop / spacing * 1.6)) * spacing
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def step_response(pole_hz, stop, level=0.4, step=STEP, ripple=RIPPLE):
    """vreg's first-order answer to a vctrl step at STEP_AT, with the ring's ripple on top."""
    time = uneven_time(stop)
    tau = 1 / (2 * math.pi * pole_hz)
    rise = np.where(time > STEP_AT, 1 - np.exp(-(time - STEP_AT) / tau), 0.0)
    wave = ripple * (np.sin(2 * math.pi * RING_HZ * time) + 0.3 * np.sin(4 * math.pi * RING_HZ * time + 1))
    return time, level + step * rise + wave


def ten_to_ninety_hz(time, values, span=4e-9):
    """The old read: a 10 to 90 % rise against the level 3 to 4 ns after the step."""
    centres, smooth = moving_mean(time, values, 1 / RING_HZ)
    before = smooth[(centres > STEP_AT - 1e-9) & (centres < STEP_AT - 0.1e-9)].mean()
    after = smooth[(centres > STEP_AT + span - 1e-9) & (centres < STEP_AT + span - 0.1e-9)].mean()
    rising = (smooth - before) / (after - before)
    late = centres > STEP_AT
    low = centres[late][np.argmax(rising[late] >= 0.1)]
    high = centres[late][np.argmax(rising[late] >= 0.9)]
    return math.log(9) / (2 * math.pi * (high - low))


# pole fit

@pytest.mark.parametrize("pole_hz", [25e6, 40e6, 100e6, 150e6])
def test_fit_pole_reads_the_pole_under_ripple(pole_hz):
    tau = 1 / (2 * math.pi * pole_hz)
    stop = STEP_AT + 6 * tau
    time, vreg = step_response(pole_hz, stop)
    pole = fit_pole(time, vreg, STEP_AT, stop, period=1 / RING_HZ)
    assert pole.pole_hz == pytest.approx(pole_hz, rel=0.02)
    assert pole.tau_s == pytest.approx(tau, rel=0.02)
    assert pole.step_volts == pytest.approx(STEP, rel=0.02)
    assert pole.residual_volts < 0.01 * STEP


def test_the_old_rise_read_misses_a_slow_pole():
    time, vreg = step_response(25e6, STEP_AT + 40e-9)
    assert ten_to_ninety_hz(time, vreg) > 100e6
    assert fit_pole(time, vreg, STEP_AT, time[-1], period=1 / RING_HZ).pole_hz == pytest.approx(25e6, rel=0.02)


def test_fit_pole_reads_a_falling_step():
    time, vreg = step_response(60e6, STEP_AT + 30e-9, step=-STEP)
    pole = fit_pole(time, vreg, STEP_AT, time[-1], period=1 / RING_HZ)
    assert pole.pole_hz == pytest.approx(60e6, rel=0.02)
    assert pole.step_volts == pytest.approx(-STEP, rel=0.02)


def test_fit_pole_takes_the_step_from_the_level_before_it():
    # A second pole ten times faster delays the start. The fitted exponential, extrapolated back to the
    # step, would overstate the step by about a tenth.
    time = uneven_time(STEP_AT + 30e-9)
    elapsed = np.clip(time - STEP_AT, 0, None)
    slow, fast = 1 / (2 * math.pi * 50e6), 1 / (2 * math.pi * 500e6)
    rise = 1 - (slow * np.exp(-elapsed / slow) - fast * np.exp(-elapsed / fast)) / (slow - fast)
    vreg = 0.4 + STEP * rise + RIPPLE * np.sin(2 * math.pi * RING_HZ * time)
    pole = fit_pole(time, vreg, STEP_AT, time[-1], period=1 / RING_HZ)
    assert pole.step_volts == pytest.approx(STEP, rel=0.01)
    assert pole.start_volts == pytest.approx(0.4, abs=0.01 * STEP)
    assert pole.pole_hz == pytest.approx(50e6, rel=0.06)


def test_fit_pole_needs_five_time_constants():
    tau = 1 / (2 * math.pi * 25e6)
    time, vreg = step_response(25e6, STEP_AT + 4 * tau)
    with pytest.raises(MeasureError, match="time constants"):
        fit_pole(time, vreg, STEP_AT, time[-1], period=1 / RING_HZ)


def test_fit_pole_refuses_a_flat_response():
    time, vreg = step_response(100e6, STEP_AT + 20e-9, step=0.0)
    with pytest.raises(MeasureError):
        fit_pole(time, vreg, STEP_AT, time[-1], period=1 / RING_HZ)


def test_fit_pole_refuses_a_ringing_response():
    time = uneven_time(STEP_AT + 30e-9)
    elapsed = np.clip(time - STEP_AT, 0, None)
    omega, damping = 2 * math.pi * 150e6, 0.3
    turn = omega * math.sqrt(1 - damping ** 2)
    response = 1 - np.exp(-damping * omega * elapsed) * (
        np.cos(turn * elapsed) + damping / math.sqrt(1 - damping ** 2) * np.sin(turn * elapsed))
    with pytest.raises(MeasureError, match="first order"):
        fit_pole(time, 0.4 + STEP * response, STEP_AT, time[-1])


@pytest.mark.parametrize("garble", ["nan", "unsorted", "short", "lengths"])
def test_fit_pole_refuses_a_garbled_record(garble):
    time, vreg = step_response(100e6, STEP_AT + 20e-9)
    if garble == "nan":
        vreg[len(vreg) // 2] = math.nan
    elif garble == "unsorted":
        time[[100, 101]] = time[[101, 100]]
    elif garble == "short":
        time, vreg = time[:10], vreg[:10]
    else:
        vreg = vreg[:-1]
    with pytest.raises(MeasureError):
        fit_pole(time, vreg, STEP_AT, time[-1] if garble != "short" else STEP_AT + 20e-9)


# settled time

@pytest.mark.parametrize("fraction", [1e-3, 1e-5])
@pytest.mark.parametrize("sign", [1, -1])
def test_settled_after_decaying_exponential(fraction, sign):
    tau, start, excess = 1e-9, 0.5e-9, 0.02
    time = uneven_time(40e-9, spacing=5e-12)
    values = 0.4 * (1 + sign * excess * np.exp(-np.clip(time - start, 0, None) / tau))
    settled = settled_after(time, values, start, time[-1], fraction)
    spacing = np.max(np.diff(time))
    assert settled == pytest.approx(start + tau * math.log(excess / fraction), abs=spacing)


def test_settled_after_with_ripple_takes_the_moving_mean():
    tau, excess = 2e-9, 0.05
    time = uneven_time(50e-9)
    values = 0.4 * (1 + excess * np.exp(-time / tau)) + RIPPLE * np.sin(2 * math.pi * RING_HZ * time)
    expected = tau * math.log(excess / 1e-4)
    assert settled_after(time, values, 0, time[-1], 1e-4, period=1 / RING_HZ) == pytest.approx(expected, abs=20e-12)
    # the bare ripple is 5e-3 of the level, so without the mean the signal never settles
    with pytest.raises(MeasureError, match="settle"):
        settled_after(time, values, 0, time[-1], 1e-4)


def test_settled_after_returns_the_later_time_when_the_signal_moves_again():
    time = uneven_time(40e-9, spacing=5e-12)
    values = 0.4 * (1 + 0.01 * np.exp(-time / 1e-9))
    bump = (time > 12e-9) & (time < 14e-9)
    values[bump] += 1e-3
    settled = settled_after(time, values, 0, time[-1], 1e-4)
    assert settled == pytest.approx(14e-9, abs=np.max(np.diff(time)))


def test_settled_after_starts_at_start_when_settled_throughout():
    time = uneven_time(10e-9)
    values = np.full_like(time, 0.4)
    assert settled_after(time, values, 2e-9, 8e-9, 1e-4) == pytest.approx(2e-9, abs=np.max(np.diff(time)))


def test_settled_after_fails_when_the_signal_never_settles():
    time = uneven_time(20e-9)
    ramp = 0.4 + 0.01 * time / time[-1]
    with pytest.raises(MeasureError, match="settle"):
        settled_after(time, ramp, 0, time[-1], 1e-4)
    slow = 0.4 * (1 + 0.05 * np.exp(-time / 10e-9))
    with pytest.raises(MeasureError, match="settle"):
        settled_after(time, slow, 0, time[-1], 1e-4)


@pytest.mark.parametrize("garble", ["nan", "unsorted", "lengths", "few", "outside", "zero", "fraction"])
def test_settled_after_refuses_a_garbled_input(garble):
    time = uneven_time(20e-9)
    values = 0.4 * (1 + 0.01 * np.exp(-time / 1e-9))
    start, stop, fraction = 0.0, time[-1], 1e-4
    if garble == "nan":
        values[50] = math.nan
    elif garble == "unsorted":
        time[[60, 61]] = time[[61, 60]]
    elif garble == "lengths":
        values = values[:-2]
    elif garble == "few":
        start, stop = 5e-9, 5.01e-9
    elif garble == "outside":
        stop = time[-1] + 1e-9
    elif garble == "zero":
        values = np.zeros_like(time)
    else:
        fraction = -1e-4
    with pytest.raises(MeasureError):
        settled_after(time, values, start, stop, fraction)


def test_moving_mean_cancels_a_whole_period_of_ripple():
    time = uneven_time(5e-9)
    values = 0.4 + RIPPLE * np.sin(2 * math.pi * RING_HZ * time + 0.3)
    centres, smooth = moving_mean(time, values, 1 / RING_HZ)
    assert centres[0] >= 0.5 / RING_HZ and centres[-1] <= time[-1] - 0.5 / RING_HZ
    assert np.max(np.abs(smooth - 0.4)) < 1e-3 * RIPPLE


def test_pole_bound_is_below_the_true_pole_and_near_it():
    time = np.arange(0, 40e-9, 1e-12)
    for pole in (100e6, 400e6):
        tau = 1 / (2 * np.pi * pole)
        values = 0.5 + 0.005 * (time > 10e-9) * (1 - np.exp(-(time - 10e-9) / tau))
        bound = settle.pole_bound(time, values, 10e-9, time[-1])
        assert 0.9 * pole < bound.pole_hz <= 1.01 * pole
        assert bound.step_volts == pytest.approx(0.005, rel=1e-3)


def test_pole_bound_of_a_ringing_response_is_set_by_its_last_excursion():
    time = np.arange(0, 40e-9, 1e-12)
    after = np.clip(time - 10e-9, 0, None)
    ringing = 0.5 + 0.005 * (time > 10e-9) * (1 - np.exp(-after / 1e-9) * np.cos(2 * np.pi * after / 2e-9))
    slower = 0.5 + 0.005 * (time > 10e-9) * (1 - np.exp(-after / 2e-9) * np.cos(2 * np.pi * after / 2e-9))
    assert settle.pole_bound(time, slower, 10e-9, time[-1]).pole_hz < settle.pole_bound(time, ringing, 10e-9, time[-1]).pole_hz


def test_pole_bound_fails_on_a_flat_or_unsettled_response():
    time = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(MeasureError):
        settle.pole_bound(time, np.full_like(time, 0.5), 10e-9, time[-1])
    ramp = 0.5 + 0.001 * np.clip(time - 10e-9, 0, None) / 1e-9
    with pytest.raises(MeasureError):
        settle.pole_bound(time, ramp, 10e-9, time[-1])


# settled time within a fixed band

@pytest.mark.parametrize("sign", [1, -1])
def test_settled_within_a_fixed_band(sign):
    tau, start = 1e-9, 0.5e-9
    time = uneven_time(40e-9, spacing=5e-12)
    values = 0.4 + sign * 0.02 * np.exp(-np.clip(time - start, 0, None) / tau)
    settled = settle.settled_within(time, values, start, time[-1], 1e-4)
    assert settled == pytest.approx(start + tau * math.log(0.02 / 1e-4), abs=np.max(np.diff(time)))
    assert settle.final_value(time, values, start, time[-1]) == pytest.approx(0.4, abs=1e-9)


def test_settled_within_allows_a_final_value_of_zero():
    time = uneven_time(40e-9, spacing=5e-12)
    values = 0.01 * np.exp(-time / 1e-9)
    assert settle.settled_within(time, values, 0, time[-1], 1e-4) == pytest.approx(1e-9 * math.log(100),
                                                                                  abs=np.max(np.diff(time)))


@pytest.mark.parametrize("band", [0, -1e-3, math.nan, "wide"])
def test_settled_within_refuses_a_band_that_is_not_positive(band):
    time = uneven_time(20e-9)
    with pytest.raises(MeasureError):
        settle.settled_within(time, 0.4 + 0.01 * np.exp(-time / 1e-9), 0, time[-1], band)
