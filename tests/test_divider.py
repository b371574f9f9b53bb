"""Tests of the divider bench's count check, search and margin."""

import numpy as np
import pytest

from weymark.divider import counts_exact, fastest_band, frequency_grid, highest_passing, margin_ghz
from weymark.measure import MeasureError

PERIOD = 1e-10


def edges(modulus, count, first=1e-9, period=PERIOD):
    return first + modulus * period * np.arange(count)


def test_exact_counts_pass():
    assert counts_exact(edges(16, 5), PERIOD, 16, least=4)
    assert counts_exact(edges(31, 3), PERIOD, 31, least=2)


def test_wrong_modulus_fails():
    # a divider stuck at 15 or 32, or counting half the input, is not exact
    assert not counts_exact(edges(15, 5), PERIOD, 16, least=4)
    assert not counts_exact(edges(32, 3), PERIOD, 31, least=2)
    assert not counts_exact(edges(31, 5), PERIOD, 16, least=4)
    assert not counts_exact(edges(16, 5), 2 * PERIOD, 16, least=4)


def test_one_slipped_interval_fails():
    times = edges(16, 6)
    times[4:] += PERIOD
    assert not counts_exact(times, PERIOD, 16, least=4)


def test_too_few_edges_fails():
    assert not counts_exact(edges(16, 4), PERIOD, 16, least=4)
    assert not counts_exact([], PERIOD, 16, least=1)


def test_latency_before_start_is_not_judged():
    times = np.concatenate(([0.1e-9], edges(16, 5)))
    assert not counts_exact(times, PERIOD, 16, least=4)
    assert counts_exact(times, PERIOD, 16, least=4, start=0.5e-9)


def test_garbled_input_raises():
    with pytest.raises(MeasureError):
        counts_exact(edges(16, 5)[::-1], PERIOD, 16, least=4)
    with pytest.raises(MeasureError):
        counts_exact([1e-9, np.nan, 3e-9], PERIOD, 16, least=1)
    with pytest.raises(MeasureError):
        counts_exact(edges(16, 5), 0, 16, least=4)
    with pytest.raises(MeasureError):
        counts_exact(edges(16, 5), PERIOD, 32, least=4)
    with pytest.raises(MeasureError):
        counts_exact(edges(16, 5), PERIOD, 16, least=0)


def test_grid():
    assert frequency_grid(6.0, 8.0, 0.5) == [6.0, 6.5, 7.0, 7.5, 8.0]
    with pytest.raises(MeasureError):
        frequency_grid(8.0, 6.0, 0.5)
    with pytest.raises(MeasureError):
        frequency_grid(6.0, 8.0, 0)


def test_bisection_finds_the_last_passing_point():
    grid = frequency_grid(6.0, 21.0, 0.5)
    found, trials = highest_passing(grid, lambda ghz: ghz <= 16.5)
    assert found == 16.5
    assert len(trials) == 5
    assert (16.5, True) in trials and (17.0, False) in trials


@pytest.mark.parametrize("limit", [6.0, 6.5, 13.0, 20.5, 21.0])
def test_bisection_at_every_position(limit):
    grid = frequency_grid(6.0, 21.0, 0.5)
    found, trials = highest_passing(grid, lambda ghz: ghz <= limit)
    assert found == limit
    assert len(trials) <= 5


def test_bisection_when_nothing_passes():
    found, trials = highest_passing([6.0, 7.0, 8.0], lambda ghz: False)
    assert found is None
    assert trials[-1] == (6.0, False)


def test_bisection_rejects_a_bad_grid():
    with pytest.raises(MeasureError):
        highest_passing([], lambda ghz: True)
    with pytest.raises(MeasureError):
        highest_passing([7.0, 6.0], lambda ghz: True)


def test_margin_takes_the_fastest_band_in_both_orders():
    assert margin_ghz(16.5, {0: 11.2, 1: 10.4}, [0, 1]) == pytest.approx(5.3)
    assert margin_ghz(16.5, {0: 10.4, 1: 11.2}, [0, 1]) == pytest.approx(5.3)
    assert fastest_band({0: 10.4, 1: 11.2}, [0, 1]) == 1
    assert fastest_band({0: 11.2, 1: 10.4}, [0, 1]) == 0


def test_margin_is_negative_when_the_ring_outruns_the_divider():
    assert margin_ghz(9.0, {0: 11.2}, [0]) == pytest.approx(-2.2)
    assert margin_ghz(0.0, {0: 11.2}, [0]) == pytest.approx(-11.2)


def test_margin_over_selectable_bands_only():
    assert margin_ghz(10.0, {0: 11.2, 1: 10.4, 2: 9.6}, [2]) == pytest.approx(0.4)


def test_margin_rejects_missing_or_garbled_input():
    with pytest.raises(MeasureError):
        margin_ghz(16.5, {0: 11.2}, [0, 1])
    with pytest.raises(MeasureError):
        margin_ghz(16.5, {0: 11.2}, [])
    with pytest.raises(MeasureError):
        margin_ghz(16.5, {0: float("nan")}, [0])
    with pytest.raises(MeasureError):
        margin_ghz(float("nan"), {0: 11.2}, [0])
    with pytest.raises(MeasureError):
        margin_ghz(-1.0, {0: 11.2}, [0])
