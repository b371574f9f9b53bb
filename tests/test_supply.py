"""Tests of the supply jitter measure."""

import math

import numpy as np
import pytest

from weymark.measure import MeasureError, Table, read_table
from weymark.supply import (figures, paired_figures, paired_tie_pp, paired_tone_amplitude, tie_pp, tone_amplitude,
                            whole_periods)

F_CLOCK = 5.5e9
F_MOD = 50e6
PERIOD = 1 / F_CLOCK


def clock_edges(stop, pp, offset_ppm=0.0, phase=0.3, kick=0.0, decay=3e-9):
    """Rising edges of a clock phase-modulated at F_MOD by `pp` peak to peak, its carrier `offset_ppm`
    fast, and a frequency error `kick` at the start that decays with `decay`."""
    period = PERIOD / (1 + offset_ppm * 1e-6)
    ideal = np.arange(0.0, stop, period)
    # A fast start puts the later edges earlier by kick times decay in all.
    start = -kick * decay * (1 - np.exp(-ideal / decay))
    return ideal + start + pp / 2 * np.sin(2 * math.pi * F_MOD * ideal + phase)


def nominal_tie_pp(edges, start, periods):
    """The tone of the error against the nominal 5.5 GHz, with no line removed."""
    inside = edges[(edges >= start) & (edges <= start + periods / F_MOD)]
    error = inside - inside[0] - np.arange(len(inside)) * PERIOD
    angle = 2 * math.pi * F_MOD * inside
    basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
    fit = np.linalg.lstsq(basis, error, rcond=None)[0]
    return 2 * math.hypot(fit[1], fit[2])


@pytest.mark.parametrize("phase", [0.0, 1.1, 2.5])
def test_known_modulation(phase):
    edges = clock_edges(110e-9, 10e-12, phase=phase)
    assert tie_pp(edges, F_MOD, 20e-9, 4) == pytest.approx(10e-12, rel=0.02)


def test_twice_the_modulation_reads_twice():
    single = tie_pp(clock_edges(110e-9, 6e-12), F_MOD, 20e-9, 4)
    double = tie_pp(clock_edges(110e-9, 12e-12), F_MOD, 20e-9, 4)
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_unmodulated_clock_reads_nothing():
    assert tie_pp(clock_edges(110e-9, 0.0, offset_ppm=650), F_MOD, 20e-9, 4) < 0.01e-12


@pytest.mark.parametrize("offset_ppm", [650, -650])
def test_offset_carrier_and_decaying_start(offset_ppm):
    edges = clock_edges(110e-9, 5e-12, offset_ppm=offset_ppm, kick=0.02, decay=3e-9)
    assert tie_pp(edges, F_MOD, 25e-9, 4) == pytest.approx(5e-12, rel=0.03)

    # The case is strong enough: against the nominal period, or from the start of the run, the
    # measure reads the ramp or the start and misses by far.
    assert abs(nominal_tie_pp(edges, 25e-9, 4) - 5e-12) > 2e-12
    assert abs(tie_pp(edges, F_MOD, 0.0, 4) - 5e-12) > 1e-12


def test_whole_periods():
    assert whole_periods(20e-9, 110e-9, F_MOD) == 4
    assert whole_periods(10e-9, 110e-9, F_MOD) == 5
    assert whole_periods(30e-9, 110e-9, F_MOD) == 4


@pytest.mark.parametrize("start", [35e-9, 60e-9, 120e-9, math.nan, "soon"])
def test_too_few_periods_fail(start):
    with pytest.raises(MeasureError):
        whole_periods(start, 110e-9, F_MOD)


@pytest.mark.parametrize("periods", [3, 0, 4.0, True])
def test_too_few_or_garbled_periods_fail(periods):
    with pytest.raises(MeasureError):
        tie_pp(clock_edges(110e-9, 10e-12), F_MOD, 20e-9, periods)


def test_window_past_the_edges_fails():
    with pytest.raises(MeasureError, match="cover"):
        tie_pp(clock_edges(90e-9, 10e-12), F_MOD, 20e-9, 4)


@pytest.mark.parametrize("damage", ["lost", "doubled", "nan", "reversed", "empty", "text"])
def test_garbled_edges_fail(damage):
    edges = clock_edges(110e-9, 10e-12)
    if damage == "lost":
        edges = np.delete(edges, 300)
    elif damage == "doubled":
        edges = np.insert(edges, 300, (edges[299] + edges[300]) / 2)
    elif damage == "nan":
        edges[300] = np.nan
    elif damage == "reversed":
        edges = edges[::-1]
    elif damage == "empty":
        edges = []
    else:
        edges = ["edge"] * 10
    with pytest.raises(MeasureError):
        tie_pp(edges, F_MOD, 20e-9, 4)


def settling_wave(time, amplitude, phase=0.7):
    """A regulated supply: a settling start, a small drift, the ring's ripple and the tone."""
    return (0.45 + 0.02 * np.exp(-time / 2e-9) + 1e3 * time * 1e-6
            + 5e-3 * np.sin(2 * math.pi * F_CLOCK * time)
            + amplitude * np.sin(2 * math.pi * F_MOD * time + phase))


def uneven_time(stop):
    """Sample times that bunch as ngspice's do at the ring's edges."""
    steps = np.where(np.arange(int(stop / 0.2e-12)) % 7 < 2, 0.2e-12, 0.9e-12)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_tone_amplitude_known_and_doubled():
    time = uneven_time(110e-9)
    single = tone_amplitude(time, settling_wave(time, 0.8e-3), F_MOD, 20e-9, 4)
    double = tone_amplitude(time, settling_wave(time, 1.6e-3), F_MOD, 20e-9, 4)
    assert single == pytest.approx(0.8e-3, rel=0.01)
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_tone_of_a_pure_rail():
    time = np.linspace(0, 110e-9, 20001)
    rail = 0.7 + 10e-3 * np.sin(2 * math.pi * F_MOD * time)
    assert tone_amplitude(time, rail, F_MOD, 20e-9, 4) == pytest.approx(10e-3, rel=1e-3)


@pytest.mark.parametrize("damage", ["short", "length", "nan", "backwards"])
def test_garbled_waveform_fails(damage):
    time = np.linspace(0, 110e-9, 20001)
    values = 0.7 + 10e-3 * np.sin(2 * math.pi * F_MOD * time)
    if damage == "short":
        time, values = time[:15000], values[:15000]
    elif damage == "length":
        values = values[:-1]
    elif damage == "nan":
        values[100] = np.nan
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        tone_amplitude(time, values, F_MOD, 20e-9, 4)


def clock_wave(time, pp, vdd=0.7):
    """The output clock as a waveform, phase-modulated by `pp` peak to peak, with a settling start."""
    delay = pp / 2 * np.sin(2 * math.pi * F_MOD * time) - 30e-12 * (1 - np.exp(-time / 2e-9))
    return vdd / 2 * (1 + np.sin(2 * math.pi * F_CLOCK * (time - delay)))


def run_table(time, pp, vreg_amplitude, vctrl_amplitude=40e-6):
    return Table({"time": time, "v(clk_out)": clock_wave(time, pp), "v(vreg)": settling_wave(time, vreg_amplitude),
                  "v(vctrl)": 0.41 + vctrl_amplitude * np.cos(2 * math.pi * F_MOD * time) + 2e-3 * time / 1e-6,
                  "v(vdd_core)": 0.7 + 10e-3 * np.sin(2 * math.pi * F_MOD * time)})


def test_figures_from_a_run():
    time = uneven_time(110e-9)
    found = figures(run_table(time, 8e-12, 0.5e-3), 0.7, 22e-9, F_MOD, rails=["v(vdd_core)"])
    assert found.periods == 4
    assert found.start == pytest.approx(22e-9)
    assert found.stop == pytest.approx(102e-9)
    assert found.tie_pp_s == pytest.approx(8e-12, rel=0.02)
    assert found.vreg_amplitude_v == pytest.approx(0.5e-3, rel=0.01)
    assert found.rail_amplitude_v["v(vdd_core)"] == pytest.approx(10e-3, rel=1e-3)
    assert math.isnan(found.vctrl_amplitude_v)
    with_vctrl = figures(run_table(time, 8e-12, 0.5e-3, 47e-6), 0.7, 22e-9, F_MOD, vctrl="v(vctrl)")
    assert with_vctrl.vctrl_amplitude_v == pytest.approx(47e-6, rel=0.01)
    assert with_vctrl.vreg_amplitude_v == pytest.approx(0.5e-3, rel=0.01)


def test_figures_from_a_run_doubled():
    time = uneven_time(110e-9)
    single = figures(run_table(time, 5e-12, 0.3e-3, 30e-6), 0.7, 22e-9, F_MOD, vctrl="v(vctrl)")
    double = figures(run_table(time, 10e-12, 0.6e-3, 60e-6), 0.7, 22e-9, F_MOD, vctrl="v(vctrl)")
    assert double.tie_pp_s / single.tie_pp_s == pytest.approx(2.0, rel=0.01)
    assert double.vreg_amplitude_v / single.vreg_amplitude_v == pytest.approx(2.0, rel=0.01)
    assert double.vctrl_amplitude_v / single.vctrl_amplitude_v == pytest.approx(2.0, rel=0.01)


def test_figures_settled_too_late_fail():
    time = uneven_time(110e-9)
    with pytest.raises(MeasureError, match="whole modulation periods"):
        figures(run_table(time, 8e-12, 0.5e-3), 0.7, 40e-9, F_MOD)


def test_figures_missing_vector_fails():
    time = uneven_time(110e-9)
    table = run_table(time, 8e-12, 0.5e-3)
    with pytest.raises(MeasureError, match="no vector"):
        figures(table, 0.7, 22e-9, F_MOD, rails=["v(vdd_bands)"])
    with pytest.raises(MeasureError, match="no vector"):
        figures(table, 0.7, 22e-9, F_MOD, vctrl="v(xpll.vctrl)")
    del table["v(vreg)"]
    with pytest.raises(MeasureError, match="no vector"):
        figures(table, 0.7, 22e-9, F_MOD)


def test_missing_or_garbled_run_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "supply.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk_out) v(vreg)\n0 0.35 0.45\n1e-12 0.36 nan\n")
    with pytest.raises(MeasureError):
        read_table(garbled)


# closed loop: a run against its partner without the sine

def settling_edges(stop, pp=0.0, phase=0.3):
    """A closed loop's clock settling from a fast start with a slow swing and a 4 ps tone of its own (the
    partner alone), plus a modulation of `pp` from 40 ns on."""
    edges = clock_edges(stop, 4e-12, offset_ppm=120, kick=0.01, decay=20e-9, phase=phase)
    edges = edges + 8e-12 * np.sin(2 * math.pi * 31e6 * edges)
    return edges + np.where(edges > 40e-9, pp / 2 * np.sin(2 * math.pi * F_MOD * edges + phase), 0.0)


@pytest.mark.parametrize("phase", [0.0, 2.0])
def test_paired_tie_reads_the_difference(phase):
    partner = settling_edges(140e-9, phase=phase)
    single = paired_tie_pp(settling_edges(140e-9, 6e-12, phase), partner, F_MOD, 55e-9, 4)
    double = paired_tie_pp(settling_edges(140e-9, 12e-12, phase), partner, F_MOD, 55e-9, 4)
    assert single == pytest.approx(6e-12, rel=0.02)
    assert double / single == pytest.approx(2.0, rel=0.01)

    # The partner's own swing is strong enough that the run alone misses by far.
    assert abs(tie_pp(settling_edges(140e-9, 6e-12, phase), F_MOD, 55e-9, 4) - 6e-12) > 1e-12


def test_paired_tie_either_way_round():
    run, partner = settling_edges(140e-9, 6e-12), settling_edges(140e-9)
    assert paired_tie_pp(partner, run, F_MOD, 55e-9, 4) == pytest.approx(paired_tie_pp(run, partner, F_MOD, 55e-9, 4))


@pytest.mark.parametrize("damage", ["lost", "shifted", "short", "nan", "empty"])
def test_unpaired_runs_fail(damage):
    run, partner = settling_edges(140e-9, 6e-12), settling_edges(140e-9)
    if damage == "lost":
        partner = np.delete(partner, 400)
    elif damage == "shifted":
        partner = partner + PERIOD / 2
    elif damage == "short":
        partner = partner[partner < 120e-9]
    elif damage == "nan":
        partner[400] = np.nan
    else:
        partner = []
    with pytest.raises(MeasureError):
        paired_tie_pp(run, partner, F_MOD, 55e-9, 4)


def test_paired_tone_on_different_time_points():
    time, other = uneven_time(140e-9), np.linspace(0, 140e-9, 50001)
    partner = lambda at: settling_wave(at, 0.0)  # noqa: E731
    run = partner(time) + np.where(time > 40e-9, 80e-6 * np.sin(2 * math.pi * F_MOD * time + 1.0), 0.0)
    assert paired_tone_amplitude(time, run, other, partner(other), F_MOD, 55e-9, 4) == pytest.approx(80e-6, rel=0.02)
    assert paired_tone_amplitude(other, partner(other), time, run, F_MOD, 55e-9, 4) == pytest.approx(80e-6, rel=0.02)
    with pytest.raises(MeasureError, match="cover"):
        paired_tone_amplitude(time, run, other[other < 100e-9], partner(other[other < 100e-9]), F_MOD, 55e-9, 4)


def closed_table(time, pp, vreg_amplitude, vctrl_amplitude, ripple):
    on = time > 40e-9
    wave = lambda amplitude: np.where(on, amplitude * np.sin(2 * math.pi * F_MOD * time), 0.0)  # noqa: E731
    delay = wave(pp / 2) - 30e-12 * (1 - np.exp(-time / 20e-9))
    return Table({"time": time, "v(clk_out)": 0.35 * (1 + np.sin(2 * math.pi * F_CLOCK * (time - delay))),
                  "v(xpll.vreg)": settling_wave(time, 0.0) + wave(vreg_amplitude),
                  "v(xpll.vctrl)": 0.41 + 1e-3 * np.exp(-time / 30e-9) + wave(vctrl_amplitude),
                  "v(vdd)": 0.7 + wave(ripple)})


def test_paired_figures():
    names = {"vreg": "v(xpll.vreg)", "vctrl": "v(xpll.vctrl)", "rails": ["v(vdd)"]}
    partner = closed_table(np.linspace(0, 135e-9, 200001), 0.0, 0.0, 0.0, 0.0)
    found = paired_figures(closed_table(uneven_time(136e-9), 5e-12, 150e-6, 90e-6, 10e-3), partner, 0.7, 55e-9,
                           F_MOD, **names)
    assert found.periods == 4
    assert found.tie_pp_s == pytest.approx(5e-12, rel=0.03)
    assert found.vreg_amplitude_v == pytest.approx(150e-6, rel=0.02)
    assert found.vctrl_amplitude_v == pytest.approx(90e-6, rel=0.02)
    assert found.rail_amplitude_v["v(vdd)"] == pytest.approx(10e-3, rel=1e-3)

    del partner["v(xpll.vctrl)"]
    with pytest.raises(MeasureError, match="no vector"):
        paired_figures(closed_table(uneven_time(136e-9), 5e-12, 150e-6, 90e-6, 10e-3), partner, 0.7, 55e-9, F_MOD,
                       **names)
