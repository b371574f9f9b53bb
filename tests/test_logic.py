"""Tests of the logic bench's case and log parsing."""

import pytest

from weymark.logic import parse_case, parse_case_log, parse_reset_log
from weymark.measure import MeasureError

CASE = """\
# Cold start at N = 22
scenario cold
params typical.params
n_int 22
frac 0   # integer
"""

LOG = """\
check calibration_ends = pass (4112 cycles, bound 25000)
check lock_rises = pass (at 19.05 us)
ASSERT lock_outside_100ppm at 20.100 us: error 130.2 ppm
check vctrl_inside_window = fail (0.4230 V in band 8)
assertion lock_outside_100ppm = 2
assertion_failures = 2
checks_failed = 1
case_failures = 3
simulated_us = 23.05
case_done = 1
tb/logic_tb.sv:404: $finish called at 23046000000 (1fs)
"""


def test_case_fields():
    case = parse_case(CASE)
    assert case.scenario == "cold"
    assert case.params == "typical.params"
    assert case.plusargs == {"n_int": "22", "frac": "0"}


@pytest.mark.parametrize("text", [
    "scenario cold\n",                                   # no params
    "params typical.params\n",                           # no scenario
    "scenario cold\nparams a\nn_int\n",                  # no value
    "scenario cold\nparams a\nspeed 3\n",                # unknown key
    "scenario cold\nparams a\nn_int twenty\n",           # not a number
    "scenario cold\nparams a\nn_int 20\nn_int 21\n",     # twice
])
def test_bad_case_fails(text):
    with pytest.raises(MeasureError):
        parse_case(text)


def test_log_counts_checks_and_assertions():
    result = parse_case_log(LOG)
    assert result.failures == 3
    assert result.checks == {"calibration_ends": True, "lock_rises": True, "vctrl_inside_window": False}
    assert result.assertions == {"lock_outside_100ppm": 2}
    assert result.simulated_us == pytest.approx(23.05)
    assert result.out_of_band_flagged is None


def test_logic_error_counts_as_failure():
    error = "ERROR: rtl/sequencer.sv:300: sequencer: window checked\n       Time: 5000  Scope: logic_tb.loop\n"
    assert parse_case_log(LOG.replace("case_done = 1", error + "case_done = 1")).failures == 4
    assert parse_case_log(LOG.replace("case_done = 1", 2 * error + "case_done = 1")).failures == 5


def test_scope_line_needs_an_error():
    with pytest.raises(MeasureError):
        parse_case_log(LOG.replace("case_done = 1", "       Time: 5000  Scope: logic_tb\ncase_done = 1"))


def test_out_of_band_flag_read():
    text = LOG.replace("case_done = 1", "out_of_band_flagged = 1\ncase_done = 1")
    assert parse_case_log(text).out_of_band_flagged == 1
    text = LOG.replace("case_done = 1", "out_of_band_flagged = 0\ncase_done = 1")
    assert parse_case_log(text).out_of_band_flagged == 0


@pytest.mark.parametrize("change", [
    ("case_done = 1\n", ""),                                   # did not finish
    ("checks_failed = 1", "checks_failed = 0"),                # summary disagrees with the checks
    ("assertion_failures = 2", "assertion_failures = 1"),      # assertions do not add up
    ("case_failures = 3", "case_failures = 2"),                # total is wrong
    ("simulated_us = 23.05\n", ""),                            # figure missing
    ("check lock_rises = pass", "check lock_rises = maybe"),   # garbled check
    ("case_done = 1", "VVP ERROR: something\ncase_done = 1"),  # unknown line
    ("case_done = 1", "out_of_band_flagged = 2\ncase_done = 1"),
])
def test_bad_log_fails(change):
    with pytest.raises(MeasureError):
        parse_case_log(LOG.replace(*change))


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        parse_case_log("")


def test_reset_log():
    assert parse_reset_log("reset released\nunknown_outputs = 0\n") == 0
    assert parse_reset_log("unknown_outputs = 3\n") == 3
    with pytest.raises(MeasureError):
        parse_reset_log("nothing here\n")
    with pytest.raises(MeasureError):
        parse_reset_log("unknown_outputs = 0\nunknown_outputs = 1\n")
    with pytest.raises(MeasureError):
        parse_reset_log("unknown_outputs = x\n")
