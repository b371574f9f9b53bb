"""Case files and logs of the logic bench."""

import re
from dataclasses import dataclass, field

from weymark.measure import MeasureError

# Plusargs that a case may set, beside its scenario and parameter file
CASE_KEYS = ("n_int", "frac", "expect_band", "standby_us", "cs_offset")

CHECK = re.compile(r"^check (\w+) = (pass|fail) \((.*)\)$")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")
ASSERTION = re.compile(r"^assertion (\w+) = (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
ERROR_SCOPE = re.compile(r"^\s+Time: \d+\s+Scope: \S+$")

CASE_FIGURES = ("assertion_failures", "checks_failed", "case_failures", "simulated_us", "case_done")


@dataclass
class Case:
    scenario: str
    params: str
    plusargs: dict = field(default_factory=dict)


@dataclass
class CaseResult:
    failures: int
    checks: dict
    assertions: dict
    errors: list
    simulated_us: float
    out_of_band_flagged: int = None


def parse_case(text, name="case"):
    """Read a case file: `key value` lines, `#` comments, scenario and params required."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{name}:{number}: expected `key value`")
        key, value = fields
        if key in values:
            raise MeasureError(f"{name}:{number}: {key} given twice")
        if key not in ("scenario", "params") + CASE_KEYS:
            raise MeasureError(f"{name}:{number}: unknown key {key}")
        if key in CASE_KEYS:
            try:
                float(value)
            except ValueError:
                raise MeasureError(f"{name}:{number}: {key} is not a number") from None
        values[key] = value
    for key in ("scenario", "params"):
        if key not in values:
            raise MeasureError(f"{name}: no {key}")
    scenario, params = values.pop("scenario"), values.pop("params")
    return Case(scenario, params, values)


def parse_case_log(text, name="case"):
    """Read one case's output. Failed checks, assertions and logic errors all count as failures."""
    checks, assertions, figures, errors = {}, {}, {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or line.startswith("ASSERT ") or FINISH.match(line):
            continue
        if line.startswith("ERROR:"):
            errors.append(line)
            continue
        if ERROR_SCOPE.match(line) and errors:
            continue
        match = CHECK.match(line)
        if match:
            if match.group(1) in checks:
                raise MeasureError(f"{name}:{number}: check {match.group(1)} printed twice")
            checks[match.group(1)] = match.group(2) == "pass"
            continue
        match = ASSERTION.match(line)
        if match:
            assertions[match.group(1)] = int(match.group(2))
            continue
        match = FIGURE.match(line)
        if match and (match.group(1) in CASE_FIGURES or match.group(1) == "out_of_band_flagged"):
            figures[match.group(1)] = float(match.group(2))
            continue
        raise MeasureError(f"{name}:{number}: unparsed line: {line[:80]}")

    if figures.get("case_done") != 1:
        raise MeasureError(f"{name}: the case did not finish")
    for key in CASE_FIGURES:
        if key not in figures:
            raise MeasureError(f"{name}: no {key}")
    failed_checks = sum(1 for passed in checks.values() if not passed)
    if failed_checks != figures["checks_failed"]:
        raise MeasureError(f"{name}: {failed_checks} failed checks printed, summary says "
                           f"{figures['checks_failed']:g}")
    if sum(assertions.values()) != figures["assertion_failures"]:
        raise MeasureError(f"{name}: assertion counts do not add up to assertion_failures")
    if figures["case_failures"] != figures["checks_failed"] + figures["assertion_failures"]:
        raise MeasureError(f"{name}: case_failures is not checks plus assertions")
    if not checks:
        raise MeasureError(f"{name}: no check ran")

    flagged = figures.get("out_of_band_flagged")
    if flagged is not None and flagged not in (0, 1):
        raise MeasureError(f"{name}: out_of_band_flagged must be 0 or 1")
    return CaseResult(int(figures["case_failures"]) + len(errors), checks, assertions, errors,
                      figures["simulated_us"], None if flagged is None else int(flagged))


def parse_reset_log(text, name="reset test"):
    """unknown_outputs from the reset test, printed exactly once."""
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{name}: expected one `unknown_outputs = N` line, found {len(found)}")
    return int(found[0])
