import numpy as np
import pytest

from benches import loop as bench
from weymark import loopbench as lb
from weymark.measure import MeasureError, Table

VDD = 0.7
RELEASE = lb.RELEASE
REF_DELAY = 1e-9
REFD = 0.8e-9
FIRST_DIV = lb.FIRST_PAIR_REF + REFD


def square(time, edges, width):
    """0/VDD pulses of the given width starting at each edge, with 10 ps ramps."""
    wave = np.zeros_like(time)
    for edge in edges:
        inside = slice(np.searchsorted(time, edge - 10e-12), np.searchsorted(time, edge + width + 10e-12))
        pulse = np.clip(np.minimum(time[inside] - edge, edge + width - time[inside]) / 10e-12 + 0.5, 0, 1)
        wave[inside] = np.maximum(wave[inside], pulse)
    return wave * VDD


def release_wave(time):
    return np.clip((time - RELEASE) / 10e-12 + 0.5, 0, 1) * VDD


def lock_table(late_ps=0.0, current=-5e-3, gap=0.8e-9, cycles=50, first_div=FIRST_DIV):
    """ref edges from 1 ns on, refd 0.8 ns later, the release at the fixture's time, and div edges on
    the refd edges from the first pair on."""
    time = np.arange(0, first_div + (cycles + 1) * lb.PERIOD, 1e-12)
    ref = REF_DELAY + np.arange(0, int(time[-1] / lb.PERIOD) + 1) * lb.PERIOD
    divided = first_div + np.arange(cycles) * lb.PERIOD
    divided[-1] += late_ps * 1e-12
    opens = ref + 1e-12
    return Table({
        "time": time,
        "v(div)": square(time, divided, 0.5e-9),
        "v(rstb)": release_wave(time),
        "v(ref)": square(time, ref, 2e-9),
        "v(xpll.refd)": square(time, ref + REFD, 2e-9),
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
    assert figures.start_kick_mv == pytest.approx(0, abs=1e-9)


def test_lock_figures_short_record_fails():
    with pytest.raises(MeasureError):
        lb.lock_figures(lock_table(cycles=30), VDD)


def test_div_edge_at_the_release_is_not_counted():
    table = lock_table()
    # a divider that rises as it leaves reset
    table["v(div)"] = np.maximum(table["v(div)"], square(table["time"], [RELEASE + 5e-12], 50e-12))
    edges = lb.released_edges(table, VDD)
    assert edges[0] == pytest.approx(FIRST_DIV, abs=1e-12)


def test_released_edges_need_one_release():
    table = lock_table()
    table["v(rstb)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        lb.released_edges(table, VDD)


def test_start_kick_reads_vctrl_at_the_first_div_edge():
    table = lock_table()
    time = table["time"]
    # 2 mV a nanosecond from 0.38 V, and the first div edge at 13.8 ns
    table["v(xpll.vctrl)"] = 0.38 + 2e-3 * time / 1e-9
    divided = lb.released_edges(table, VDD)
    assert lb.start_kick_mv(table, divided) == pytest.approx(27.6, abs=0.01)
    table["v(xpll.vctrl)"] = 0.38 - 2e-3 * time / 1e-9
    assert lb.start_kick_mv(table, divided) == pytest.approx(-27.6, abs=0.01)
    with pytest.raises(MeasureError):
        lb.start_kick_mv(table, np.array([]))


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


def test_first_div_edge_must_pair_with_the_first_pair_refd():
    divided, refd = lb.paired_edges(lock_table(), VDD)
    assert divided[0] == pytest.approx(FIRST_DIV, abs=1e-12)
    # a release one reference cycle early or late moves the first div edge to another refd edge
    for shift in (-lb.PERIOD, lb.PERIOD):
        with pytest.raises(MeasureError):
            lb.paired_edges(lock_table(first_div=FIRST_DIV + shift), VDD)
    # a VCO period early still pairs with the first pair's refd edge
    early, _ = lb.paired_edges(lock_table(first_div=FIRST_DIV - 1 / lb.F_TARGET), VDD)
    assert early[0] == pytest.approx(FIRST_DIV - 1 / lb.F_TARGET, abs=1e-12)


def test_open_loop_deck_forces_vctrl_on_the_oscillator(tmp_path):
    text = lb.open_loop_deck([tmp_path / "cells.spice"], [(4, (0.37, 0.39)), (8, (0.37, 0.39))], "search_")
    assert str(lb.OSCILLATOR) in text and str(lb.FIXTURE) not in text
    assert "Vforce vctrl 0 pwl" in text
    assert text.count("tran 1p") == 2 and "alterparam band=8" in text
    assert "search_1.txt" in text


def pair_table(phases_ps, vctrl_end, count=22, cycles=30):
    """A run whose div edges sit phases_ps after each refd edge from the first pair on, with count VCO
    edges a cycle."""
    table = lock_table(cycles=cycles + 2)
    time = table["time"]
    refd = FIRST_DIV + np.arange(cycles + 1) * lb.PERIOD
    divided = refd + np.asarray(phases_ps) * 1e-12
    table["v(div)"] = square(time, divided, 0.5e-9)
    clocks = np.concatenate([edge + np.arange(count) * lb.PERIOD / count for edge in divided])
    table["v(clk_out)"] = square(time, clocks, 60e-12)
    table["v(xpll.vctrl)"] = np.interp(time, [0, 20e-9], [0.38, vctrl_end])
    return table


def decay(first_ps, cycles=31):
    return first_ps * 0.85 ** np.arange(cycles)


def test_step_response_is_the_difference_of_the_runs():
    still = pair_table(20 + decay(10), 0.3800)
    stepped = pair_table(20 + decay(10) + decay(-50), 0.3795)
    pair = lb.step_response(stepped, still, VDD, 30, 50e-12)
    assert pair.response_s * 1e12 == pytest.approx(decay(-50)[:30], abs=0.05)
    assert pair.count_ok and pair.correction_ok
    assert pair.vctrl_step_mv == pytest.approx(-0.5, abs=0.01)
    # the runs in the other order read as a step of the other sign, which a 50 ps step is not
    assert not lb.step_response(still, stepped, VDD, 30, 50e-12).correction_ok


def test_step_response_catches_a_wrong_sign_or_count():
    still = pair_table(20 + decay(10), 0.3800)
    # vctrl rising after a later reference is a correction of the wrong sign
    rising = pair_table(20 + decay(10) + decay(-50), 0.3805)
    assert not lb.step_response(rising, still, VDD, 30, 50e-12).correction_ok
    # an error that grows is no correction
    growing = pair_table(20 + decay(10) - 50 * 1.02 ** np.arange(31), 0.3795)
    assert not lb.step_response(growing, still, VDD, 30, 50e-12).correction_ok
    # one VCO edge short in every cycle
    short = pair_table(20 + decay(10) + decay(-50), 0.3795, count=21)
    assert not lb.step_response(short, still, VDD, 30, 50e-12).count_ok


def test_step_response_needs_the_cycles_and_a_step():
    still = pair_table(20 + decay(10), 0.3800)
    stepped = pair_table(20 + decay(10) + decay(-50), 0.3795)
    with pytest.raises(MeasureError):
        lb.step_response(stepped, still, VDD, 40, 50e-12)
    with pytest.raises(MeasureError):
        lb.step_response(stepped, still, VDD, 30, 0.0)
    del still["v(clk_out)"]
    with pytest.raises(KeyError):
        lb.step_response(stepped, still, VDD, 30, 50e-12)


def test_pump_code_follows_the_gain():
    assert lb.pump_code(31) == 2
    assert lb.pump_code(17.8) == 5
    assert lb.pump_code(41) == 1
    assert lb.pump_code(200) == 0
    assert lb.pump_code(5) == 7
    with pytest.raises(MeasureError):
        lb.pump_code(0)


def test_deck_sets_every_fixture_parameter(tmp_path):
    start = lb.Start(5, 0.381, icp_code=3)
    text = lb.closed_deck("check", [tmp_path / "cells.spice"], start, 100e-9, "out.txt", step=50e-12)
    for name in ("band=5", "icp_code=3", "vstart=0.381", "step=5e-11", f"release={lb.RELEASE:.9g}",
                 f"step_from={lb.STEP_FROM:.9g}"):
        assert f".param {name}\n" in text
    assert "rshunt" not in text and "\n.ic" not in text
    # the fixture's own parameters come first, so the deck's override them
    assert text.index(str(lb.FIXTURE)) < text.index(".param band")


# lock-point decks of the loop bench

def gain_table(f_high, f_low, stop=bench.GAIN_STOP):
    """clk_out at f_high until the gain deck's switch and at f_low after it."""
    time = np.arange(0, stop, 1e-12)
    high = np.arange(0.2e-9, bench.GAIN_SWITCH, 1 / f_high)
    low = high[-1] + 1 / f_low + np.arange(0, stop, 1 / f_low)
    return Table({"time": time, "v(clk_out)": square(time, np.concatenate([high, low[low < stop - 0.1e-9]]), 60e-12)})


def test_lock_gain_known_answer():
    # 200 MHz over 10 mV
    table = gain_table(5.6e9, 5.4e9)
    assert bench.lock_gain(table, VDD, 0.36, 0.35) == pytest.approx(20e9, rel=2e-3)
    with pytest.raises(MeasureError):
        bench.lock_gain(table, VDD, 0.35, 0.36)
    with pytest.raises(MeasureError):
        bench.lock_gain(gain_table(5.4e9, 5.6e9), VDD, 0.36, 0.35)


def test_lock_gain_needs_both_windows():
    with pytest.raises(MeasureError):
        bench.lock_gain(gain_table(5.6e9, 5.4e9, stop=13e-9), VDD, 0.36, 0.35)
    table = gain_table(5.6e9, 5.4e9)
    del table["v(clk_out)"]
    with pytest.raises(KeyError):
        bench.lock_gain(table, VDD, 0.36, 0.35)


def test_gain_deck_holds_the_higher_level_first(tmp_path):
    text = bench.gain_deck([tmp_path / "cells.spice"], lb.Start(3, 0.35))
    assert str(lb.OSCILLATOR) in text and str(lb.FIXTURE) not in text
    assert ".param vhigh=0.355\n" in text and ".param vlow=0.345\n" in text and ".param band=3\n" in text
    assert "pwl(0 {vhigh} 1.0000e-08 {vhigh} 1.0050e-08 {vlow})" in text
    assert f"tran 1p {bench.GAIN_STOP:.4e} 0 " in text
    (first_start, first_stop), (second_start, second_stop) = bench.GAIN_WINDOWS
    assert first_stop <= bench.GAIN_SWITCH < second_start and second_stop <= bench.GAIN_STOP


PUMP_LOG = """Note: Starting true gmin stepping
i(vsenseup) = -4.92566272214e-05
i(vsensedn) = 4.922550624542e-05
ngspice-45 done
"""


def test_pump_currents_known_answer():
    up, down = bench.pump_currents(PUMP_LOG)
    assert up == pytest.approx(49.2566e-6, rel=1e-5)
    assert down == pytest.approx(49.2255e-6, rel=1e-5)


def test_pump_currents_refuse_a_wrong_sign_or_a_missing_line():
    swapped = PUMP_LOG.replace("= -4.925", "= 4.925").replace("= 4.9225", "= -4.9225")
    for text in (swapped, PUMP_LOG.replace("i(vsensedn)", "i(vsense)"), PUMP_LOG.replace("4.922550624542e-05", "4.9x"),
                 PUMP_LOG + "i(vsenseup) = -4.9e-05\n", ""):
        with pytest.raises(MeasureError):
            bench.pump_currents(text)


def test_pump_deck_holds_the_output_at_the_lock_point(tmp_path):
    text = bench.pump_deck([tmp_path / "cells.spice"], 5, 0.3531)
    assert str(bench.PUMP_FIXTURE) in text
    assert ".param icp_code=5\n" in text and ".param vout=0.3531\n" in text
    assert "\nop\n" in text and "print i(vsenseup) i(vsensedn)" in text


def test_loop_params_take_the_measured_gain_and_currents():
    env = {"vdd": 0.665, "rscale": 1.15, "cscale": 1.15}
    params = bench.loop_params(env, 23.5e9, 49.3e-6, 50.3e-6)
    assert params.kvco == 23.5e9 and params.icp == 49.3e-6
    assert params.icp_mismatch == pytest.approx(1 / 49.3)
    assert bench.loop_params(env, 23.5e9, 50.3e-6, 49.3e-6).icp_mismatch == pytest.approx(-1 / 50.3)
    assert params.r1 == pytest.approx(lb.R1 * 1.15) and params.c1 == pytest.approx(lb.C1 * 1.15)
    assert params.cs == pytest.approx(lb.CS * 1.15) and params.n == lb.N


def test_max_step_of_reads_the_transient_line(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.control\ntran 1p 1.3100e-07 0 2.4000e-12\n.endc\n")
    assert lb.max_step_of(deck) == pytest.approx(2.4e-12)


@pytest.mark.parametrize("body", ["* no transient\n", "tran 1p 1e-9 0 3e-12\ntran 1p 2e-9 0 3e-12\n"])
def test_max_step_of_needs_exactly_one_transient(tmp_path, body):
    deck = tmp_path / "run.sp"
    deck.write_text(body)
    with pytest.raises(MeasureError):
        lb.max_step_of(deck)
