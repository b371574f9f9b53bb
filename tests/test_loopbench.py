import numpy as np
import pytest

from weymark import loopbench as lb
from weymark.measure import MeasureError, Table

VDD = 0.7


def square(time, edges, width):
    """0/VDD pulses of the given width starting at each edge, with 10 ps ramps."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave = np.maximum(wave, np.clip(np.minimum(time - edge, edge + width - time) / 10e-12 + 0.5, 0, 1))
    return wave * VDD


def lock_table(late_ps=0.0, current=-5e-3, gap=0.8e-9, cycles=50):
    time = np.arange(0, (cycles + 2) * lb.PERIOD, 1e-12)
    ref = np.arange(1, cycles + 1) * lb.PERIOD
    divided = ref + 0.8e-9
    divided[-1] += late_ps * 1e-12
    opens = ref + 1e-12
    return Table({
        "time": time,
        "v(div)": square(time, divided, 0.5e-9),
        "v(xpll.refd)": square(time, ref + 0.8e-9, 2e-9),
        "v(xpll.vctrl)": np.full_like(time, 0.38),
        "v(xpll.phis)": VDD - square(time, opens, 1.9e-9),
        "v(xpll.up)": square(time, opens + gap, 50e-12),
        "v(xpll.dn)": square(time, opens + gap + 2e-12, 50e-12),
        "vdd#branch": np.full_like(time, current),
    })


def test_lock_figures_known_answer():
    figures = lb.lock_figures(lock_table(late_ps=4.0), VDD)
    # One period 4 ps long out of 4 ns is 1000 ppm slow.
    assert figures.lock_ppm == pytest.approx(1000, rel=0.01)
    assert figures.rows[-1][2] == pytest.approx(-1000, rel=0.01)
    assert figures.power_mw == pytest.approx(3.5, rel=1e-3)
    assert figures.phis_gap_ps == pytest.approx(800, abs=1)
    assert figures.first_phase_ps == pytest.approx(0, abs=0.1)


def test_lock_figures_short_record_fails():
    with pytest.raises(MeasureError):
        lb.lock_figures(lock_table(cycles=30), VDD)


def test_lock_vctrl_interpolates_and_checks_sign():
    low, high = lb.Point(5, 0.37, 5.2), lb.Point(5, 0.39, 5.8)
    vctrl, slope = lb.lock_vctrl(low, high)
    assert vctrl == pytest.approx(0.38)
    assert slope == pytest.approx(30)
    assert lb.lock_vctrl(high, low)[0] == pytest.approx(0.38)
    with pytest.raises(MeasureError):
        lb.lock_vctrl(lb.Point(5, 0.37, 5.8), lb.Point(5, 0.39, 5.2))
    with pytest.raises(MeasureError):
        lb.lock_vctrl(low, lb.Point(6, 0.39, 5.8))


def test_predict_band_picks_nearest_middle():
    # Lock vctrl rises 10 mV a band, so band 7 sits at 0.38 V.
    locks = {4: 0.35, 8: 0.39, 12: 0.43}
    band, predicted, spacing = lb.predict_band(locks, 0.38)
    assert band == 7
    assert predicted == pytest.approx(0.38)
    assert spacing == pytest.approx(0.01)
    with pytest.raises(MeasureError):
        lb.predict_band({8: 0.39}, 0.38)


def test_crossover_matches_the_simple_formula():
    # Far above the zero and below the C2 pole, the crossover is Kvco Icp R1 / (2 pi N).
    kvco, icp, r1 = 12e9, 40e-6, 1.5e3
    f_c, margin = lb.crossover(kvco, icp, r1, 10e-9, 1e-15, delay=0, f_reg=1e15)
    assert f_c == pytest.approx(kvco * icp * r1 / (2 * np.pi * lb.N), rel=0.01)
    assert margin == pytest.approx(90, abs=2)


def test_first_edges_put_div_a_quarter_period_late():
    first_div = 2.02e-9
    start = lb.Start(5, 0.38, first_div_s=first_div, refd_delay_s=0.8e-9)
    ref_delay, release = lb.first_edges(start)
    vco = 1 / lb.F_TARGET
    first_refd = ref_delay + 0.8e-9
    assert (first_div - first_refd) % lb.PERIOD == pytest.approx(vco / 4)
    assert ref_delay >= 0.5e-9


def test_strip_subckts_removes_only_the_named_cells():
    text = ".subckt ring a b\nN1 a b b b nmos_lvt\n.ends ring\n.subckt pfd x y\nR1 x y 1k\n.ends\n"
    kept = lb.strip_subckts(text, ("ring",))
    assert ".subckt pfd" in kept and "R1 x y 1k" in kept
    assert "ring" not in kept and "N1" not in kept


def short_table(late_ps, vctrl_end, count=22):
    table = lock_table(cycles=12)
    time = table["time"]
    ref = np.arange(1, 13) * lb.PERIOD
    divided = ref + 0.8e-9 + np.linspace(late_ps, late_ps / 4, 12) * 1e-12
    table["v(div)"] = square(time, divided, 0.5e-9)
    clocks = np.concatenate([edge + np.arange(count) * lb.PERIOD / count for edge in divided])
    table["v(clk_out)"] = square(time, clocks, 60e-12)
    table["v(xpll.vctrl)"] = np.linspace(0.38, vctrl_end, len(time))
    return table


def test_short_figures_count_and_sign():
    good = lb.short_figures(short_table(45, 0.381), VDD, 10)
    assert good.count_ok and good.correction_ok
    assert good.first_phase_ps > good.last_phase_ps > 0
    # vctrl falling while div is late is a correction of the wrong sign
    assert not lb.short_figures(short_table(45, 0.379), VDD, 10).correction_ok
    assert not lb.short_figures(short_table(45, 0.381, count=21), VDD, 10).count_ok


def test_pump_code_follows_the_gain():
    assert lb.pump_code(31) == 2
    assert lb.pump_code(17.8) == 5
    assert lb.pump_code(41) == 1
    assert lb.pump_code(200) == 0
    assert lb.pump_code(5) == 7
    with pytest.raises(MeasureError):
        lb.pump_code(0)
