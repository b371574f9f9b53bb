import numpy as np
import pytest

from weymark import loopbench as lb
from weymark import settling
from weymark.measure import MeasureError, Table

VDD = 0.7
FIRST = 21.5
REFD = 0.8e-9
LAG = 20e-12
FIRST_EDGE = lb.FIRST_PAIR_REF + REFD
VCO = 1 / lb.F_TARGET
CELLS = ("pfd", "cp", "novl", "sampler", "lpf", "bias", "reg", "ring", "lshift", "div23_tspc", "div23", "outbuf",
         "guard", "window", "pwdet", "retime")


def cell_netlist(names=CELLS):
    return "".join(f".subckt {name} a b vdd vss\nN1 a b vss vss nmos_lvt l=20n nfin=1\n.ends {name}\n\n"
                   for name in names)


def ramp(time, edge, rising=True):
    wave = np.clip((time - edge) / 10e-12 + 0.5, 0, 1)
    return (wave if rising else 1 - wave) * VDD


def pulses(time, edges, width):
    wave = np.zeros_like(time)
    for edge in edges:
        wave = np.maximum(wave, np.minimum(ramp(time, edge), ramp(time, edge + width, rising=False)))
    return wave


def settling_table(shifts_ps=(), cycles=50, lag=LAG):
    """A count that passes FIRST at the first pair's refd edge and every 22 cycles a reference period
    later, each edge moved by its entry in shifts_ps, and div following the count by lag."""
    edges = FIRST_EDGE + np.arange(cycles) * lb.PERIOD
    for index, shift in shifts_ps:
        edges[index] += shift * 1e-12
    release = edges[0] - FIRST * VCO
    stop = edges[-1] + lb.PERIOD / 2
    time = np.union1d(np.arange(0, stop, 5e-12), edges)
    knots = np.concatenate(([0, release], edges, [stop]))
    counts = np.concatenate(([0, 0], FIRST + lb.N * np.arange(cycles), [FIRST + lb.N * (cycles - 0.5)]))
    ref = 1e-9 + np.arange(int(stop / lb.PERIOD) + 1) * lb.PERIOD
    return Table({
        "time": time,
        "v(div)": pulses(time, edges + lag, lb.PERIOD / 2),
        "v(rstb)": ramp(time, lb.RELEASE),
        "v(ref)": pulses(time, ref, lb.PERIOD / 2),
        "v(xpll.refd)": pulses(time, ref + REFD, lb.PERIOD / 2),
        "v(xpll.vctrl)": np.full_like(time, 0.4),
        settling.COUNT: np.interp(time, knots, counts),
    })


# netlist filter

def test_strip_cells_removes_exactly_the_replaced_blocks():
    kept = settling.strip_cells(cell_netlist())
    for name in CELLS:
        assert (f".subckt {name} " in kept) == (name not in settling.REPLACED)
    assert kept.count(".ends") == len(CELLS) - len(settling.REPLACED)


def test_strip_cells_keeps_a_name_that_only_starts_like_a_replaced_one():
    kept = settling.strip_cells(cell_netlist(CELLS + ("ring_spare",)))
    assert ".subckt ring_spare " in kept
    assert ".subckt ring " not in kept


@pytest.mark.parametrize("name", settling.REPLACED)
def test_strip_cells_fails_on_a_missing_block(name):
    with pytest.raises(MeasureError, match=name):
        settling.strip_cells(cell_netlist([cell for cell in CELLS if cell != name]))


def test_strip_cells_fails_on_a_block_defined_twice():
    with pytest.raises(MeasureError, match="div23"):
        settling.strip_cells(cell_netlist(CELLS + ("div23",)))


def test_strip_cells_fails_on_an_unterminated_block():
    with pytest.raises(MeasureError):
        settling.strip_cells(cell_netlist() + ".subckt extra a vdd vss\n")


# deck

def test_deck_holds_the_standins_and_not_the_transistor_ring(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(cell_netlist())
    start = lb.Start(8, 0.415, icp_code=3)
    fit = settling.Fit(0.415, 5.5e9, 31e9, FIRST)
    text = settling.settling_deck(tmp_path, tmp_path / "header.spice", cells, start, fit, 500e-9, "run.txt")

    lines = text.splitlines()
    assert lines[0].startswith("* weymark-pll")
    includes = [line.split(None, 1)[1] for line in lines if line.startswith(".include")]
    assert includes == [str((tmp_path / name).resolve()) for name in ("header.spice", "cells_settling.sp")] + [
        str(settling.PLL), str(settling.STANDINS), str(lb.FIXTURE)]
    assert "spice/div.sp" not in text
    for line in (".param fit_vctrl=0.415", ".param fit_f=5.5e+09", ".param fit_kvco=3.1e+10", ".param fit_first=21.5",
                 ".param band=8", ".param icp_code=3", ".param step=5e-11"):
        assert line in lines
    assert f"tran 1p 5.0000e-07 0 {settling.MAX_STEP:.4e}" in lines
    assert settling.COUNT in text

    stripped = (tmp_path / "cells_settling.sp").read_text()
    assert ".subckt ring " not in stripped and ".subckt pfd " in stripped
    standins = settling.STANDINS.read_text()
    for name in ("reg", "ring", "lshift", "outbuf", "div"):
        assert f".subckt {name} " in standins


def test_deck_fails_on_a_missing_cell_netlist(tmp_path):
    fit = settling.Fit(0.415, 5.5e9, 31e9, FIRST)
    with pytest.raises(MeasureError):
        settling.settling_deck(tmp_path, tmp_path / "header.spice", tmp_path / "none.spice", lb.Start(8, 0.415),
                               fit, 500e-9, "run.txt")


@pytest.mark.parametrize("field, value", [("vctrl", float("nan")), ("kvco", -31e9), ("first", 0.0),
                                          ("f_hz", "5.5e9"), ("pole_hz", True)])
def test_fit_fails_on_a_garbled_value(field, value):
    values = {"vctrl": 0.415, "f_hz": 5.5e9, "kvco": 31e9, "first": FIRST}
    values[field] = value
    with pytest.raises(MeasureError):
        settling.Fit(**values).params()


# figures

def test_figures_known_answer():
    figures = settling.settling_figures(settling_table(shifts_ps=[(49, 4.0)]), VDD, FIRST)
    # The last period 4 ps long out of 4 ns is 1000 ppm slow.
    assert figures.lock_ppm == pytest.approx(1000, rel=1e-3)
    assert figures.rows[-1][2] == pytest.approx(-1000, rel=1e-3)
    assert figures.rows[-2][2] == pytest.approx(0, abs=0.1)
    assert figures.settle_ns == pytest.approx((FIRST_EDGE + 49 * lb.PERIOD) * 1e9, abs=0.01)
    assert figures.first_phase_ps == pytest.approx(LAG * 1e12, abs=0.5)
    assert figures.floor_ppm == pytest.approx(500, rel=1e-3)


@pytest.mark.parametrize("shifts, worst", [([(30, 2.0), (40, -3.0)], 750), ([(30, -3.0), (40, 2.0)], 750)])
def test_figures_pick_the_worst_in_either_order(shifts, worst):
    figures = settling.settling_figures(settling_table(shifts_ps=shifts), VDD, FIRST)
    assert figures.lock_ppm == pytest.approx(worst, rel=1e-3)


def test_figures_settle_after_the_last_cycle_over_the_limit():
    figures = settling.settling_figures(settling_table(shifts_ps=[(2, 0.2), (5, 1.0)]), VDD, FIRST)
    # 1 ps moves two periods by 250 ppm and 0.2 ps by 50 ppm, so the period ending on edge 6 is the last out.
    assert figures.settle_ns == pytest.approx((FIRST_EDGE + 6 * lb.PERIOD) * 1e9, abs=0.01)
    assert figures.lock_ppm == pytest.approx(0, abs=0.1)


def test_figures_fail_on_a_short_record():
    with pytest.raises(MeasureError):
        settling.settling_figures(settling_table(cycles=30), VDD, FIRST)


def test_figures_fail_when_div_does_not_follow_the_count():
    # a fit_first one VCO cycle off puts div a whole VCO period away from the count's edges
    with pytest.raises(MeasureError, match="follow"):
        settling.settling_figures(settling_table(), VDD, FIRST - 1)
    with pytest.raises(MeasureError, match="follow"):
        settling.settling_figures(settling_table(lag=-LAG), VDD, FIRST)


def test_figures_fail_without_the_count():
    table = settling_table()
    del table[settling.COUNT]
    with pytest.raises(MeasureError):
        settling.settling_figures(table, VDD, FIRST)


def test_figures_fail_on_a_count_that_runs_back():
    table = settling_table()
    count = table[settling.COUNT]
    middle = len(count) // 2
    count[middle:] = np.maximum(count[middle] - 30, 0) + (count[middle:] - count[middle])
    with pytest.raises(MeasureError):
        settling.settling_figures(table, VDD, FIRST)
