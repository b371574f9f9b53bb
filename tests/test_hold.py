"""Tests of the band hold arithmetic."""

import math

import numpy as np
import pytest

from weymark.hold import (Hold, curve, hold_case, level_frequencies, margin_mv, pick_band, side_needed, vctrl_for,
                          worst)
from weymark.measure import MeasureError
from weymark.ring import frequency_ghz

V_LOW, V_HIGH = 0.34, 0.42
GRID = (0.28, 0.31, 0.34, 0.38, 0.42, 0.45, 0.48)


def line(at_middle, slope=40.0, volts=GRID):
    """Points of a band running at_middle GHz at 0.38 V with the given GHz/V."""
    return {vctrl: at_middle + slope * (vctrl - 0.38) for vctrl in volts}


def bank(shift=0.0, volts=GRID):
    """Bands 0 to 5, 0.5 GHz apart at the window middle, band 0 fastest."""
    return {band: line(7.0 - 0.5 * band + shift, volts=volts) for band in range(6)}


# interpolation

def test_interpolates_between_points():
    points = {0.30: 2.0, 0.34: 4.0, 0.40: 7.0}
    assert vctrl_for(points, 5.5) == pytest.approx(0.37)
    assert vctrl_for(points, 4.0) == pytest.approx(0.34)


def test_pairs_and_mapping_agree():
    points = {0.30: 2.0, 0.34: 4.0, 0.40: 7.0}
    assert vctrl_for(list(points.items())[::-1], 3.0) == pytest.approx(vctrl_for(points, 3.0))


def test_outside_span_needs_extrapolation():
    points = {0.30: 2.0, 0.34: 4.0, 0.40: 7.0}
    assert vctrl_for(points, 8.0) is None
    assert vctrl_for(points, 8.0, extrapolate=True) == pytest.approx(0.42)
    assert vctrl_for(points, 1.0, extrapolate=True) == pytest.approx(0.28)
    assert side_needed(points, 8.0) == "high"
    assert side_needed(points, 1.0) == "low"
    assert side_needed(points, 3.0) is None


# margin

def test_margin_known_values():
    # linear range 0.28 to 0.48 V
    assert margin_mv(0.38, V_LOW, V_HIGH) == pytest.approx(100.0)
    assert margin_mv(0.30, V_LOW, V_HIGH) == pytest.approx(20.0)
    assert margin_mv(0.48, V_LOW, V_HIGH) == pytest.approx(0.0, abs=1e-9)
    assert margin_mv(0.49, V_LOW, V_HIGH) == pytest.approx(-10.0)
    assert margin_mv(0.25, V_LOW, V_HIGH, beyond=0.04) == pytest.approx(-50.0)


# band pick

def test_pick_nearest_middle():
    # 5.6 GHz crosses band 2 at 0.370, band 3 at 0.3825 and band 4 at 0.395
    assert pick_band(bank(), V_LOW, V_HIGH, 5.6) == (3, pytest.approx(0.3825))


def test_pick_skips_crossings_outside_window():
    # band 0 crosses 9 GHz at 0.43 V, above vhi, and band 5 never reaches it
    with pytest.raises(MeasureError, match="no band"):
        pick_band({0: line(7.0), 5: line(4.5)}, V_LOW, V_HIGH, 9.0)


def test_pick_tie_takes_lower_code_in_either_order():
    curves = {5: line(4.5 + 0.4), 6: line(4.5 - 0.4)}
    # crossings at 0.370 and 0.390, equally far from 0.38
    assert pick_band(curves, V_LOW, V_HIGH, 4.5)[0] == 5
    assert pick_band(dict(reversed(list(curves.items()))), V_LOW, V_HIGH, 4.5)[0] == 5


def test_pick_at_window_end_counts():
    assert pick_band({3: line(5.5)}, V_LOW, V_HIGH, 5.5 + 40 * 0.04)[1] == pytest.approx(V_HIGH)


# whole case

def test_case_heated_band_drifts_up():
    held = hold_case(bank(), bank(shift=-1.0, volts=GRID[2:]), 5.6, V_LOW, V_HIGH)
    # band 3 runs at 4.5 GHz at the middle when hot, so 5.6 GHz needs 0.4075 V
    assert held.band == 3
    assert held.vctrl_calibrated == pytest.approx(0.3825)
    assert held.vctrl_other == pytest.approx(0.4075)
    assert held.margin_mv == pytest.approx(72.5)
    assert not held.extrapolated


def test_case_past_the_last_point_is_extrapolated():
    other = {3: line(3.4, slope=20.0)}
    held = hold_case(bank(), other, 5.5, V_LOW, V_HIGH)
    # 0.38 + 2.1 / 20 = 0.485 V, 5 mV past the linear range
    assert held.band == 3
    assert held.vctrl_other == pytest.approx(0.485)
    assert held.margin_mv == pytest.approx(-5.0)
    assert held.extrapolated


def test_worst_in_both_orders():
    good = Hold(3, 0.38, 0.40, 12.0, False)
    bad = Hold(4, 0.39, 0.49, -3.0, True)
    first = {(20, "cold_to_hot"): good, (21, "hot_to_cold"): bad}
    second = {(21, "hot_to_cold"): bad, (20, "cold_to_hot"): good}
    assert worst(first) == ((21, "hot_to_cold"), bad)
    assert worst(second) == ((21, "hot_to_cold"), bad)


# bad input

@pytest.mark.parametrize("points", [
    {},
    {0.34: 4.0},
    {0.34: 4.0, 0.38: float("nan")},
    {0.34: 4.0, 0.38: "fast"},
    {0.34: -1.0, 0.38: 5.0},
    {0.34: 5.0, 0.38: 5.0},
    {0.34: 6.0, 0.38: 5.0},
    [(0.34, 4.0), (0.34, 5.0)],
    [(0.34, 4.0, 1.0), (0.38, 5.0, 1.0)],
    [0.34, 0.38],
    None,
])
def test_garbled_curve_raises(points):
    with pytest.raises(MeasureError):
        curve(points)


def test_bad_point_named_in_message():
    with pytest.raises(MeasureError, match="band 4 frequency"):
        curve({0.34: 4.0, 0.38: "fast"}, what="band 4")


@pytest.mark.parametrize("target", [0.0, -5.0, math.inf, "fast", None])
def test_bad_target_raises(target):
    with pytest.raises(MeasureError):
        vctrl_for({0.34: 4.0, 0.38: 5.0}, target)


def test_empty_window_raises():
    with pytest.raises(MeasureError, match="empty"):
        pick_band(bank(), V_HIGH, V_LOW, 5.6)
    with pytest.raises(MeasureError, match="empty"):
        margin_mv(0.38, V_LOW, V_LOW)


def test_no_bands_raises():
    with pytest.raises(MeasureError, match="no bands"):
        pick_band({}, V_LOW, V_HIGH, 5.6)


def test_band_missing_at_other_temperature_raises():
    other = bank(shift=-1.0, volts=GRID[2:])
    del other[3]
    with pytest.raises(MeasureError, match="band 3"):
        hold_case(bank(), other, 5.6, V_LOW, V_HIGH)


def test_worst_of_nothing_or_nan_raises():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"n20": Hold(3, 0.38, 0.40, float("nan"), False)})
    with pytest.raises(MeasureError):
        worst({"n20": 12.0})


# staircase reads

def staircase(spans, levels, tau, excess=0.11, gain=1.5, ripple=2e-3, vdd=0.7, spacing=2e-12):
    """vreg and a ring tap over a climbing staircase. Each level's vreg starts `excess` over its own value
    and decays with tau, and the ring's frequency moves `gain` times vreg's relative change."""
    time = np.linspace(0, spans[-1][1], int(round(spans[-1][1] / spacing)) + 1)
    vreg = np.full_like(time, levels[0][0] * (1 + excess))
    ghz = np.zeros_like(time)
    for (since, _), (volts, settled) in zip(spans, levels):
        on = time >= since
        vreg[on] = volts * (1 + excess * np.exp(-(time[on] - since) / tau))
        ghz[on] = settled * (1 + gain * (vreg[on] / volts - 1))
    phase = np.concatenate(([0.0], np.cumsum((ghz[1:] + ghz[:-1]) / 2 * np.diff(time) * 1e9)))
    return time, vreg + ripple * np.sin(2 * np.pi * phase), vdd / 2 * (1 + np.sin(2 * np.pi * (phase - 0.25)))


LEVELS = ((0.44, 3.0), (0.47, 3.5), (0.50, 4.0))


def test_staircase_levels_read_once_vreg_has_settled():
    spans = [(65e-12, 12e-9), (12.02e-9, 21e-9), (21.02e-9, 30e-9)]
    time, vreg, tap = staircase(spans, LEVELS, 0.9e-9, excess=0.03)
    found = level_frequencies(time, tap, vreg, 0.35, spans, 1e-4)
    assert found == pytest.approx([3.0, 3.5, 4.0], rel=1e-4)


def test_staircase_with_a_slow_vreg_fails_where_the_fixed_window_read_it():
    # The old timing: levels of 4.5, 3 and 3 ns, each read over its last 1.2 ns.
    spans = [(65e-12, 4.5e-9), (4.52e-9, 7.5e-9), (7.52e-9, 10.5e-9)]
    time, vreg, tap = staircase(spans, LEVELS, 0.9e-9, excess=0.03)
    fixed = [frequency_ghz(time, tap, 0.35, end - 1.2e-9, end, least=3) for _, end in spans]
    assert fixed[1] / 3.5 - 1 > 1e-3
    with pytest.raises(MeasureError, match="settle"):
        level_frequencies(time, tap, vreg, 0.35, spans, 1e-4)


def test_staircase_needs_three_edges_after_the_settled_time():
    spans = [(65e-12, 12e-9), (12.02e-9, 21e-9)]
    time, vreg, tap = staircase(spans, ((0.44, 0.3), (0.47, 3.5)), 0.9e-9, excess=0.03)
    with pytest.raises(MeasureError, match="12.00 ns"):
        level_frequencies(time, tap, vreg, 0.35, spans, 1e-4)
