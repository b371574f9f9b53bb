"""Tests of the mismatch draws and the standby and preset figures."""

import math
from pathlib import Path

import numpy as np
import pytest

from weymark.measure import MeasureError
from weymark import measure
from weymark.standby import (closings_while_held, nodeset_from_log, settling_time, standby_supply, value_at,
                             with_mismatch, worst_signed)

CELLS = (Path(__file__).parent / "cases" / "standby_cells.sp").read_text()


def drawn(text):
    """delvtrand values in line order, from lines that were given one."""
    return [float(line.split("delvtrand=")[1].split()[0]) for line in text.splitlines()
            if "delvtrand=" in line and "agauss" not in line]


# mismatch draws

def test_draws_follow_the_seed_in_line_order():
    expected = np.random.default_rng(3).normal(0.0, 0.015, 2)
    assert drawn(with_mismatch(CELLS, 3, 0.015)) == pytest.approx(expected, rel=1e-5)


def test_same_seed_same_sample_and_seeds_differ():
    assert with_mismatch(CELLS, 5, 0.015) == with_mismatch(CELLS, 5, 0.015)
    assert drawn(with_mismatch(CELLS, 5, 0.015)) != drawn(with_mismatch(CELLS, 6, 0.015))


def test_draws_scale_with_sigma():
    single = drawn(with_mismatch(CELLS, 2, 0.015))
    double = drawn(with_mismatch(CELLS, 2, 0.030))
    assert double == pytest.approx([2 * value for value in single], rel=1e-5)


def test_a_multiplied_line_draws_the_mean_of_its_units():
    # the same draw order, with the second line standing for 64 units
    cells = "N1 a b c c nmos_lvt l=40n nfin=1\nN2 d e f f nmos_lvt l=40n nfin=1 m=64 $ pair\n"
    plain = drawn(with_mismatch(cells.replace(" m=64", ""), 4, 0.015))
    units = drawn(with_mismatch(cells, 4, 0.015))
    assert units[0] == pytest.approx(plain[0], rel=1e-5)
    assert units[1] == pytest.approx(plain[1] / 8, rel=1e-4)
    assert with_mismatch(cells, 4, 0.015).splitlines()[1].endswith("$ pair")


@pytest.mark.parametrize("multiplier", ["m=0", "m=half", "m={units}"])
def test_a_garbled_multiplier_fails(multiplier):
    with pytest.raises(MeasureError):
        with_mismatch(f"N1 a b c c nmos_lvt l=40n nfin=1 {multiplier}\n", 1, 0.015)


def test_other_lines_are_kept():
    lines = with_mismatch(CELLS, 1, 0.015).splitlines()
    assert lines[0] == CELLS.splitlines()[0]
    assert "Rload vdd a {10k*rscale}" in lines
    assert lines[2].startswith("Nlow a b vss vss nmos_lvt l=40n nfin=2 delvtrand=")
    assert lines[2].endswith("$ first device")
    assert lines[5] == CELLS.splitlines()[5]


def test_continued_device_line_fails():
    with pytest.raises(MeasureError):
        with_mismatch("N1 d g s b nmos_lvt\n+ l=20n nfin=1\n", 1, 0.015)


def test_netlist_without_devices_fails():
    with pytest.raises(MeasureError):
        with_mismatch("* nothing\nR1 a b 1k\n", 1, 0.015)


@pytest.mark.parametrize("seed, sigma", [(-1, 0.015), (1.5, 0.015), (True, 0.015), (1, -0.01),
                                         (1, float("nan")), (1, "wide")])
def test_bad_seed_or_sigma_fails(seed, sigma):
    with pytest.raises(MeasureError):
        with_mismatch(CELLS, seed, sigma)


# values and settling

def test_value_between_samples():
    assert value_at([0, 1e-6, 2e-6], [0.3, 0.4, 0.2], 1.5e-6) == pytest.approx(0.3)


def test_value_outside_record_fails():
    with pytest.raises(MeasureError):
        value_at([0, 1e-6], [0.3, 0.4], 2e-6)


def test_settling_of_an_exponential():
    tau = 300e-9
    time = np.linspace(0, 3e-6, 30001)
    level = 0.42
    signal = level - 0.08 * np.exp(-time / tau)
    answer = settling_time(time, signal, level, 1e-3, 0, 3e-6)
    assert answer == pytest.approx(tau * math.log(80), rel=1e-3)


def test_settling_counts_from_start_and_takes_the_last_exit():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-7
    signal = np.array([0.0, 0.0, 0.5, 0.5, 2.0, 0.5, 0.5]) * 1e-3 + 0.4
    answer = settling_time(time, signal, 0.4, 1e-3, 1e-7, 6e-7)
    # 2 mV at 400 ns and 0.5 mV at 500 ns cross 1 mV two thirds of the way
    assert answer == pytest.approx(4e-7 + 1e-7 * 2 / 3 - 1e-7, rel=1e-6)


def test_settling_to_a_moving_target():
    time = np.linspace(0, 1e-6, 101)
    target = 0.38 + 0.01 * time / 1e-6
    assert settling_time(time, target + 0.5e-3, target, 1e-3, 0, 1e-6) == 0.0


def test_unsettled_signal_gives_none():
    time = np.linspace(0, 1e-6, 101)
    assert settling_time(time, 0.4 + 0.002 * np.ones(101), 0.4, 1e-3, 0, 1e-6) is None


@pytest.mark.parametrize("time, signal", [([0, 2e-6, 1e-6], [0.4, 0.4, 0.4]), ([0, 1e-6], [0.4]),
                                          ([0, 1e-6], [0.4, float("nan")]), ([0, 1e-6], ["a", "b"])])
def test_garbled_traces_fail(time, signal):
    with pytest.raises(MeasureError):
        settling_time(time, signal, 0.4, 1e-3, 0, 1e-6)


def test_window_outside_record_fails():
    with pytest.raises(MeasureError):
        settling_time([0, 1e-6], [0.4, 0.4], 0.4, 1e-3, 0, 2e-6)


# sampler closings while held

def pulses(highs, period=4e-9, points=400, amplitude=0.7):
    """A clock that is high in the second half of each period whose entry in highs is true."""
    time = np.linspace(0, period * len(highs), points * len(highs) + 1)
    phase = (time % period) / period
    cycle = np.minimum((time // period).astype(int), len(highs) - 1)
    return time, np.where((phase >= 0.5) & np.array(highs)[cycle], amplitude, 0.0)


def test_every_closing_counts_while_held():
    time, phis = pulses([1, 1, 1, 1, 1])
    assert closings_while_held(time, phis, np.full_like(time, 0.7), 0.35) == 5


def test_closings_with_hold_low_do_not_count():
    time, phis = pulses([1, 1, 1, 1, 1])
    hold = np.where(time > 11e-9, 0.7, 0.0)
    assert closings_while_held(time, phis, hold, 0.35) == 2
    assert closings_while_held(time, phis, 0.7 - hold, 0.35) == 3


def test_only_rising_edges_count():
    # high from the start, then one rise between two falls
    time = np.linspace(0, 8e-9, 801)
    phis = np.where((time < 1e-9) | ((time >= 3e-9) & (time < 5e-9)), 0.7, 0.0)
    held = np.full_like(time, 0.7)
    assert closings_while_held(time, phis, held, 0.35) == 1
    assert closings_while_held(time, 0.7 - phis, held, 0.35) == 2


def test_a_pulse_below_the_level_does_not_count():
    time, phis = pulses([1, 1, 1], amplitude=0.3)
    held = np.full_like(time, 0.7)
    assert closings_while_held(time, phis, held, 0.35) == 0
    assert closings_while_held(time, phis, held, 0.175) == 3


@pytest.mark.parametrize("garble", ["short", "nan", "backwards", "text", "level"])
def test_closings_of_a_garbled_record_fail(garble):
    time, phis = pulses([1, 1])
    hold = np.full_like(time, 0.7)
    level = 0.35
    if garble == "short":
        hold = hold[:-1]
    elif garble == "nan":
        phis[10] = np.nan
    elif garble == "backwards":
        time[5], time[6] = time[6], time[5]
    elif garble == "text":
        phis = ["high"] * len(time)
    else:
        level = float("nan")
    with pytest.raises(MeasureError):
        closings_while_held(time, phis, hold, level)


# worst value

def test_worst_keeps_sign_in_both_orders():
    assert worst_signed({"nominal": -3.0, "seed1": 2.0}) == ("nominal", -3.0)
    assert worst_signed({"nominal": 2.0, "seed1": -3.0}) == ("seed1", -3.0)
    assert worst_signed({"nominal": 0.5, "seed1": 0.25}) == ("nominal", 0.5)
    assert worst_signed({"nominal": 0.25, "seed1": 0.5}) == ("seed1", 0.5)


@pytest.mark.parametrize("values", [{}, {"seed1": "high"}, {"seed1": float("inf")}, {"seed1": None}])
def test_worst_of_missing_or_garbled_fails(values):
    with pytest.raises(MeasureError):
        worst_signed(values)


# starting point from a logged solution

SOLUTION = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                      0.735
en                                       0.735
sel0                               1.04483e-10
xguard.fstage                         0.402551
n.xguard.nfdrv#di                     0.402000
vstartsrc#branch                  -1.00996e-14

 Reference value :  0.00000e+00
vctrl                                      0.5
"""


def test_nodeset_takes_every_node_and_no_branch_or_internal_node():
    assert nodeset_from_log(SOLUTION).splitlines() == [
        ".nodeset v(vdd)=0.735",
        ".nodeset v(en)=0.735",
        ".nodeset v(sel0)=1.04483e-10",
        ".nodeset v(xguard.fstage)=0.402551",
    ]


def test_nodeset_keeps_sign_and_exponent():
    text = SOLUTION.replace("1.04483e-10", "-2.5e-03")
    assert ".nodeset v(sel0)=-0.0025" in nodeset_from_log(text).splitlines()


@pytest.mark.parametrize("text", [
    "",
    SOLUTION.replace("Initial Transient Solution", "Operating point"),
    SOLUTION.replace("Node                                   Voltage", "Name Value"),
    SOLUTION.split("vdd ")[0] + "\n",
    SOLUTION.replace("0.402551", "nan"),
    SOLUTION.replace("0.402551", "high"),
    SOLUTION.replace("0.402551", "0.40 2551"),
])
def test_nodeset_from_a_missing_or_garbled_table_fails(text):
    with pytest.raises(MeasureError):
        nodeset_from_log(text)


# whole IP's supply in standby

PERIOD = 4e-9
SUPPLY_VDD = 0.7


def standby_record(base_ma=5.0, spike_ma=2.0, spike_s=100e-12, stop=60e-9, step=1e-12):
    """ref at 250 MHz from 1 ns, and a rail current of base_ma with a spike_ma pulse after each
    rising ref edge, in ngspice's sign (negative into the IP)."""
    time = np.arange(0, stop + step / 2, step)
    phase = np.mod(time - 1e-9, PERIOD)
    running = time >= 1e-9
    ref = np.where(running & (phase < PERIOD / 2), SUPPLY_VDD, 0.0)
    spike = running & (phase > 50e-12) & (phase <= 50e-12 + spike_s)
    current = (base_ma + spike_ma * spike) * 1e-3
    return measure.Table({"time": time, "v(ref)": ref, "vdd#branch": -current})


@pytest.mark.parametrize("after", [20e-9, 21.7e-9])
def test_standby_supply_averages_whole_periods(after):
    current, power = standby_supply(standby_record(), SUPPLY_VDD, after, 8)
    assert current == pytest.approx(5.0 + 2.0 * 100e-12 / PERIOD, rel=1e-3)
    assert power == pytest.approx(current * SUPPLY_VDD, rel=1e-9)


def test_standby_supply_scales_with_the_current():
    single, _ = standby_supply(standby_record(base_ma=3.0, spike_ma=1.0), SUPPLY_VDD, 20e-9, 8)
    double, _ = standby_supply(standby_record(base_ma=6.0, spike_ma=2.0), SUPPLY_VDD, 20e-9, 8)
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_standby_supply_refuses_a_current_out_of_the_ip():
    record = standby_record()
    record["vdd#branch"] = -record["vdd#branch"]
    with pytest.raises(MeasureError, match="draws"):
        standby_supply(record, SUPPLY_VDD, 20e-9, 8)


@pytest.mark.parametrize("garble", ["few_edges", "no_ref", "no_branch", "nan", "periods", "vdd"])
def test_standby_supply_refuses_a_garbled_input(garble):
    record, after, periods, vdd = standby_record(), 20e-9, 8, SUPPLY_VDD
    if garble == "few_edges":
        after = 40e-9
    elif garble == "no_ref":
        del record["v(ref)"]
    elif garble == "no_branch":
        del record["vdd#branch"]
    elif garble == "nan":
        record["vdd#branch"][30000] = math.nan
    elif garble == "periods":
        periods = 0
    else:
        vdd = 0.0
    with pytest.raises(MeasureError):
        standby_supply(record, vdd, after, periods)
