import math

import numpy as np
import pytest

from weymark import measure, regulator
from weymark.measure import MeasureError

KVCO = 42e9
F_RING = 5.5e9
RELEASE = 20e-9
LATE = (RELEASE + 30e-9, RELEASE + 39e-9)


def flat(volts, low=1e3, high=1e9):
    freq = np.geomspace(low, high, 121)
    return freq, np.full_like(freq, volts)


def open_loop(freq):
    return np.ones_like(freq)


def test_flat_density_without_the_loop_gives_the_analytic_jitter():
    volts = 2.3e-9
    analytic = math.sqrt((KVCO * volts) ** 2 * (1 / 10e3 - 1 / 125e6)) / (2 * math.pi * 22 * 250e6)
    assert regulator.jitter_s(*flat(volts), KVCO, open_loop) == pytest.approx(analytic, rel=1e-4)


def test_twice_the_density_gives_twice_the_jitter():
    freq, density = flat(1e-9)
    density = density * (1 + 9 * (freq < 1e6))
    shaping = lambda freq: freq / (freq + 5e6)  # noqa: E731
    single = regulator.jitter_s(freq, density, KVCO, shaping)
    assert regulator.jitter_s(freq, 2 * density, KVCO, shaping) == pytest.approx(2 * single, rel=1e-9)
    assert regulator.jitter_s(freq, density, KVCO, shaping) < regulator.jitter_s(freq, density, KVCO, open_loop)


def test_garbled_or_short_spectra_fail():
    freq, density = flat(1e-9)
    broken = density.copy()
    broken[40] = np.nan
    for bad in ((freq, broken), (freq, -density), (freq[::-1], density), (freq, density[:-1]),
                flat(1e-9, low=1e5), flat(1e-9, high=1e8), ([], [])):
        with pytest.raises(MeasureError):
            regulator.jitter_s(*bad, KVCO, open_loop)


def test_spectrum_file_is_read_and_checked(tmp_path):
    good = tmp_path / "noise.txt"
    good.write_text(" frequency inoise_spectrum onoise_spectrum\n 1e3 2e-8 2.2e-8\n 1e9 1e-8 1.1e-8\n")
    freq, density = regulator.read_spectrum(good)
    assert regulator.density_at(freq, density, 1e6)[0] == pytest.approx(math.sqrt(2e-8 * 1e-8), rel=1e-9)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" frequency onoise_spectrum\n 1e3 2e-8\n 1e9 1e-8\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency inoise_spectrum\n 1e3 2e-8\n 1e9 nan\n")
    for path in (tmp_path / "missing.txt", wrong, garbled):
        with pytest.raises(MeasureError):
            regulator.read_spectrum(path)


def clock(phase, start, stop):
    """Rising edges where a phase in cycles, given as a function of time, passes whole numbers."""
    grid = np.arange(start, stop, 0.05e-12)
    cycles = phase(grid)
    return np.interp(np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1), cycles, grid)


def relaxing(offset, tau=4e-9):
    """A ring restarted at RELEASE whose frequency error is `offset` 8 ns later and decays with tau."""
    def phase(time):
        elapsed = time - RELEASE
        return F_RING * (elapsed + offset * tau * math.exp(8e-9 / tau) * (1 - np.exp(-elapsed / tau)))
    return phase


@pytest.mark.parametrize("offset", [150e-6, -150e-6])
def test_restart_reads_an_exponential_relaxation(offset):
    phase = relaxing(offset)
    edges = clock(phase, RELEASE, LATE[1] + 1e-9)
    found = regulator.restart_errors(edges, RELEASE, *LATE)

    def mean(start, stop):
        return (phase(np.array(stop)) - phase(np.array(start))) / (stop - start)

    first = RELEASE + 8e-9
    expected = (mean(first, first + 1e-9) / mean(*LATE) - 1) * 1e6
    assert found.worst_ppm == pytest.approx(expected, abs=3)
    assert abs(expected) == pytest.approx(150 * 4 * (1 - math.exp(-0.25)), rel=0.01)
    assert found.worst_at == pytest.approx(8e-9)
    assert len(found.errors_ppm) == 22
    assert found.f_running == pytest.approx(F_RING, rel=2e-6)


def stepped(errors):
    """A ring whose error is errors[k] over the k-th ns span from 8 ns after the release, 0 elsewhere."""
    def phase(time):
        elapsed = time - RELEASE - 8e-9
        extra = np.zeros_like(time)
        for index, error in enumerate(errors):
            extra += error * np.clip(elapsed - index * 1e-9, 0, 1e-9)
        return F_RING * (time - RELEASE + extra)
    return phase


@pytest.mark.parametrize("errors, worst, at", [
    ({3: 40e-6, 10: -70e-6}, -70, 18e-9),
    ({3: 70e-6, 10: -40e-6}, 70, 11e-9),
    ({3: -70e-6, 10: 40e-6}, -70, 11e-9),
])
def test_restart_keeps_the_largest_error_with_its_sign(errors, worst, at):
    profile = [errors.get(index, 0.0) for index in range(22)]
    edges = clock(stepped(profile), RELEASE, LATE[1] + 1e-9)
    found = regulator.restart_errors(edges, RELEASE, *LATE)

    # A step inside an edge interval bends the phase that the read interpolates by about 3 ppm.
    assert found.worst_ppm == pytest.approx(worst, abs=5)
    assert found.worst_at == pytest.approx(at)


def test_a_ring_that_never_runs_or_stops_fails():
    with pytest.raises(MeasureError):
        regulator.restart_errors([], RELEASE, *LATE)
    stopping = clock(relaxing(100e-6), RELEASE, RELEASE + 25e-9)
    with pytest.raises(MeasureError):
        regulator.restart_errors(stopping, RELEASE, *LATE)
    with pytest.raises(MeasureError):
        regulator.restart_errors(clock(relaxing(100e-6), RELEASE, LATE[1] + 1e-9), RELEASE, RELEASE + 8e-9, LATE[1])


def test_period_mean_cancels_the_ripple():
    time = np.arange(0, 10e-9, 0.7e-12)
    edges = np.arange(0.05e-9, 10e-9, 1 / F_RING)
    wave = 0.54 + 3e-3 * np.sin(2 * math.pi * F_RING * time + 0.4) + 1e-3 * (time > 20e-9)
    assert regulator.period_mean(time, wave, edges, 1e-9, 9e-9) == pytest.approx(0.54, abs=2e-6)
    with pytest.raises(MeasureError):
        regulator.period_mean(time, wave, edges, 1e-9, 1.3e-9)


def test_equivalent_load_draws_the_measured_currents():
    conductance, current = regulator.equivalent_load(0.538, 548e-6, 0.5435, 566e-6)
    assert conductance == pytest.approx(18e-6 / 5.5e-3)
    assert conductance * 0.538 + current == pytest.approx(548e-6)
    assert conductance * 0.5435 + current == pytest.approx(566e-6)
    with pytest.raises(MeasureError):
        regulator.equivalent_load(0.538, 548e-6, 0.538, 566e-6)


# the bench's decks and prints

def bench():
    from benches import reg
    return reg


def lock_point():
    from weymark.looppoint import LoopPoint
    return LoopPoint(band=8, icp_code=2, vctrl=0.4168, kvco=29e9, icp=38e-6, r1=680, c1=180e-12, c2=1.5e-12,
                     cpu_s=0.0)


def test_running_deck_holds_the_ring_then_steps_vctrl():
    reg = bench()
    text = reg.running_deck(["header.spice", "cells.spice"], lock_point())
    assert ".param stop_release=2e-08" in text
    assert ".param vlock=0.4168" in text and ".param vstep=0.005" in text
    assert "method=trap" in text and "tran 1p 8.5000e-08 0 1.5000e-12" in text
    assert "running_ring" in text and "set num_threads=1" in text


def test_noise_deck_refers_to_vctrl_without_klu():
    reg = bench()
    text = reg.noise_deck(["header.spice", "cells.spice"], lock_point(), 3.3e-3, -1.2e-3)
    assert "noise v(vreg) vctrl dec 20 1k 1g" in text
    assert " sparse " in text and "klu" not in text.lower()
    assert "alter vdd acmag=0.01" in text and "alter vctrl acmag=0" in text
    assert "equivalent_load conductance={load_conductance}" in text


def test_printed_vreg_must_appear_once_as_a_number():
    reg = bench()
    assert reg.printed_vreg("x\nv(vreg) = 5.375e-01\n") == pytest.approx(0.5375)
    for text in ("", "v(vreg) = 5e-1\nv(vreg) = 5e-1\n", "v(vreg) = nan-ish\n", "v(vreg) = nan\n"):
        with pytest.raises(MeasureError):
            reg.printed_vreg(text)


def test_rail_amplitude_reads_one_point(tmp_path):
    reg = bench()
    path = tmp_path / "rail.txt"
    path.write_text(" frequency vm(vreg)\n 5e7 4.1e-5\n")
    assert reg.rail_amplitude(path) == pytest.approx(4.1e-5)
    path.write_text(" frequency vm(vreg)\n 5e7 4.1e-5\n 6e7 4.0e-5\n")
    with pytest.raises(MeasureError):
        reg.rail_amplitude(path)
    with pytest.raises(MeasureError):
        reg.rail_amplitude(tmp_path / "missing.txt")


# start from en's rise

EN_RISE = 10e-9
VDD = 0.7
FINAL = 0.49


def start_record(error, stop=6.01e-6, spacing=1e-9, en=None):
    """A start record with vreg = FINAL + error(time) and en rising at EN_RISE with a 15 ps edge."""
    time = np.arange(0, stop + spacing / 2, spacing)
    time = np.union1d(time, [EN_RISE, EN_RISE + 15e-12])
    if en is None:
        en = np.interp(time, [0, EN_RISE, EN_RISE + 15e-12, stop], [0, 0, VDD, VDD])
    return measure.Table({"time": time, "v(vreg)": FINAL + error(time), "v(en)": en})


def exponential(amplitude, tau, delay):
    def error(time):
        return np.where(time < EN_RISE + delay, amplitude, amplitude * np.exp(-(time - EN_RISE - delay) / tau))
    return error


@pytest.mark.parametrize("amplitude", [-0.49, 0.05])
def test_start_of_an_exponential(amplitude):
    tau, delay = 0.2e-6, 0.1e-6
    start = regulator.start_figures(start_record(exponential(amplitude, tau, delay)), VDD)
    expected = delay + tau * math.log(abs(amplitude) / 1e-3) - 7.5e-12
    assert start.seconds == pytest.approx(expected, abs=2e-9)
    assert start.final_volts == pytest.approx(FINAL, abs=1e-9)
    assert start.en_rise == pytest.approx(EN_RISE + 7.5e-12, abs=1e-12)


def test_a_wider_band_settles_earlier_by_its_log():
    tau, record = 0.2e-6, start_record(exponential(-0.3, 0.2e-6, 0))
    narrow = regulator.start_figures(record, VDD).seconds
    wide = regulator.start_figures(record, VDD, band=2e-3).seconds
    assert narrow - wide == pytest.approx(tau * math.log(2), abs=2e-9)


def test_a_ringing_start_settles_at_its_last_excursion():
    amplitude, tau, ring = 0.1, 0.3e-6, 5e6

    def error(time):
        elapsed = np.clip(time - EN_RISE, 0, None)
        return amplitude * np.exp(-elapsed / tau) * np.cos(2 * math.pi * ring * elapsed)

    envelope = tau * math.log(amplitude / 1e-3)
    seconds = regulator.start_figures(start_record(error), VDD).seconds
    assert envelope - 0.5 / ring < seconds <= envelope + 1e-9


def test_a_late_step_sets_the_start():
    # settled 3 mV low by 1 us, then stepping onto the final value at 3 us
    def error(time):
        early = -0.4 * np.exp(-np.clip(time - EN_RISE, 0, None) / 0.1e-6) - 3e-3
        late = -3e-3 * np.exp(-np.clip(time - 3e-6, 0, None) / 50e-9)
        return np.where(time < 3e-6, early, late)

    seconds = regulator.start_figures(start_record(error), VDD).seconds
    assert seconds == pytest.approx(3e-6 + 50e-9 * math.log(3) - EN_RISE, abs=2e-9)


@pytest.mark.parametrize("error", [exponential(-0.3, 3e-6, 0), lambda time: 20e-3 * time / 6e-6])
def test_a_start_that_never_settles_fails(error):
    with pytest.raises(MeasureError, match="settle"):
        regulator.start_figures(start_record(error), VDD)


@pytest.mark.parametrize("en", ["high", "falling", "twice"])
def test_en_must_rise_exactly_once(en):
    time = start_record(exponential(-0.3, 0.2e-6, 0))["time"]
    levels = {"high": np.full_like(time, VDD),
              "falling": np.where(time < EN_RISE, VDD, 0.0),
              "twice": np.where((time > EN_RISE) & ((time < 1e-6) | (time > 2e-6)), VDD, 0.0)}[en]
    with pytest.raises(MeasureError, match="en"):
        regulator.start_figures(start_record(exponential(-0.3, 0.2e-6, 0), en=levels), VDD)


@pytest.mark.parametrize("garble", ["no_en", "no_vreg", "nan", "lengths", "vdd"])
def test_a_garbled_start_record_fails(garble):
    record = start_record(exponential(-0.3, 0.2e-6, 0))
    vdd = VDD
    if garble == "no_en":
        del record["v(en)"]
    elif garble == "no_vreg":
        del record["v(vreg)"]
    elif garble == "nan":
        record["v(vreg)"][1000] = math.nan
    elif garble == "lengths":
        record["v(vreg)"] = record["v(vreg)"][:-3]
    else:
        vdd = float("nan")
    with pytest.raises(MeasureError):
        regulator.start_figures(record, vdd)


def test_a_missing_start_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        regulator.start_figures(measure.read_table(tmp_path / "start.txt"), VDD)
