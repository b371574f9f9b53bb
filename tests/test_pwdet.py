import pytest

from benches import model as bench
from weymark.measure import MeasureError


def search(frac, tau, low, high, steps=4):
    """The deck's trials in one mode for a detector that flags every pulse from tau up."""
    lines = []
    for _ in range(steps):
        width = (low + high) / 2
        flagged = width >= tau
        lines.append(f"pwdet_trial {frac} {width:.6g} {int(flagged)}")
        if flagged:
            high = width
        else:
            low = width
    return lines


def deck_log(tau_int=148.3e-12, tau_frac=906e-12, scale=1):
    # brackets 8 to 48 ps under flag delays about 25 ps over tau, as the deck makes them
    lines = ["Circuit: * model bench", "t_flag = 2.329291e-10"]
    lines += search(0, tau_int, tau_int - 23e-12 * scale, tau_int + 17e-12 * scale)
    lines += search(1, tau_frac, tau_frac - 21e-12 * scale, tau_frac + 19e-12 * scale)
    return "\n".join(lines + ["Total analysis time (seconds) = 4.8"])


def test_known_answer():
    taus = bench.pwdet_taus(deck_log())
    assert taus["pwdet_tau_int"] == pytest.approx(148.3e-12, abs=1.5e-12)
    assert taus["pwdet_tau_frac"] == pytest.approx(906e-12, abs=1.5e-12)


def test_twice_the_tau_reads_twice():
    single = bench.pwdet_taus(deck_log())
    doubled = bench.pwdet_taus(deck_log(2 * 148.3e-12, 2 * 906e-12, scale=2))
    assert doubled["pwdet_tau_int"] / single["pwdet_tau_int"] == pytest.approx(2, rel=0.02)
    assert doubled["pwdet_tau_frac"] / single["pwdet_tau_frac"] == pytest.approx(2, rel=0.02)


def test_printing_order_does_not_matter():
    lines = deck_log().splitlines()
    assert bench.pwdet_taus("\n".join(reversed(lines))) == bench.pwdet_taus("\n".join(lines))


def test_modes_swapped_fail():
    swapped = deck_log().replace("pwdet_trial 0 ", "pwdet_trial x ").replace("pwdet_trial 1 ", "pwdet_trial 0 ")
    with pytest.raises(MeasureError):
        bench.pwdet_taus(swapped.replace("pwdet_trial x ", "pwdet_trial 1 "))


@pytest.mark.parametrize("log", ["", "Circuit: * model bench\nTotal analysis time (seconds) = 4.8",
                                 "\n".join(line for line in deck_log().splitlines()
                                           if not line.startswith("pwdet_trial 1 "))])
def test_missing_trials_fail(log):
    with pytest.raises(MeasureError):
        bench.pwdet_taus(log)


def first_trial(log, frac):
    return next(line for line in log.splitlines() if line.startswith(f"pwdet_trial {frac} "))


@pytest.mark.parametrize("garble", [lambda words: words[:2] + ["wide"] + words[3:],
                                    lambda words: words[:2] + ["nan"] + words[3:],
                                    lambda words: words[:2] + ["-" + words[2]] + words[3:],
                                    lambda words: words[:3] + ["2"],
                                    lambda words: words[:1] + ["2"] + words[2:],
                                    lambda words: words[:3] + [str(1 - int(words[3]))]])
def test_garbled_trials_fail(garble):
    log = deck_log()
    for frac in (0, 1):
        line = first_trial(log, frac)
        with pytest.raises(MeasureError):
            bench.pwdet_taus(log.replace(line, " ".join(garble(line.split()))))


def test_a_search_that_stops_early_fails():
    log = deck_log()
    with pytest.raises(MeasureError):
        bench.pwdet_taus(log.replace(first_trial(log, 1), ""))
