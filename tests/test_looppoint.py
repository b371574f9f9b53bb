import math

import numpy as np
import pytest

from weymark import loopbench, looppoint
from weymark.measure import MeasureError

POINT = looppoint.LoopPoint(band=8, icp_code=2, vctrl=0.418, kvco=42e9, icp=40e-6, r1=680, c1=180e-12,
                            c2=1.5e-12, cpu_s=0.0)


def written_out(freq, point, pole):
    s = 2j * math.pi * freq
    r1, c1, c2 = point.r1, point.c1, point.c2
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return point.icp * point.kvco / 22 * impedance / s / (1 + s / (2 * math.pi * pole))


def test_one_minus_h_passes_far_above_the_bandwidth_and_rejects_far_below():
    assert abs(looppoint.one_minus_h(POINT, 10e9, 150e6)) == pytest.approx(1, abs=0.01)
    assert abs(looppoint.one_minus_h(POINT, 1e3, 150e6)) < 1e-3


def test_zero_delay_and_a_single_pole_give_the_formula():
    for freq in (1e5, 5e6, 50e6, 400e6):
        gain = written_out(freq, POINT, 120e6)
        assert looppoint.loop_gain(POINT, freq, 120e6, delay=0.0) == pytest.approx(gain, rel=1e-9)
        assert looppoint.one_minus_h(POINT, freq, 120e6, delay=0.0) == pytest.approx(1 / (1 + gain), rel=1e-9)


def test_the_regulator_pole_reaches_the_gain():
    slow, fast = (abs(looppoint.loop_gain(POINT, 100e6, pole, delay=0.0)) for pole in (10e6, 1e9))
    assert fast / slow == pytest.approx(abs(1 + 1j * 100e6 / 10e6) / abs(1 + 1j * 100e6 / 1e9), rel=1e-9)


def test_the_default_delay_is_the_models():
    delayed = looppoint.loop_gain(POINT, 50e6, 150e6)
    assert abs(delayed) == pytest.approx(abs(written_out(50e6, POINT, 150e6)), rel=1e-9)
    assert np.angle(delayed / written_out(50e6, POINT, 150e6)) == pytest.approx(-2 * math.pi * 50e6 * 3.3e-9, abs=1e-9)


def test_a_missing_pole_or_gain_fails():
    with pytest.raises(MeasureError):
        looppoint.loop_gain(POINT, 1e6, 0.0)
    with pytest.raises(MeasureError):
        looppoint.loop_gain(POINT, 1e6, float("nan"))
    with pytest.raises(MeasureError):
        looppoint.loop_gain(looppoint.LoopPoint(8, 2, 0.4, float("nan"), 40e-6, 680, 180e-12, 1.5e-12, 0), 1e6, 1e8)
    with pytest.raises(MeasureError):
        looppoint.loop_gain(POINT, [1e6, -1e6], 1e8)


def test_filter_comes_from_the_pll_at_the_corner_passives():
    r1, c1, c2 = looppoint.filter_at_corner(looppoint.model_bench(), 1.15, 0.85)
    assert r1 == pytest.approx(680 * 1.15)
    assert c1 == pytest.approx(180e-12 * 0.85)
    assert c2 == pytest.approx(1.5e-12 * 0.85)


def test_corner_settings_must_be_given_or_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RSCALE", raising=False)
    with pytest.raises(MeasureError):
        looppoint.corner_value("rscale", None)
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.1x")
    with pytest.raises(MeasureError):
        looppoint.corner_value("rscale", None)
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.15")
    assert looppoint.corner_value("rscale", None) == 1.15
    assert looppoint.corner_value("rscale", 0.85) == 0.85


def test_loop_point_takes_the_rules_and_the_pump(monkeypatch, tmp_path):
    monkeypatch.setitem(loopbench.CORNER, "temp", None)
    start = loopbench.Start(band=3, vctrl=0.391, icp_code=5)
    start.extra = {"kvco_window_ghz_per_v": 38.5}
    monkeypatch.setattr(loopbench, "logic_lock_point", lambda folder, includes, vdd, log: (start, 12.0))
    monkeypatch.setattr(looppoint, "pump_current", lambda folder, includes, code, bench: ((30 + code) * 1e-6, 3.0))
    point = looppoint.loop_point(tmp_path, ["header", "netlist"], 0.7, log=lambda text: None, temp=125,
                                 rscale=1.15, cscale=1.15)
    assert (point.band, point.icp_code, point.vctrl) == (3, 5, 0.391)
    assert point.kvco == pytest.approx(38.5e9)
    assert point.icp == pytest.approx(35e-6)
    assert point.r1 == pytest.approx(680 * 1.15)
    assert point.cpu_s == pytest.approx(15.0)
    assert loopbench.CORNER["temp"] == 125


def test_pump_code_out_of_range_fails(tmp_path):
    with pytest.raises(MeasureError):
        looppoint.pump_current(tmp_path, ["header", "netlist"], 8)
