"""Tests of the ring bench's band figures."""

import math

import numpy as np
import pytest

from weymark.measure import MeasureError
from weymark.ring import band_ends, frequency_ghz, gain_ghz_per_v, pick_band, range_figures, settled_read
from signals import regulated_clock  # noqa: E402


def ladder(bands=16, top=8.0, step=0.25, span=1.0):
    """Band b runs from top - b*step to top - b*step + span GHz."""
    return {band: (top - band * step, top - band * step + span) for band in range(bands)}


def test_known_ladder():
    figures = range_figures(ladder())
    assert figures["f_low_ghz"] == pytest.approx(4.25)
    assert figures["f_high_ghz"] == pytest.approx(9.0)
    # each neighbour pair shares 0.75 GHz of a 1 GHz span
    assert figures["overlap_pct"] == pytest.approx(75.0)
    assert figures["span_over_step"] == pytest.approx(4.0)


def test_gap_gives_negative_overlap():
    points = ladder()
    points[5] = (6.75, 7.0)
    points[4] = (7.1, 8.0)
    # 0.1 GHz is missing between bands 5 and 4, against the 0.25 GHz span of band 5
    assert range_figures(points)["overlap_pct"] == pytest.approx(-40.0)


def test_worst_pair_in_both_orders():
    wide = ladder()
    narrow_low = dict(wide)
    narrow_low[15] = (4.25, 4.6)
    narrow_high = dict(wide)
    narrow_high[0] = (8.4, 9.0)
    # 15 to 14: (4.6 - 4.5) / 0.35; 0 to 1: (7.75 + 1 - 8.4) / 0.6
    assert range_figures(narrow_low)["overlap_pct"] == pytest.approx(0.1 / 0.35 * 100)
    assert range_figures(narrow_high)["overlap_pct"] == pytest.approx(0.35 / 0.6 * 100)


def test_low_and_high_pick_the_extremes():
    points = ladder()
    points[3] = (3.9, points[3][1])
    points[12] = (points[12][0], 9.4)
    figures = range_figures(points)
    assert figures["f_low_ghz"] == pytest.approx(3.9)
    assert figures["f_high_ghz"] == pytest.approx(9.4)


def test_bands_sorted_by_frequency_not_code():
    points = ladder()
    reversed_points = {15 - band: ends for band, ends in points.items()}
    assert range_figures(reversed_points) == pytest.approx(range_figures(points))


def test_missing_band_raises():
    points = ladder()
    del points[7]
    with pytest.raises(MeasureError, match="7"):
        range_figures(points)


@pytest.mark.parametrize("bad", [(math.nan, 5.0), ("5.x", 6.0), (5.0, -1.0), (5.0,), None, (6.0, 5.0)])
def test_garbled_band_raises(bad):
    points = ladder()
    points[9] = bad
    with pytest.raises(MeasureError):
        band_ends(points)


def test_unknown_band_raises():
    points = ladder()
    points[16] = (4.0, 5.0)
    with pytest.raises(MeasureError):
        band_ends(points)


def test_frequency_of_a_known_square_wave():
    time = np.arange(0, 4e-9, 1e-12)
    wave = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 5.5e9 * time + 0.3))
    assert frequency_ghz(time, wave, 0.35, 1e-9, 4e-9) == pytest.approx(5.5, rel=1e-3)


def test_frequency_needs_edges():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasureError):
        frequency_ghz(time, np.zeros_like(time), 0.35, 1e-9, 4e-9)


def test_pick_band_takes_the_crossing_nearest_the_middle():
    points = {band: (4.0 + 0.25 * band, 6.0 + 0.25 * band) for band in range(16)}
    band, vctrl = pick_band(points, 0.34, 0.42, 5.5)
    # band 2 crosses 5.5 GHz at 0.38 V, the middle of the window
    assert band == 2
    assert vctrl == pytest.approx(0.38)


def test_pick_band_out_of_reach_raises():
    with pytest.raises(MeasureError):
        pick_band(ladder(), 0.34, 0.42, 12.0)


def test_gain_sign_and_size():
    assert gain_ghz_per_v(0.37, 5.2, 0.39, 5.8) == pytest.approx(30.0)
    assert gain_ghz_per_v(0.39, 5.8, 0.37, 5.2) == pytest.approx(30.0)
    with pytest.raises(MeasureError):
        gain_ghz_per_v(0.38, 5.2, 0.38, 5.8)


def test_settled_read_waits_for_vreg():
    time = np.linspace(0, 12e-9, 12001)
    vreg, tap = regulated_clock(time, ((65e-12, 0.44, 4.0),), 0.9e-9)
    ghz, start = settled_read(time, tap, vreg, 0.35, 65e-12, 12e-9, 1e-4)
    # 11 % over the level decays to 1e-4 after 0.9 ns times ln(1100)
    assert start == pytest.approx(65e-12 + 0.9e-9 * math.log(1100), abs=30e-12)
    assert ghz == pytest.approx(4.0, rel=1e-4)
    # the fixed window of before, 1.8 to 4 ns, reads the ring well over 0.1 % fast
    assert frequency_ghz(time, tap, 0.35, 1.8e-9, 4e-9, least=3) / 4.0 - 1 > 3e-3


def test_settled_read_fails_on_a_slow_vreg_or_too_few_edges():
    time = np.linspace(0, 12e-9, 12001)
    vreg, tap = regulated_clock(time, ((65e-12, 0.44, 4.0),), 2e-9)
    with pytest.raises(MeasureError, match="settle"):
        settled_read(time, tap, vreg, 0.35, 65e-12, 12e-9, 1e-4)
    vreg, tap = regulated_clock(time, ((65e-12, 0.44, 0.3),), 0.9e-9)
    with pytest.raises(MeasureError, match="edges"):
        settled_read(time, tap, vreg, 0.35, 65e-12, 12e-9, 1e-4, least=3)
    with pytest.raises(MeasureError):
        settled_read(time, tap, vreg[:-1], 0.35, 65e-12, 12e-9, 1e-4)
