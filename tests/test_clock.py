"""Tests of the output clock's pulse measure."""

import numpy as np
import pytest

from weymark.clock import pulses, worst
from weymark.measure import MeasureError, read_table

VDD = 0.7
PERIOD = 200e-12
RISE = 15e-12
STEP = 0.5e-12


def waveform(edges, stop, start_high=False, bumps=()):
    """A clock with linear edges of RISE between each edge time in turn, from low (or high), and
    triangular bumps given as (time, width, height) added on top."""
    time = np.arange(0.0, stop, STEP)
    values = np.full_like(time, VDD if start_high else 0.0)
    level = start_high
    for edge in edges:
        level = not level
        ramp = np.clip((time - edge) / RISE + 0.5, 0.0, 1.0)
        values = np.where(time >= edge - RISE / 2, VDD * ramp if level else VDD * (1 - ramp), values)
    for at, width, height in bumps:
        values = values + height * np.clip(1 - np.abs(time - at) / (width / 2), 0.0, None)
    return time, values


def square(first, pulses_, high=PERIOD / 2, low=PERIOD / 2):
    edges = []
    for index in range(pulses_):
        rise = first + index * (high + low)
        edges += [rise, rise + high]
    return edges


def test_clean_square_reads_half():
    edges = square(1e-9, 10)
    time, values = waveform(edges, 4e-9)
    found = pulses(time, values, VDD)
    assert found.first_s == pytest.approx(edges[0], abs=0.1e-12)
    assert found.last_s == pytest.approx(edges[-1], abs=0.1e-12)
    assert found.wake == pytest.approx(0.5, abs=0.01)
    assert found.entry == pytest.approx(0.5, abs=0.01)
    assert found.period_s == pytest.approx(PERIOD, rel=1e-3)
    assert found.excursion < 0.005


@pytest.mark.parametrize("width", [40e-12, 80e-12])
def test_runt_at_the_wake_reads_its_width(width):
    edges = [1e-9, 1e-9 + width] + square(1e-9 + width + PERIOD / 2, 10)
    time, values = waveform(edges, 4e-9)
    found = pulses(time, values, VDD)
    assert found.wake == pytest.approx(width / PERIOD, abs=0.01)
    assert found.entry == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("width", [30e-12, 60e-12])
def test_short_last_low_reads_its_width(width):
    edges = square(1e-9, 8)
    last = edges[-1]
    edges += [last + width, last + width + PERIOD / 2]
    time, values = waveform(edges, 4e-9)
    found = pulses(time, values, VDD)
    assert found.entry == pytest.approx(width / PERIOD, abs=0.01)
    assert found.wake == pytest.approx(0.5, abs=0.01)
    assert found.shortest == found.entry


def test_duty_cycle_reads_the_short_phase():
    time, values = waveform(square(1e-9, 10, high=0.3 * PERIOD, low=0.7 * PERIOD), 4e-9)
    found = pulses(time, values, VDD)
    assert found.wake == pytest.approx(0.3, abs=0.01)
    assert found.entry == pytest.approx(0.3, abs=0.01)


def test_swapped_stopped_level_reads_full_excursion():
    # An output that rests high reads as a stopped excursion of the whole rail.
    time, values = waveform(square(1e-9, 10), 4e-9, start_high=True)
    assert pulses(time, values, VDD).excursion == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("height", [0.035, 0.2])
def test_partial_pulse_after_the_stop(height):
    edges = square(1e-9, 10)
    time, values = waveform(edges, 4e-9, bumps=[(edges[-1] + 150e-12, 60e-12, height)])
    assert pulses(time, values, VDD).excursion == pytest.approx(height / VDD, abs=0.005)


def test_bump_before_the_first_edge():
    time, values = waveform(square(1e-9, 10), 4e-9, bumps=[(0.9e-9, 40e-12, 0.1)])
    assert pulses(time, values, VDD).excursion == pytest.approx(0.1 / VDD, abs=0.005)


def test_too_few_crossings_fail():
    time, values = waveform(square(1e-9, 2), 2e-9)
    with pytest.raises(MeasureError):
        pulses(time, values, VDD)


@pytest.mark.parametrize("values", [[0.0, np.nan, 0.7, 0.0], [0.0, 0.7]])
def test_garbled_signal_fails(values):
    with pytest.raises(MeasureError):
        pulses(np.arange(4) * 1e-12, values, VDD)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "clock_0.txt")


@pytest.mark.parametrize("vdd", [0.0, float("nan"), "garbled"])
def test_bad_supply_fails(vdd):
    time, values = waveform(square(1e-9, 10), 4e-9)
    with pytest.raises(MeasureError):
        pulses(time, values, vdd)


@pytest.mark.parametrize("values, index", [([0.5, 0.3], 1), ([0.3, 0.5], 0)])
def test_worst_pulse_in_both_orders(values, index):
    assert worst(values) == (0.3, index)


@pytest.mark.parametrize("values, index", [([0.02, 0.08], 1), ([0.08, 0.02], 0)])
def test_worst_excursion_in_both_orders(values, index):
    assert worst(values, highest=True) == (0.08, index)


@pytest.mark.parametrize("values", [[], [0.4, float("nan")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(MeasureError):
        worst(values)
