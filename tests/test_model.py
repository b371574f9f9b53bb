import dataclasses
import math

import numpy as np
import pytest

from benches import model as bench
from weymark import model
from weymark.measure import MeasureError, read_table
from weymark.ring import frequency_ghz

R1 = 680
KVCO = 31e9
N = 22


def design():
    return model.LoopParams(kvco=KVCO, icp=37.1e-6, r1=R1, c1=180e-12, c2=1.5e-12, cs=1e-12, n=N)


def five_mhz_loop(**changes):
    # Icp R1 Kvco / N = 2 pi 5 MHz, the zero at a third of that and C2 large enough for
    # a realistic peaking
    icp = 2 * math.pi * 5e6 * N / (R1 * KVCO)
    c1 = 3 / (2 * math.pi * R1 * 5e6)
    params = model.LoopParams(kvco=KVCO, icp=icp, r1=R1, c1=c1, c2=5e-12, cs=1e-12, n=N)
    return dataclasses.replace(params, **changes)


def test_bandwidth_is_the_unity_gain_frequency():
    found = model.margins(five_mhz_loop())
    assert 4.9 <= found.bw_mhz <= 5.1
    assert 1.4 <= found.bw3db_mhz / found.bw_mhz <= 2


def test_half_the_pump_current_halves_the_bandwidth():
    # far above the zero and below the C2 pole the crossover is proportional to Icp
    wide = five_mhz_loop(c1=100e-9, c2=0.1e-12, cs=0.1e-12, tau_share=20e-12)
    full = model.margins(wide).bw_mhz
    half = model.margins(dataclasses.replace(wide, icp=wide.icp / 2)).bw_mhz
    assert full == pytest.approx(5.0, rel=0.02)
    assert half == pytest.approx(full / 2, rel=0.02)


def test_phase_margin_of_a_second_order_loop():
    # L = K (s + wz) / s^2 crossing at 1 MHz with wz at half of it, so PM = atan(2) less the
    # half-period hold of the sampled detector
    crossing = 2 * math.pi * 1e6
    proportional = crossing / math.sqrt(1.25)
    params = model.LoopParams(kvco=KVCO, icp=proportional * N / (KVCO * R1), r1=R1, c1=2 / (crossing * R1),
                              c2=1e-15, cs=1e-15, n=N, tau_share=1e-12, reg_pole=1e12, refd_delay=0,
                              phis_close=0, pfd_reset=0)
    found = model.margins(params)
    expected = math.degrees(math.atan(2)) - 180 * 1e6 / params.f_ref
    assert found.bw_mhz == pytest.approx(1.0, rel=0.005)
    assert found.pm_deg == pytest.approx(expected, abs=1)


def test_delay_and_pole_cost_phase():
    base = model.margins(design())
    slow = model.margins(dataclasses.replace(design(), reg_pole=50e6))
    assert 60 < base.pm_deg < 75
    assert slow.pm_deg < base.pm_deg - 3


def test_open_loop_response_is_a_double_integrator_far_below_the_zero():
    low = model.open_loop_response(design(), [1e4, 2e4])
    assert abs(low[0]) / abs(low[1]) == pytest.approx(4, rel=0.02)
    assert np.real(low[0]) < 0


def test_step_response_starts_at_the_step_and_corrects_it():
    response = model.phase_step_response(design(), 50e-12, 200)
    assert response[0] == pytest.approx(-50e-12, abs=1e-16)
    assert -50e-12 < response[1] < response[0] + 10e-12
    assert response[1] > response[0]
    assert abs(response[-1]) < 1e-12
    assert np.max(response) > 0


def test_step_response_is_linear_in_the_step_and_changes_sign_with_it():
    one = model.phase_step_response(design(), 50e-12, 60)
    other = model.phase_step_response(design(), -25e-12, 60)
    assert np.allclose(other, -one / 2, atol=0.1e-12)


def test_step_response_holds_its_lock_point_with_pump_mismatch():
    mismatched = dataclasses.replace(design(), icp_mismatch=0.1)
    assert np.allclose(model.phase_step_response(mismatched, 0.0, 30), 0, atol=1e-18)
    stepped = model.phase_step_response(mismatched, 50e-12, 60)
    assert stepped[0] == pytest.approx(-50e-12, abs=1e-16)


def test_continuous_crossover_matches_the_simple_formula():
    kvco, icp, r1 = 12e9, 40e-6, 1.5e3
    f_c, margin = model.crossover(kvco, icp, r1, 10e-9, 1e-15, delay=0, f_reg=1e15)
    assert f_c == pytest.approx(kvco * icp * r1 / (2 * np.pi * model.N), rel=0.01)
    assert margin == pytest.approx(90, abs=2)


@pytest.mark.parametrize("change", [{"c1": -180e-12}, {"cs": 0.0}, {"icp": float("nan")}, {"kvco": "fast"},
                                    {"icp_mismatch": -1.0}, {"refd_delay": 3e-9}])
def test_garbled_parameters_raise(change):
    params = dataclasses.replace(design(), **change)
    with pytest.raises(MeasureError):
        model.margins(params)
    with pytest.raises(MeasureError):
        model.phase_step_response(params, 50e-12, 10)


def test_bad_step_arguments_raise():
    with pytest.raises(MeasureError):
        model.phase_step_response(design(), float("nan"), 10)
    with pytest.raises(MeasureError):
        model.phase_step_response(design(), 50e-12, 0)
    with pytest.raises(MeasureError):
        model.phase_step_response(design(), 2e-9, 10)


def test_share_interval_is_the_time_constant_of_cs_against_c2():
    # With R1 far larger than the switch, the gap closes as one RC.
    isolated = dataclasses.replace(design(), r1=1e9, tau_share=0.3e-9)
    assert model.share_interval(isolated) == pytest.approx(0.3e-9, rel=0.01)
    # vctrl drains into C1 while Cs follows it through the switch, so the tail is slower.
    assert 0.35e-9 < model.share_interval(dataclasses.replace(design(), tau_share=0.3e-9)) < 0.6e-9
    with pytest.raises(MeasureError):
        model.share_interval(dataclasses.replace(design(), tau_share=3e-9))


def test_relock_offsets_run_half_a_period_under_to_one_over():
    found = model.relock_offsets([0.2, -0.1, 0.6])
    assert found[0] == pytest.approx(-0.6)
    assert found[-1] == pytest.approx(1.6)
    assert -0.1 in found and 0.6 in found
    assert all(0 < later - earlier <= 0.25 + 1e-9 for earlier, later in zip(found, found[1:]))


def test_relock_offsets_do_not_depend_on_the_order():
    assert model.relock_offsets([0.6, 0.2, -0.1]) == model.relock_offsets([-0.1, 0.2, 0.6])


@pytest.mark.parametrize("measured", [[], [0.1, math.nan], ["late"], None])
def test_garbled_offsets_raise(measured):
    with pytest.raises(MeasureError):
        model.relock_offsets(measured)


def test_settling_cycles_known_answers():
    params = model.LoopParams(kvco=31e9, icp=37.1e-6, r1=680, c1=180e-12, c2=1.5e-12, cs=1e-12, n=22)
    # no step and no error: in lock from the start
    assert model.settling_cycles(params, 0.0) == 0
    step = model.settling_cycles(params, 50e-12)
    # A 50 ps step leaves 100 ppm after about 20 cycles at these values, twice the step about 4 more.
    assert 15 <= step <= 25
    assert model.settling_cycles(params, 100e-12) > step
    # A looser limit settles sooner.
    assert model.settling_cycles(params, 50e-12, limit_ppm=400) < step
    # A vctrl error adds a frequency step, whichever its sign.
    for error in (1e-4, -1e-4):
        assert model.settling_cycles(params, 50e-12, error) > step


def test_settling_cycles_refuses_garbled_input():
    params = model.LoopParams(kvco=31e9, icp=37.1e-6, r1=680, c1=180e-12, c2=1.5e-12, cs=1e-12, n=22)
    for bad in ("x", float("nan"), None):
        with pytest.raises(MeasureError):
            model.settling_cycles(params, bad)
    with pytest.raises(MeasureError):
        model.settling_cycles(params, 50e-12, limit_ppm=0)
    with pytest.raises(MeasureError):
        model.settling_cycles(params, 50e-12, most=20)


# ring and regulator reads of the model bench

VDD = 0.7


def ring_record(segments, tau, stop, excess=0.03, gain=1.5, ripple=2e-3, spacing=2e-12, pole_hz=None):
    """Time, a ring tap and vreg. Each (start, vreg, GHz) segment's vreg starts `excess` over its value and
    decays with tau, or with pole_hz after a later segment's step. The ring's frequency moves `gain` times
    vreg's relative change."""
    time = np.linspace(0, stop, int(round(stop / spacing)) + 1)
    vreg = np.full_like(time, segments[0][1] * (1 + excess))
    ghz = np.zeros_like(time)
    previous = None
    for start, volts, settled in segments:
        on = time >= start
        if previous is None or pole_hz is None:
            vreg[on] = volts * (1 + excess * np.exp(-(time[on] - start) / tau))
        else:
            vreg[on] = volts + (previous - volts) * np.exp(-(time[on] - start) * 2 * math.pi * pole_hz)
        ghz[on] = settled * (1 + gain * (vreg[on] / volts - 1))
        previous = volts
    phase = np.concatenate(([0.0], np.cumsum((ghz[1:] + ghz[:-1]) / 2 * np.diff(time) * 1e9)))
    return time, VDD / 2 * (1 + np.sin(2 * np.pi * (phase - 0.25))), vreg + ripple * np.sin(2 * np.pi * phase)


def write_record(path, time, tap, vreg):
    np.savetxt(path, np.column_stack((time, tap, vreg)), header="time v(div) v(vreg)", comments="")


def write_bands(folder, tau):
    for band in range(16):
        low, high = 3.0 + 0.2 * band, 4.0 + 0.25 * band
        record = ring_record(((bench.RESTART, 0.44, low), (bench.STEP_AT, 0.52, high)), tau, bench.BAND_STOP)
        write_record(folder / f"ring_band{band}.txt", *record)


def test_ring_figures_read_every_band_once_vreg_has_settled(tmp_path):
    # vreg reaches 1e-4 of its level about 2.3 ns after the restart, near the slowest of the ring runs
    write_bands(tmp_path, 0.4e-9)
    f_lo, f_hi = bench.ring_figures(tmp_path, VDD)
    assert f_lo == pytest.approx([(3.0 + 0.2 * band) * 1e9 for band in range(16)], rel=1e-4)
    assert f_hi == pytest.approx([(4.0 + 0.25 * band) * 1e9 for band in range(16)], rel=1e-4)


def test_ring_figures_refuse_a_vreg_that_the_fixed_windows_would_have_read(tmp_path):
    # With a 2 ns decay the old window, 3.5 to 5.5 ns after the restart, reads the ring about 0.5 % fast,
    # and vreg reaches 1e-4 of its level near 11.4 ns, past the start of the first level's last fifth.
    write_bands(tmp_path, 2e-9)
    table = read_table(tmp_path / "ring_band0.txt")
    fixed = frequency_ghz(table["time"], table["v(div)"], VDD / 2, 3.5e-9, 5.5e-9, least=3)
    assert fixed / 3.0 - 1 > 3e-3
    with pytest.raises(MeasureError, match="band 0"):
        bench.ring_figures(tmp_path, VDD)


def write_step(folder, pole_hz, stop=27e-9):
    segments = ((bench.RESTART, 0.48, 3.0), (bench.STEP_AT, 0.48 + 1.06 * bench.SMALL_STEP, 3.02))
    write_record(folder / "ring_step.txt", *ring_record(segments, 0.4e-9, stop, pole_hz=pole_hz))


@pytest.mark.parametrize("pole_hz", [40e6, 150e6])
def test_regulator_pole_is_fitted_over_five_time_constants(tmp_path, pole_hz):
    write_step(tmp_path, pole_hz)
    pole, gain = bench.regulator_pole(tmp_path, VDD)
    assert pole == pytest.approx(pole_hz, rel=0.03)
    assert gain == pytest.approx(1.06, rel=0.02)


def test_regulator_pole_fails_on_a_pole_too_slow_for_the_run(tmp_path):
    write_step(tmp_path, 25e6)
    with pytest.raises(MeasureError, match="too late"):
        bench.regulator_pole(tmp_path, VDD)
    (tmp_path / "ring_step.txt").write_text("time v(div) v(vreg)\n0 0.1 oops\n")
    with pytest.raises(MeasureError):
        bench.regulator_pole(tmp_path, VDD)
