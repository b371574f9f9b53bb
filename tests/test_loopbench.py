from pathlib import Path

import numpy as np
import pytest

from benches import loop as bench
from weymark import loopbench as lb
from weymark.measure import MeasureError, Table
from signals import regulated_clock  # noqa: E402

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
        "v(xpll.rstb_refd)": np.clip((time - RELEASE - 3e-9) / 10e-12 + 0.5, 0, 1) * VDD,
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


def bands_from(f_low_by_band, span=0.5):
    """read_band over a bank whose band b runs f_low_by_band[b] GHz at vlo and span more at vhi, with a
    list of the bands read."""
    read = []

    def read_band(band):
        read.append(band)
        return lb.Point(band, 0.34, f_low_by_band[band]), lb.Point(band, 0.42, f_low_by_band[band] + span)
    return read_band, read


def literal_walk(read_band, max_steps=32):
    """The walk band by band, as the band search takes it, for comparison."""
    band, direction = lb.START_BAND, 0
    for _ in range(max_steps + 1):
        side = lb.window_side(*read_band(band))
        if side == "inside":
            return band
        step = -1 if side == "above" else 1
        if (direction and step != direction) or not 0 <= band + step < lb.BANDS:
            return None
        band, direction = band + step, step
    return None


def test_walk_starts_at_band_8_and_stops_inside():
    # band b runs 7.0 - 0.3 b GHz at vlo and 0.5 GHz more at vhi, so 5.5 GHz lies inside bands 5 and 6
    # and above the window in bands 7 and 8: the walk ends in band 6, the first inside from band 8
    read_band, read = bands_from([7.0 - 0.3 * band for band in range(16)])
    band, walked = lb.walk_bands(read_band, max_steps=32)
    assert band == 6 and read == [8, 4, 6, 7] and list(walked) == [8, 4, 6, 7]


def test_walk_steps_to_more_capacitance_when_below():
    # band b runs 8.6 - 0.3 b GHz at vlo: 5.5 GHz lies inside bands 11 and 12, and the walk meets 11 first
    read_band, read = bands_from([8.6 - 0.3 * band for band in range(16)])
    assert lb.walk_bands(read_band, max_steps=32)[0] == 11 and read == [8, 12, 10, 11]


def test_walk_ends_where_the_literal_walk_does():
    rng = np.random.default_rng(7)
    ends = set()
    for _ in range(300):
        lows = np.cumsum(rng.uniform(0.05, 0.5, 16))[::-1] + rng.uniform(2.5, 5.5)
        span = rng.uniform(0.2, 1.2)
        expected = literal_walk(bands_from(list(lows), span)[0])
        read_band, read = bands_from(list(lows), span)
        if expected is None:
            with pytest.raises(MeasureError):
                lb.walk_bands(read_band, max_steps=32)
        else:
            assert lb.walk_bands(read_band, max_steps=32)[0] == expected
            assert len(read) <= 5
        ends.add(expected)
    # the draws reach both directions, band 8 itself and failures
    assert {None, 8} <= ends and min(band for band in ends if band is not None) < 8 < max(
        band for band in ends if band is not None)


def test_walk_fails_at_the_end_of_the_bank_and_on_a_reversal():
    # every band above the window: the walk runs off the bank's end at band 0
    read_band, read = bands_from([4.5 - 0.01 * band for band in range(16)])
    with pytest.raises(MeasureError, match="off the bank"):
        lb.walk_bands(read_band, max_steps=32)
    assert read == [8, 4, 2, 1, 0]
    # band 7 sits above the window and band 6 below it, so the walk would turn back
    lows = [7.0 - 0.01 * band for band in range(7)] + [4.0 - 0.01 * band for band in range(7, 16)]
    with pytest.raises(MeasureError, match="reverses at band 7"):
        lb.walk_bands(bands_from(lows)[0], max_steps=32)


def test_walk_fails_after_too_many_steps():
    # the walk needs two steps down to band 6
    lows = [7.0 - 0.3 * band for band in range(16)]
    assert lb.walk_bands(bands_from(lows)[0], max_steps=2)[0] == 6
    with pytest.raises(MeasureError, match="more than 1 steps"):
        lb.walk_bands(bands_from(lows)[0], max_steps=1)


@pytest.mark.parametrize("slow", [4, 12])
def test_walk_fails_on_bands_out_of_order(slow):
    # one band runs slower than band 8 on its lower side, or faster on its upper side
    lows = [7.0 - 0.3 * band for band in range(16)] if slow == 4 else [8.6 - 0.3 * band for band in range(16)]
    lows[slow] = lows[8] - 0.1 if slow == 4 else lows[8] + 0.1
    with pytest.raises(MeasureError, match="out of order"):
        lb.walk_bands(bands_from(lows)[0], max_steps=32)


def test_window_side_reads_both_ends():
    assert lb.window_side(lb.Point(8, 0.34, 5.0), lb.Point(8, 0.42, 5.4)) == "above"
    assert lb.window_side(lb.Point(8, 0.34, 5.6), lb.Point(8, 0.42, 6.0)) == "below"
    assert lb.window_side(lb.Point(8, 0.34, 5.4), lb.Point(8, 0.42, 5.6)) == "inside"
    with pytest.raises(MeasureError):
        lb.window_side(lb.Point(8, 0.34, 5.6), lb.Point(8, 0.42, 5.4))


def test_icp_counts_and_code_follow_the_rtl():
    # 4.8 and 5.9 GHz over 1024 cycles of 4 ns at N = 22
    low, high = lb.Point(8, 0.34, 4.8), lb.Point(8, 0.42, 5.9)
    assert lb.icp_counts(low, high) == (893, 1098)
    # delta 205: 205 (140 + 60 code) nearest 119854 at code 7 (114800)
    assert lb.icp_code(893, 1098) == 7
    # the design point, delta 461, gives code 2 (119860)
    assert lb.icp_code(1000, 1461) == 2
    # a large delta takes the lowest code
    assert lb.icp_code(0, 2000) == 0
    with pytest.raises(MeasureError):
        lb.icp_code(1000, 1000)
    with pytest.raises(MeasureError):
        lb.icp_code(1100, 1000)


def test_rtl_parameter_reads_the_declared_default():
    assert lb.rtl_parameter("icp_cal", "COUNT_CYCLES") == 1024
    assert lb.rtl_parameter("band_search", "MAX_STEPS") == 32
    with pytest.raises(MeasureError):
        lb.rtl_parameter("icp_cal", "NO_SUCH_PARAMETER")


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
    assert "wrdata search_1.txt v(clk_out) v(vreg)" in text


def sweep_table(tau):
    time = np.arange(0, lb.STOP_OPEN + 0.5e-12, 1e-12)
    segments = ((lb.STOP_RELEASE, 0.44, 5.0), (lb.SEGMENT + 50e-12, 0.52, 6.2))
    vreg, clock = regulated_clock(time, segments, tau)
    return Table({"time": time, "v(clk_out)": clock, "v(vreg)": vreg})


def test_sweep_reads_each_level_once_vreg_has_settled():
    table = sweep_table(0.9e-9)
    low, high = lb.measure_sweep(table, 3, (0.32, 0.40), VDD)
    assert (low.band, low.vctrl, high.vctrl) == (3, 0.32, 0.40)
    assert low.f_ghz == pytest.approx(5.0, rel=10e-6)
    assert high.f_ghz == pytest.approx(6.2, rel=10e-6)
    # the fixed windows of before, 4 to 6.5 ns after the restart and the step, read hundreds of ppm fast
    edges = lb.measure.crossings(table["time"], table["v(clk_out)"], VDD / 2, "rise")
    assert lb.frequency_ghz(edges, 4e-9, 6.5e-9) / 5.0 - 1 > 300e-6
    assert lb.frequency_ghz(edges, lb.SEGMENT + 4e-9, lb.SEGMENT + 6.5e-9) / 6.2 - 1 > 300e-6


def test_sweep_fails_when_vreg_settles_too_slowly_or_is_missing():
    with pytest.raises(MeasureError, match="settle"):
        lb.measure_sweep(sweep_table(2e-9), 3, (0.32, 0.40), VDD)
    table = sweep_table(0.9e-9)
    del table["v(vreg)"]
    with pytest.raises(MeasureError, match="vreg"):
        lb.measure_sweep(table, 3, (0.32, 0.40), VDD)


def test_sweep_needs_edges_after_the_settled_time():
    time = np.arange(0, lb.STOP_OPEN + 0.5e-12, 1e-12)
    vreg, clock = regulated_clock(time, ((lb.STOP_RELEASE, 0.44, 0.2), (lb.SEGMENT + 50e-12, 0.52, 6.2)), 0.9e-9)
    with pytest.raises(MeasureError, match="edges"):
        lb.measure_sweep(Table({"time": time, "v(clk_out)": clock, "v(vreg)": vreg}), 3, (0.32, 0.40), VDD)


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


def test_deck_sets_every_fixture_parameter(tmp_path):
    start = lb.Start(5, 0.381, icp_code=3, delay=40e-12)
    text = lb.closed_deck("check", [tmp_path / "cells.spice"], start, 100e-9, "out.txt", step=50e-12)
    for name in ("band=5", "icp_code=3", "vstart=0.381", "step=5e-11", f"release={lb.RELEASE:.9g}",
                 f"step_from={lb.STEP_FROM:.9g}", f"stop_release={lb.STOP_RELEASE + 40e-12:.9g}",
                 f"lsen_on={lb.LSEN_ON + 40e-12:.9g}"):
        assert f".param {name}\n" in text
    assert "rshunt" not in text and "\n.ic" not in text
    # the fixture's own parameters come first, so the deck's override them
    assert text.index(str(lb.FIXTURE)) < text.index(".param band")


# lock-point decks of the loop bench

def gain_table(f_high, f_low, stop=bench.GAIN_STOP, tau=0.3e-9):
    """clk_out at f_high until the gain deck's switch and at f_low after it, with vreg settling at tau
    from its start and from the switch."""
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    high = np.arange(0.2e-9, bench.GAIN_SWITCH, 1 / f_high)
    low = high[-1] + 1 / f_low + np.arange(0, stop, 1 / f_low)
    after = time >= bench.GAIN_SWITCH
    vreg = np.where(after, 0.50 + 0.01 * np.exp(-(time - bench.GAIN_SWITCH) / tau), 0.51 * (1 - np.exp(-time / tau)))
    return Table({"time": time, "v(clk_out)": square(time, np.concatenate([high, low[low < stop - 0.1e-9]]), 60e-12),
                  "v(vreg)": vreg})


def test_lock_gain_known_answer():
    # 200 MHz over 10 mV
    table = gain_table(5.6e9, 5.4e9)
    gain, middle = bench.lock_gain(table, VDD, 0.36, 0.35)
    assert gain == pytest.approx(20e9, rel=2e-3) and middle == pytest.approx(5.5e9, rel=2e-4)
    with pytest.raises(MeasureError):
        bench.lock_gain(table, VDD, 0.35, 0.36)
    with pytest.raises(MeasureError):
        bench.lock_gain(gain_table(5.4e9, 5.6e9), VDD, 0.36, 0.35)


def test_lock_gain_fails_while_vreg_still_moves():
    # a 2 ns regulator leaves 1e-4 of vreg unsettled into the second level's last fifth
    with pytest.raises(MeasureError, match="settle"):
        bench.lock_gain(gain_table(5.6e9, 5.4e9, tau=2e-9), VDD, 0.36, 0.35)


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
    (first_start, first_stop), (second_start, second_stop) = bench.GAIN_LEVELS
    assert first_stop <= bench.GAIN_SWITCH < second_start and second_stop <= bench.GAIN_STOP
    assert "wrdata gain.txt v(clk_out) v(vreg)" in text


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


def release_table(offset_ps, f_free=5.51e9, vreg_tau=0.5e-9):
    """A release run whose ring runs f_free before the first pair, and whose first div edge sits
    offset_ps after its refd edge. vreg comes down from 10 % over its level after the restart with
    vreg_tau, and carries the ring's ripple."""
    table = lock_table(cycles=3, first_div=FIRST_DIV + offset_ps * 1e-12)
    time = table["time"]
    table["v(clk_out)"] = square(time, np.arange(0.2e-9, time[-1], 1 / f_free), 40e-12)
    table["v(xpll.vreg)"] = 0.45 * (1 + 0.1 * np.exp(-time / vreg_tau)) + 2e-3 * np.sin(2 * np.pi * f_free * time)
    return table


def test_release_figures_known_answer():
    release = lb.release_figures(release_table(-30), VDD)
    assert release.offset_s == pytest.approx(-30e-12, abs=0.1e-12)
    assert release.f_free_hz == pytest.approx(5.51e9, rel=1e-4)
    assert release.first_div_s == pytest.approx(FIRST_DIV - 30e-12, abs=0.1e-12)
    # from the retimed release, 3 ns after the fixture's, to the first pair's refd edge
    assert release.divider_wait_s == pytest.approx(FIRST_DIV - RELEASE - 3e-9, abs=0.1e-12)
    assert lb.release_figures(release_table(40), VDD).offset_s == pytest.approx(40e-12, abs=0.1e-12)


def decaying_clock(time, f_final, excess, tau, restart=0.2e-9):
    """Rising edges of a ring restarted `excess` (relative) fast at `restart`, decaying with tau."""
    span = time[-1] - restart
    grid = np.linspace(0, span, 200001)
    cycles = f_final * (grid + excess * tau * (1 - np.exp(-grid / tau)))
    return restart + np.interp(np.arange(0, cycles[-1]), cycles, grid)


def mean_excess(excess, tau, start, stop, restart=0.2e-9):
    """Mean relative excess of a decaying ring's frequency between start and stop."""
    return excess * tau * (np.exp(-(start - restart) / tau) - np.exp(-(stop - restart) / tau)) / (stop - start)


def test_release_reads_the_ring_just_before_the_first_pair():
    # 11 % fast at the restart with a 2 ns decay, first div edge at 13.77 ns: the period before it reads
    # about 400 ppm fast and the one before that about 2900, where a read from 5 to 12.5 ns gives 2600.
    f_final = 5.5e9 * 1.00017
    table = release_table(-30)
    time = table["time"]
    table["v(clk_out)"] = square(time, decaying_clock(time, f_final, 0.11, 2e-9), 40e-12)
    release = lb.release_figures(table, VDD)
    first = FIRST_DIV - 30e-12
    expected = mean_excess(0.11, 2e-9, first - lb.PERIOD, first)
    assert release.f_free_hz / f_final - 1 == pytest.approx(expected, rel=0.02)
    before = mean_excess(0.11, 2e-9, first - 2 * lb.PERIOD, first - lb.PERIOD)
    assert release.f_before_hz / f_final - 1 == pytest.approx(before, rel=0.02)
    assert before > 5 * expected
    early = lb.frequency_ghz(decaying_clock(time, f_final, 0.11, 2e-9), 5e-9, 12.5e-9) * 1e9
    assert early / f_final - 1 == pytest.approx(mean_excess(0.11, 2e-9, 5e-9, 12.5e-9), rel=0.05)


def test_release_read_waits_for_vreg_to_settle():
    # The read starts near 9.7 ns and the check's last fifth near 7.8 ns. A 1.5 ns decay reaches
    # 2e-5 of vreg's level near 12.8 ns, and 0.6 ns near 5.1 ns.
    with pytest.raises(MeasureError, match="not settled"):
        lb.release_figures(release_table(-30, vreg_tau=1.5e-9), VDD)
    assert lb.release_figures(release_table(-30, vreg_tau=0.6e-9), VDD).f_free_hz == pytest.approx(5.51e9, rel=1e-4)
    table = release_table(-30)
    del table["v(xpll.vreg)"]
    with pytest.raises(MeasureError, match="vreg"):
        lb.release_figures(table, VDD)


def test_first_pair_error_reads_the_run_itself():
    table = release_table(0, f_free=5.5e9 * 0.99975)
    assert lb.first_pair_error_ppm(table, VDD) == pytest.approx(-250, abs=1)
    table = release_table(0, f_free=5.5e9 * 1.0001)
    assert lb.first_pair_error_ppm(table, VDD) == pytest.approx(100, abs=1)
    del table["v(clk_out)"]
    with pytest.raises(KeyError):
        lb.first_pair_error_ppm(table, VDD)


def test_refd_spread_over_the_counted_cycles():
    table = lock_table()
    assert lb.lock_figures(table, VDD).refd_spread_ps == pytest.approx(0, abs=0.01)
    # refd's edge 20 cycles before the end comes 0.3 ps late: one period 0.3 ps long, the next 0.3 short
    time = table["time"]
    ref = REF_DELAY + np.arange(0, int(time[-1] / lb.PERIOD) + 1) * lb.PERIOD
    refd = ref + REFD
    divided = FIRST_DIV + np.arange(50) * lb.PERIOD
    refd[np.argmin(np.abs(refd - divided[-20]))] += 0.3e-12
    table["v(xpll.refd)"] = square(time, refd, 2e-9)
    figures = lb.lock_figures(table, VDD)
    assert figures.refd_spread_ps == pytest.approx(0.6, abs=0.02)
    assert figures.refd_rms_ps == pytest.approx(0.3 * np.sqrt(2 / 42), rel=0.1)


FAKE_NGSPICE = """#!/bin/sh
# Deliberate stand-in for ngspice in a test: it stalls every deck whose maximum step is 3 ps and
# records each start. A stalling lock deck first waits, for up to 200 short sleeps, until the still
# deck has recorded its start, because the runner may otherwise stop the still deck before its shell
# has written the record.
deck="$1"; [ "$1" = "-b" ] && deck="$2"
echo "$deck" >> starts.txt
if grep -q " 0 3.0000e-12$" "$deck"; then
  case "$deck" in
    lock*)
      count=0
      while [ "$count" -lt 200 ] && [ "$(grep -c still starts.txt)" -lt "$(grep -c lock starts.txt)" ]; do
        sleep 0.01; count=$((count + 1))
      done
      echo "doAnalyses: Timestep too small"; echo "Timestep too small" ;;
    *) sleep 5 ;;
  esac
  exit 0
fi
echo "Total analysis time (seconds) = 0.1"
"""


def use_fake_ngspice(tmp_path, monkeypatch, script, temp=25.0):
    """Put a stand-in for ngspice first on PATH, at a corner temperature of 0 C or more."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{Path('/usr/bin')}:{Path('/bin')}")
    monkeypatch.setitem(lb.CORNER, "temp", temp)


def decks(tmp_path, names, control):
    """A deck of each name with the given control lines, each with its log path."""
    paths = []
    for name in names:
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"* {name}\n.control\n{control}.endc\n")
        paths.append((deck, tmp_path / f"{name}.log"))
    return paths


def test_a_stall_starts_every_run_of_the_pair_again(tmp_path, monkeypatch):
    use_fake_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE)
    paths = decks(tmp_path, ("lock", "still"), "tran 1p 1.3100e-07 0 3.0000e-12\n")
    lb.run_together(paths)
    starts = (tmp_path / "starts.txt").read_text().split()
    assert sorted(starts) == ["lock.sp", "lock.sp", "still.sp", "still.sp"]
    assert {lb.max_step_of(deck) for deck, _ in paths} == {lb.RETRY_STEPS[0]}
    assert (tmp_path / "still_stalled_3.0000e-12.log").exists()


def test_a_stall_with_no_step_left_fails(tmp_path, monkeypatch):
    use_fake_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE)
    monkeypatch.setattr(lb, "RETRY_STEPS", ())
    deck = tmp_path / "lock.sp"
    deck.write_text("* lock\n.control\ntran 1p 1.3100e-07 0 3.0000e-12\n.endc\n")
    with pytest.raises(MeasureError):
        lb.run_together([(deck, tmp_path / "lock.log")])


def test_aligned_start_moves_the_restart_or_the_reference_and_vctrl():
    start = lb.Start(8, 0.40, icp_code=3)
    # on frequency: a first edge 30 ps early needs the ring 30 ps later
    early = lb.aligned_start(start, lb.Release(-30e-12, lb.F_TARGET, 14e-9), 30e9)
    assert early.delay == pytest.approx(30e-12) and early.vctrl == pytest.approx(0.40) and early.align == 0
    # a late edge moves the reference 40 ps later and leaves the ring alone
    late = lb.aligned_start(start, lb.Release(40e-12, lb.F_TARGET, 14e-9), 30e9)
    assert late.delay == 0 and late.align == pytest.approx(40e-12)
    # 1000 ppm fast: vctrl drops by 5.5 MHz over 30 GHz/V, and the slower ring's first edge comes
    # 1000 ppm of the 13.9 ns since the restart later, 13.9 ps
    fast = lb.aligned_start(start, lb.Release(-20e-12, lb.F_TARGET * 1.001, 14e-9), 30e9)
    assert fast.vctrl == pytest.approx(0.40 - 5.5e6 / 30e9)
    assert fast.delay == pytest.approx(6.1e-12, abs=0.01e-12) and fast.align == 0
    slow = lb.aligned_start(start, lb.Release(-20e-12, lb.F_TARGET * 0.999, 14e-9), 30e9)
    assert slow.delay == pytest.approx(33.9e-12, abs=0.01e-12) and slow.align == 0
    # 1000 ppm slow from 10 ps late: the faster ring's edge comes 13.9 ps earlier, so 3.9 ps early
    turned = lb.aligned_start(start, lb.Release(10e-12, lb.F_TARGET * 0.999, 14e-9), 30e9)
    assert turned.delay == pytest.approx(3.9e-12, abs=0.01e-12) and turned.align == 0
    fast_late = lb.aligned_start(start, lb.Release(40e-12, lb.F_TARGET * 1.001, 14e-9), 30e9)
    assert fast_late.align == pytest.approx(53.9e-12, abs=0.01e-12) and fast_late.delay == 0
    assert (fast.band, fast.icp_code) == (8, 3)
    with pytest.raises(MeasureError):
        lb.aligned_start(start, lb.Release(0.0, lb.F_TARGET, 14e-9), 0.0)
    with pytest.raises(MeasureError):
        lb.aligned_start(start, lb.Release(200e-12, lb.F_TARGET, 14e-9), 30e9)


def test_closed_deck_moves_the_reference_by_the_alignment(tmp_path):
    start = lb.Start(8, 0.40, icp_code=3, align=38.5e-12)
    text = lb.closed_deck("still", [tmp_path / "cells.spice"], start, 20e-9, "still.txt")
    assert ".param ref_align=3.85e-11" in text
    assert ".param ref_align=0" in lb.closed_deck("still", [tmp_path / "cells.spice"], lb.Start(8, 0.40), 20e-9,
                                                  "still.txt")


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


def test_operating_point_route_follows_the_temperature(tmp_path):
    try:
        lb.set_corner_temperature(25)
        warm = lb.deck("warm", [tmp_path / "cells.spice"], {})
        assert "optran 1 0 1 1p 1n 0" in warm and "vntol" not in warm
        lb.set_corner_temperature(-40)
        cold = lb.deck("cold", [tmp_path / "cells.spice"], {})
        assert "optran 1 0 1 1p 1n 0" in cold and "itl2=1000 vntol=1e-5\n" in cold
    finally:
        lb.CORNER["temp"] = None
    assert lb.operating_point_route() == (" vntol=1e-5", "optran 1 0 1 1p 1n 0")


def test_the_runs_of_a_pair_pose_one_operating_point_problem(tmp_path):
    start = lb.Start(8, 0.40, icp_code=3)
    cells = [tmp_path / "cells.spice"]
    stepped = lb.closed_deck("step", cells, start, 120e-9, "step.txt", step=50e-12, clock=True)
    still = lb.closed_deck("still", cells, start, 40e-9, "still.txt", clock=True)
    assert lb.operating_point_problem(stepped) == lb.operating_point_problem(still)
    # another start is another problem, and so are other cells
    moved = lb.closed_deck("still", cells, lb.Start(8, 0.41, icp_code=3), 40e-9, "still.txt", clock=True)
    assert lb.operating_point_problem(moved) != lb.operating_point_problem(still)
    other = lb.closed_deck("still", [tmp_path / "cells_seed1.spice"], start, 40e-9, "still.txt", clock=True)
    assert lb.operating_point_problem(other) != lb.operating_point_problem(still)


def test_decks_of_one_problem_share_one_walk_and_a_walked_deck_is_left(tmp_path):
    case = (Path(__file__).parent / "cases" / "divider_temp.sp").read_text()
    first, second, other = tmp_path / "first.sp", tmp_path / "second.sp", tmp_path / "other.sp"
    first.write_text(case)
    second.write_text(case.replace("* resistive divider", "* the same divider, another title"))
    other.write_text(case.replace("R2 mid 0 1k", "R2 mid 0 2k"))
    try:
        lb.set_corner_temperature(-40)
        walked = lb.walk_down([first, second, other])
        assert walked[second] == 0.0 and walked[first] >= 0.0 and walked[other] >= 0.0
        shared = f".include {(tmp_path / 'first_nodeset.sp').resolve()}\n.control"
        assert shared in first.read_text() and shared in second.read_text()
        assert f".include {(tmp_path / 'other_nodeset.sp').resolve()}\n.control" in other.read_text()
        # a deck started again keeps the nodeset that it has
        assert lb.walk_down([first]) == {}
    finally:
        lb.CORNER["temp"] = None


def test_rippled_fixture_puts_the_sine_on_the_supply(tmp_path, monkeypatch):
    text = lb.rippled_fixture(tmp_path / "rippled.sp").read_text()
    assert text.count(lb.RIPPLED_SUPPLY_LINE) == 1
    assert lb.SUPPLY_LINE not in text
    assert text.replace(lb.RIPPLED_SUPPLY_LINE, lb.SUPPLY_LINE).endswith(lb.FIXTURE.read_text())

    # a fixture without the supply line, or with two, fails
    for changed in ("Vdd vdd 0 0.7", "Vdd vdd 0 {vdd}\nVdd vdd 0 {vdd}"):
        fixture = tmp_path / f"fixture{len(changed)}.sp"
        fixture.write_text(lb.FIXTURE.read_text().replace(lb.SUPPLY_LINE, changed))
        monkeypatch.setattr(lb, "FIXTURE", fixture)
        with pytest.raises(MeasureError):
            lb.rippled_fixture(tmp_path / "rippled.sp")


FAKE_OP_NGSPICE = """#!/bin/sh
# Deliberate stand-in for ngspice in a test: source stepping fails on every deck whose name starts
# with 'hard', and gmin stepping fails too on those named 'hardest'. Each start is recorded.
deck="$1"; [ "$1" = "-b" ] && deck="$2"
echo "$deck" >> starts.txt
case "$deck" in
  hard*)
    if grep -q "^optran 1 1 1 " "$deck" && [ "${deck#hardest}" = "$deck" ]; then
      echo "Note: Dynamic gmin stepping completed"
    else
      echo "Warning: source stepping failed"; echo "Note: Transient op finished successfully"
    fi ;;
  *) echo "Note: Source stepping completed" ;;
esac
echo "Total analysis time (seconds) = 0.1"
"""


OP_CONTROL = f"{lb.ROUTE}\ntran 1p 1.3100e-07 0 1.5000e-12\n"


def op_decks(tmp_path, monkeypatch, names):
    use_fake_ngspice(tmp_path, monkeypatch, FAKE_OP_NGSPICE, temp=125.0)
    return decks(tmp_path, names, OP_CONTROL)


def test_failed_source_stepping_runs_that_deck_again_by_gmin_stepping(tmp_path, monkeypatch):
    paths = op_decks(tmp_path, monkeypatch, ("hard", "easy"))
    found = lb.run_together(paths)
    assert "gmin stepping completed" in found[0][0] and "Source stepping completed" in found[1][0]
    assert sorted((tmp_path / "starts.txt").read_text().split()) == ["easy.sp", "hard.sp", "hard.sp"]
    assert f"\n{lb.GMIN_ROUTE}\n" in paths[0][0].read_text() and f"\n{lb.ROUTE}\n" in paths[1][0].read_text()
    assert (tmp_path / "hard_source_stepping_failed.log").exists()


FAKE_SOURCE_STEPPING = """#!/bin/sh
# Deliberate stand-in for ngspice in a test: a lock deck on source stepping reports a failed source
# stepping and then runs on for 20 s, as ngspice's transient operating point and transient would;
# every other deck finishes at once. Each start and each finish is recorded.
deck="$1"; [ "$1" = "-b" ] && deck="$2"
echo "start $deck" >> record.txt
case "$deck" in
  lock*)
    if grep -q "^optran 1 0 1 1p 1n 0$" "$deck"; then
      echo "Warning: source stepping failed"
      sleep 20
      echo "finish $deck" >> record.txt
      exit 0
    fi ;;
esac
echo "Initial Transient Solution"
echo "Total analysis time (seconds) = 0.1"
echo "finish $deck" >> record.txt
"""


def test_a_failed_source_stepping_is_stopped_at_its_message(tmp_path, monkeypatch):
    use_fake_ngspice(tmp_path, monkeypatch, FAKE_SOURCE_STEPPING)
    paths = decks(tmp_path, ("lock", "still"), OP_CONTROL)
    lb.run_together(paths)
    record = (tmp_path / "record.txt").read_text().splitlines()
    assert record.count("start lock.sp") == 2 and record.count("finish lock.sp") == 1
    assert record.count("start still.sp") == 1 and record.count("finish still.sp") == 1
    assert f"\n{lb.GMIN_ROUTE}\n" in paths[0][0].read_text()
    assert f"\n{lb.ROUTE}\n" in paths[1][0].read_text()
    assert "source stepping failed" in (tmp_path / "lock_source_stepping_failed.log").read_text()
    assert "Initial Transient Solution" in paths[0][1].read_text()


def test_a_deck_that_fails_both_ways_fails(tmp_path, monkeypatch):
    paths = op_decks(tmp_path, monkeypatch, ("hardest",))
    with pytest.raises(MeasureError, match="transient step"):
        lb.run_together(paths)
    assert (tmp_path / "starts.txt").read_text().split() == ["hardest.sp", "hardest.sp"]
