import dataclasses

import numpy as np
import pytest

from weymark import model
from weymark.agreement import AGREEMENT_CYCLES, AGREEMENT_FIRST, agreement_pct
from weymark.measure import MeasureError


def design(**changes):
    params = model.LoopParams(kvco=31e9, icp=37.1e-6, r1=680, c1=180e-12, c2=1.5e-12, cs=1e-12, n=22)
    return dataclasses.replace(params, **changes)


def response(**changes):
    return model.phase_step_response(design(**changes), 50e-12, AGREEMENT_CYCLES)


def test_identical_responses_agree():
    assert agreement_pct(response(), response()) == 0


def test_twice_the_response_reads_100_percent():
    transistor = response()
    assert agreement_pct(2 * transistor, transistor) == pytest.approx(100)
    assert agreement_pct(transistor, 2 * transistor) == pytest.approx(50)


def test_doubled_c1_reads_over_20_percent():
    assert agreement_pct(response(c1=360e-12), response()) > 20


# Lock points that the loop bench measured at each corner (Kvco, up current, mismatch, passives)
CORNERS = {
    "tt": dict(kvco=31e9, icp=37.1e-6, r1=680, c1=180e-12, c2=1.5e-12, cs=1e-12),
    "ss_hot": dict(kvco=23.5e9, icp=49.3e-6, icp_mismatch=0.02, r1=782, c1=207e-12, c2=1.725e-12, cs=1.15e-12),
    "ff_cold": dict(kvco=35e9, icp=28e-6, r1=578, c1=153e-12, c2=1.275e-12, cs=0.85e-12),
}


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_doubled_c1_reads_over_20_percent_at_every_corner(corner):
    values = CORNERS[corner]
    transistor = model.phase_step_response(design(**values), 50e-12, AGREEMENT_CYCLES)
    doubled = model.phase_step_response(design(**{**values, "c1": 2 * values["c1"]}), 50e-12, AGREEMENT_CYCLES)
    assert agreement_pct(doubled, transistor) > 20
    # From cycle 2 the kick dilutes the difference.
    assert agreement_pct(doubled, transistor, first=2) < agreement_pct(doubled, transistor)


def test_only_the_window_counts():
    transistor = response()
    changed = transistor.copy()
    changed[:AGREEMENT_FIRST] += 1e-12
    assert agreement_pct(changed, transistor) == 0
    longer = np.concatenate([transistor, [1e-12]])
    assert agreement_pct(longer + 1e-9 * (np.arange(len(longer)) >= AGREEMENT_CYCLES), longer) == 0


@pytest.mark.parametrize("model_cycles, transistor_cycles", [(AGREEMENT_CYCLES - 1, AGREEMENT_CYCLES),
                                                             (AGREEMENT_CYCLES, AGREEMENT_CYCLES - 1)])
def test_missing_cycle_fails(model_cycles, transistor_cycles):
    full = response()
    with pytest.raises(MeasureError):
        agreement_pct(full[:model_cycles], full[:transistor_cycles])


def test_short_window_fails():
    full = response()
    with pytest.raises(MeasureError):
        agreement_pct(full[:10], full[:10])


@pytest.mark.parametrize("bad", [[], [float("nan")] * AGREEMENT_CYCLES, ["late"] * AGREEMENT_CYCLES])
def test_garbled_input_fails(bad):
    with pytest.raises(MeasureError):
        agreement_pct(bad, response())
    with pytest.raises(MeasureError):
        agreement_pct(response(), bad)


def test_zero_transistor_response_fails():
    with pytest.raises(MeasureError):
        agreement_pct(response(), np.zeros(AGREEMENT_CYCLES))
