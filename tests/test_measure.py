"""Tests of weymark.measure against signals with known answers."""

from pathlib import Path

import numpy as np
import pytest

from weymark.measure import (
    MeasureError,
    average_power_mw,
    check_log,
    cpu_seconds,
    crossings,
    cycle_errors_ppm,
    gap_ps,
    lock_ppm,
    phase_errors_ps,
    read_table,
    signoff_environment,
)

CASES = Path(__file__).parent / "cases"
F_REF = 250e6
T_REF = 1 / F_REF


def clock(period, duty, edge, stop, step=1e-12, delay=50e-12):
    """Trapezoid clock of 0 to 0.7 V with linear edges."""
    t = np.arange(0, stop, step)
    phase = np.mod(t - delay, period)
    high = duty * period
    corners = [0, edge, high, high + edge, period]
    return t, np.interp(phase, corners, [0, 0.7, 0.7, 0, 0])


def edges_from_periods(periods, start=1e-9):
    return start + np.concatenate(([0], np.cumsum(periods)))


# ngspice table

def test_table_crossings_match_ngspice():
    table = read_table(CASES / "rc_wrdata.txt")
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert len(table["time"]) == 93
    assert table["V(B)"] is table["v(b)"]

    # Expected times are the meas results in rc_wrdata.log.
    rise = crossings(table["time"], table["v(b)"], 0.35, "rise")
    fall = crossings(table["time"], table["v(b)"], 0.35, "fall")
    assert rise[0] == pytest.approx(1.770709e-10, rel=1e-6)
    assert fall[0] == pytest.approx(4.874095e-10, rel=1e-6)
    assert crossings(table["time"], table["v(a)"], 0.35, "rise")[0] == pytest.approx(1.075e-10, rel=1e-6)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    (" time v(a)\n", "no data"),
    (" time v(a)\n 0 1\n 1e-12\n", "short row"),
    (" time v(a)\n 0 1\n 1e-12 0.7 0.2\n", "long row"),
    (" time v(a)\n 0 1\n 1e-12 abc\n", "text"),
    (" time v(a)\n 0 nan\n", "nan"),
    (" time v(a) time v(b)\n 0 1 0 2\n", "repeated name"),
    (" 0 1\n 1e-12 0.5\n", "no header"),
])
def test_table_garbled_raises(tmp_path, text, reason):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_table_missing_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


# Edges and frequency

def test_clean_clock_edges_and_frequency():
    period = 1 / 5.5e9
    t, v = clock(period, duty=0.3, edge=15e-12, stop=30e-9)
    rise = crossings(t, v, 0.35, "rise")
    fall = crossings(t, v, 0.35, "fall")

    # Mid-level of a linear edge is half the edge time after its start.
    k = np.arange(len(rise))
    assert np.allclose(rise, 50e-12 + k * period + 7.5e-12, rtol=0, atol=1e-16)
    assert np.allclose(fall[:len(k)], 50e-12 + k * period + 0.3 * period + 7.5e-12, rtol=0, atol=1e-16)

    divided = rise[::22]
    errors = cycle_errors_ppm(divided, 22, F_REF)
    assert len(errors) == len(divided) - 1
    assert np.max(np.abs(errors)) < 1e-3


def test_crossings_bad_input_raises():
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(0, 0.7, 11)
    with pytest.raises(MeasureError):
        crossings(t, v, 0.35, "rising")
    with pytest.raises(MeasureError):
        crossings(t, v[:-1], 0.35, "rise")
    with pytest.raises(MeasureError):
        crossings(t[::-1], v, 0.35, "rise")
    with pytest.raises(MeasureError):
        crossings(t[:1], v[:1], 0.35, "rise")


def test_cycle_errors_step_and_sign():
    fast = T_REF / (1 + 100e-6)
    slow = T_REF / (1 - 250e-6)
    edges = edges_from_periods([T_REF] * 3 + [fast] * 3 + [slow] * 2)
    errors = cycle_errors_ppm(edges, 22, F_REF)
    assert np.allclose(errors, [0, 0, 0, 100, 100, 100, -250, -250], rtol=0, atol=1e-6)

    with pytest.raises(MeasureError):
        cycle_errors_ppm([1e-9], 22, F_REF)
    with pytest.raises(MeasureError):
        cycle_errors_ppm(edges[::-1], 22, F_REF)
    with pytest.raises(MeasureError):
        cycle_errors_ppm(edges, 22, 0)


def periods_for(errors_ppm):
    return [T_REF / (1 + error * 1e-6) for error in errors_ppm]


@pytest.mark.parametrize("window, worst", [
    ([-120, 30, 10, 5, 2], 120),
    ([2, 5, 10, 30, -120], 120),
    ([90, -20, 3, -7, 60], 90),
    ([4, -7, 60, -20, 90], 90),
])
def test_lock_ppm_picks_worst(window, worst):
    settling = [5000, -3000, 800]
    edges = edges_from_periods(periods_for(settling + window))
    assert lock_ppm(edges, 22, F_REF, cycles=len(window)) == pytest.approx(worst, abs=1e-6)


def test_lock_ppm_too_few_cycles_raises():
    edges = edges_from_periods([T_REF] * 39)
    with pytest.raises(MeasureError):
        lock_ppm(edges, 22, F_REF)
    with pytest.raises(MeasureError):
        lock_ppm(edges, 22, F_REF, cycles=0)
    assert lock_ppm(edges_from_periods([T_REF] * 40), 22, F_REF) == pytest.approx(0, abs=1e-6)


# Power

def test_power_of_step_and_ramp():
    t = np.linspace(0, 1e-6, 1001)
    step = np.where(t < 0.5e-6, 10e-3, 20e-3)
    assert average_power_mw(t, step, 0.7, 0.2e-6, 0.4e-6) == pytest.approx(7.0, rel=1e-9)
    assert average_power_mw(t, step, 0.7, 0.6e-6, 0.8e-6) == pytest.approx(14.0, rel=1e-9)

    # Window ends fall between samples, and the linear ramp is integrated exactly.
    ramp = t / 1e-6 * 10e-3
    volts = np.full(len(t), 0.735)
    assert average_power_mw(t, ramp, volts, 0.2505e-6, 0.7505e-6) == pytest.approx(0.735 * 5.005, rel=1e-9)


def test_power_bad_interval_raises():
    t = np.linspace(0, 1e-6, 11)
    current = np.full(11, 1e-3)
    with pytest.raises(MeasureError):
        average_power_mw(t, current, 0.7, -1e-9, 0.5e-6)
    with pytest.raises(MeasureError):
        average_power_mw(t, current, 0.7, 0.5e-6, 1.1e-6)
    with pytest.raises(MeasureError):
        average_power_mw(t, current, 0.7, 0.5e-6, 0.4e-6)
    with pytest.raises(MeasureError):
        average_power_mw(t, current[:-1], 0.7, 0.1e-6, 0.4e-6)


# Phase and sampler gap

def test_phase_error_sign_and_pairing():
    ref = np.arange(10) * T_REF
    late = ref[1:6] + 30e-12
    early = ref[1:6] - 12e-12
    assert np.allclose(phase_errors_ps(ref, late), 30, atol=1e-6)
    assert np.allclose(phase_errors_ps(ref, early), -12, atol=1e-6)

    # Past half a period an edge pairs with the next reference edge.
    assert phase_errors_ps(ref, [1.9e-9, 2.2e-9, 5.5e-9]) == pytest.approx([1900, -1800, 1500], abs=1e-6)

    with pytest.raises(MeasureError):
        phase_errors_ps([], late)


def test_gap_known_answer():
    opens = np.arange(6) * T_REF
    pumps = np.sort(np.concatenate((opens + 0.8e-9, opens + 0.85e-9)))[:-2]
    gaps = gap_ps(opens, pumps, period=T_REF)
    assert gaps == pytest.approx([800] * 5, abs=1e-6)

    shifted = pumps.copy()
    shifted[4] = shifted[4] - 0.3e-9
    assert min(gap_ps(opens, shifted, period=T_REF)) == pytest.approx(500, abs=1e-6)


def test_gap_bad_input_raises():
    opens = np.arange(6) * T_REF + 10e-9
    with pytest.raises(MeasureError):
        gap_ps(opens, [1e-9, 2e-9])
    with pytest.raises(MeasureError):
        gap_ps(opens, [opens[0] + 0.8e-9, opens[-1] + 0.8e-9], period=T_REF)
    with pytest.raises(MeasureError):
        gap_ps(opens, [])


# ngspice logs

def test_check_log_catches_abort():
    text = (CASES / "timestep_abort.log").read_text()
    with pytest.raises(MeasureError, match="Timestep too small"):
        check_log(text)


def test_check_log_measure_failure():
    text = (CASES / "rc_wrdata.log").read_text()
    with pytest.raises(MeasureError, match="b_never"):
        check_log(text)
    seconds = check_log(text, may_fail=["b_never"])
    assert seconds == pytest.approx(0.000604358)
    assert cpu_seconds(text) == seconds


@pytest.mark.parametrize("line", [
    "foo: no such command available in ngspice",
    "Error: unknown subckt: xpll.xring",
    "Unable to open file spice/ring.sp",
    "run simulation(s) aborted",
    "Fatal error: out of memory",
    "osdi load error: cannot find bsimcmg.osdi",
])
def test_check_log_error_lines(line):
    with pytest.raises(MeasureError):
        check_log("Circuit: deck\n" + line + "\n")


def test_check_log_passes_kit_run():
    text = (CASES / "kit_inverter.log").read_text()
    assert check_log(text) == pytest.approx(0.0512948)


def test_check_log_clean_and_cpu_time():
    text = "Circuit: deck\nfreq_ghz = 5.51\nTotal CPU time (seconds) = 12.5\n"
    assert check_log(text) == 12.5
    assert check_log("Circuit: deck\nfreq_ghz = 5.51\n") is None
    with pytest.raises(MeasureError):
        cpu_seconds("Circuit: deck\n")
    with pytest.raises(MeasureError):
        check_log("")


def test_signoff_environment_returns_the_named_variables():
    environ = {"SIGNOFF_DIR": "/run", "SIGNOFF_VDD": "0.7", "OTHER": "x"}
    assert signoff_environment(("SIGNOFF_DIR", "SIGNOFF_VDD"), environ) == {"SIGNOFF_DIR": "/run",
                                                                             "SIGNOFF_VDD": "0.7"}


def test_signoff_environment_names_what_is_missing_or_empty():
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER"), {"SIGNOFF_DIR": "/run"})
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        signoff_environment(("SIGNOFF_VDD",), {"SIGNOFF_VDD": ""})
