"""Tests of the operating points walked down in temperature."""

import shutil
from pathlib import Path

import pytest

from weymark.measure import MeasureError
from weymark.oppoint import op_deck, step_down

CASE = Path(__file__).parent / "cases" / "divider_temp.sp"


def divided(temp):
    """mid of the case's divider: R1 = 1k (1 + 0.01 (T - 27)) over R2 = 1k."""
    upper = 1e3 * (1 + 0.01 * (temp - 27))
    return 1e3 / (1e3 + upper)


def nodeset_value(path, node):
    return float(Path(path).read_text().split(f".nodeset v({node})=")[1].split()[0])


def test_op_deck_keeps_the_control_lines_before_the_analysis_and_takes_the_temperature():
    text = "* t\nR1 a 0 1\n.control\nalterparam p=1\nsave v(a)\nreset\ntran 1n 10n\nwrdata x.txt v(a)\nquit\n.endc\n.end\n"
    deck = op_deck(text, -20.0, route="optran 0 1 1 1p 1n 0")
    control = deck.split(".control\n")[1].splitlines()
    assert control[:6] == ["alterparam p=1", "save v(a)", "reset", "optran 0 1 1 1p 1n 0", "option temp=-20",
                           "tran 1e-15 1e-15"]
    assert "tran 1n" not in deck and "wrdata" not in deck


def test_op_deck_includes_the_nodeset_before_the_control_block(tmp_path):
    text = "* t\nR1 a 0 1\n.control\ntran 1n 10n\n.endc\n.end\n"
    deck = op_deck(text, 25.0, nodeset=tmp_path / "n.sp")
    assert deck.index(f".include {(tmp_path / 'n.sp').resolve()}") < deck.index(".control")


def test_op_deck_refuses_a_deck_with_no_control_block_or_no_analysis():
    with pytest.raises(MeasureError):
        op_deck("* t\nR1 a 0 1\n.end\n", 25.0)
    with pytest.raises(MeasureError):
        op_deck("* t\nR1 a 0 1\n.control\nquit\n.endc\n.end\n", 25.0)


def test_step_down_returns_the_start_of_its_last_step(tmp_path):
    deck = tmp_path / "divider.sp"
    shutil.copy(CASE, deck)
    nodeset, seconds, temps = step_down(deck, -40.0)
    assert temps == [25.0, 10.0, -5.0, -20.0, -35.0, -40.0]
    # the step to -40 C started from -35 C: 0.7299, against 0.7463 at -40 C and 0.7117 at -20 C
    assert nodeset_value(nodeset, "mid") == pytest.approx(divided(-35.0), rel=1e-6)
    # and the walk's last step found -40 C's own operating point
    last = tmp_path / "divider_op5_solution.sp"
    assert nodeset_value(last, "mid") == pytest.approx(divided(-40.0), rel=1e-6)
    assert seconds >= 0.0


def test_step_down_refuses_a_target_that_is_not_colder(tmp_path):
    deck = tmp_path / "divider.sp"
    shutil.copy(CASE, deck)
    with pytest.raises(MeasureError):
        step_down(deck, 27.0)


def test_step_down_fails_where_no_operating_point_is_found(tmp_path):
    deck = tmp_path / "divider.sp"
    # two sources of different voltages on one node have no operating point
    deck.write_text(CASE.read_text().replace("R2 mid 0 1k", "V2 mid 0 0.3\nV3 mid 0 0.4"))
    with pytest.raises(MeasureError):
        step_down(deck, -40.0)


def walked(folder):
    """Temperatures of the walk's operating-point decks, in run order."""
    decks = sorted(folder.glob("divider_op*[0-9].sp"), key=lambda path: int(path.stem.split("_op")[1]))
    return [float(path.read_text().split("option temp=")[1].split()[0]) for path in decks]


def test_a_failed_step_is_halved_and_the_walk_stops_after_its_runs(tmp_path):
    deck = tmp_path / "divider.sp"
    # ln has no value at or below 0 C, so every operating point there fails
    deck.write_text(CASE.read_text().replace("R2 mid 0 1k", "R2 mid 0 1k\nB1 mid 0 I=ln(temper)*1e-6"))
    with pytest.raises(MeasureError, match="within 8 steps"):
        step_down(deck, -40.0, first_step=45.0, max_runs=8)
    assert walked(tmp_path) == [25.0, -20.0, 2.5, -20.0, -8.75, -3.125, -0.3125, 1.09375]


def test_the_walk_starts_at_the_first_warm_temperature_with_an_operating_point(tmp_path):
    deck = tmp_path / "divider.sp"
    # ln has no value at or below 30 C
    deck.write_text(CASE.read_text().replace("R2 mid 0 1k", "R2 mid 0 1k\nB1 mid 0 I=ln(temper-30)*1e-12"))
    with pytest.raises(MeasureError, match="within 6 steps"):
        step_down(deck, -40.0, max_runs=6)
    assert walked(tmp_path)[:3] == [25.0, 40.0, 25.0]


def test_the_walk_fails_where_no_warm_temperature_has_an_operating_point(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(CASE.read_text().replace("R2 mid 0 1k", "R2 mid 0 1k\nB1 mid 0 I=ln(temper-60)*1e-12"))
    with pytest.raises(MeasureError, match="to start the walk from"):
        step_down(deck, -40.0)
    assert walked(tmp_path) == [25.0, 40.0, 55.0]
