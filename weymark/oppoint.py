"""Operating points below 0 C, walked down in temperature from 25 C or warmer.

At -40 C on the fast devices every device sits far under threshold early in a source or gmin ramp,
and nodes that rest on leakage move with the model's own current noise, so no stepping from scratch
reaches the operating point of the whole loop or standby deck. The same deck converges at 25 C. Its
operating point there is the guess (a nodeset) for the same deck some degrees colder, and so on down
to the corner. A nodeset holds its nodes only while Newton starts: ngspice lets go of them and
iterates on the free circuit until it converges, so each operating point is that temperature's own
and a guess only chooses where the search begins.

The search does not follow its start smoothly: on the whole loop deck at ff_cold a plain operating
point at -40 C went through from the one at -31 C, and the deck's own run, started from that -40 C
solution, failed by every stepping. So each step is the deck's own transient operating point (with
its .ic lines, which a plain operating point leaves out) and a transient of 1 fs, and the deck's run
starts from the guess that the walk's last step started from, which repeats that step's search.
"""

import re
import resource
import shutil
import subprocess
from pathlib import Path

from weymark.measure import MeasureError
from weymark.standby import nodeset_from_log

# The walk starts at the first of these temperatures whose operating point it finds (at 25 C one
# mismatch seed of the standby deck at ff_cold had none), and goes down 15 C a step. On the whole
# loop deck at ff_cold source stepping from the operating point at 25 C failed at -40 C, and from
# 15 C warmer it converged in about a CPU-s a step; with Newton and gmin stepping, steps of 45 C
# failed in two runs of three. A step that fails is halved, and the walk stops after a fixed number
# of operating points. The loop's release deck at ff_cold once spent 12 on failed steps to -40 C and
# reached -39.69 C, from which -40 C converged at once, so the walk allows 20.
WARM = (25.0, 40.0, 55.0)
FIRST_STEP = 15.0
MAX_RUNS = 20

# The name's end of the file that holds a walk's result for its deck
NODESET = "_nodeset.sp"

_CONTROL = re.compile(r"^\.control\s*$", re.MULTILINE | re.IGNORECASE)
_ANALYSIS = re.compile(r"^(tran|op|dc|ac)\b", re.IGNORECASE)


def op_deck(text, temp, nodeset=None, route=None):
    """The deck with its analysis replaced by its transient operating point at temp and 1 fs after it.

    The control lines before the deck's first analysis stay (they may alter parameters), and the
    rest of the control block goes. A nodeset file, if given, is included before the control block,
    and a route (an optran line) is put before the analysis. ngspice prints the operating point in
    its log as the initial transient solution.
    """
    found = _CONTROL.search(text)
    if found is None:
        raise MeasureError("deck has no control block")
    head, control = text[:found.start()], text[found.end():].strip("\n").splitlines()
    kept = []
    for line in control:
        if _ANALYSIS.match(line.strip()):
            break
        if line.strip().lower() in (".endc", "quit"):
            raise MeasureError("deck's control block has no analysis")
        kept.append(line)
    else:
        raise MeasureError("deck's control block has no analysis")
    lines = [head.rstrip("\n")]
    if nodeset is not None:
        lines.append(f".include {Path(nodeset).resolve()}")
    lines += [".control", *kept]
    if route:
        lines.append(route)
    lines += [f"option temp={temp:g}", "tran 1e-15 1e-15", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_down(deck_path, target, warm_route=None, cold_route=None, warm=WARM, first_step=FIRST_STEP,
              max_runs=MAX_RUNS):
    """The start for a written deck's own run at target: the operating point, found on a walk down from
    the first temperature of warm that has one, from which the walk's step to target converged.

    Each operating point is the guess (nodeset) for the next, colder one. A step that finds none is
    tried again at half its size from the last one found. Writes <deck>_nodeset.sp and returns its
    path, the CPU seconds spent and the temperatures at which an operating point was found, in
    order. The step at warm takes warm_route and the others cold_route (optran lines; None keeps
    the deck's own); the deck's run must take cold_route too.
    """
    deck_path = Path(deck_path)
    text = deck_path.read_text()
    if not target < min(warm):
        raise MeasureError(f"{deck_path.name}: a walk down goes from {min(warm):g} C to a colder corner, "
                           f"not {target:g} C")
    walk = {"runs": 0, "seconds": 0.0}

    def solve(temp, start, route):
        """The operating point at temp from start (a nodeset file or None), as a nodeset file, or None."""
        if walk["runs"] >= max_runs:
            raise MeasureError(f"{deck_path.name}: no operating point at {target:g} C within {max_runs} steps "
                               f"of the walk down, see its _op logs")
        name = f"{deck_path.stem}_op{walk['runs']}"
        walk["runs"] += 1
        path, log = deck_path.with_name(f"{name}.sp"), deck_path.with_name(f"{name}.log")
        path.write_text(op_deck(text, temp, start, route))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out,
                                    stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        walk["seconds"] += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        log_text = log.read_text(errors="replace")
        # A failed stepping that another way then carries through still gives an operating point; the
        # transient start that ngspice falls back on last does not.
        if result.returncode != 0 or re.search(r"Transient op|could not be simulated|DC solution failed", log_text) \
                or "Initial Transient Solution" not in log_text:
            return None
        if f"Doing analysis at TEMP = {temp:f}" not in log_text:
            raise MeasureError(f"{log}: the operating point was not taken at {temp:g} C")
        solution = deck_path.with_name(f"{name}_solution.sp")
        solution.write_text(f"* operating point of {deck_path.name} at {temp:g} C, written by weymark.oppoint "
                            f"from {log.name} as a guess\n" + nodeset_from_log(log_text))
        return solution

    for start in warm:
        here = solve(start, None, warm_route)
        if here is not None:
            break
    else:
        raise MeasureError(f"{deck_path.name}: no operating point at {', '.join(f'{t:g}' for t in warm)} C "
                           f"to start the walk from")
    temps, step = [start], first_step
    while True:
        colder = max(temps[-1] - step, target)
        found = solve(colder, here, cold_route)
        if found is None:
            step /= 2
            continue
        temps.append(colder)
        if colder == target:
            break
        here = found
    nodeset = deck_path.with_name(deck_path.stem + NODESET)
    shutil.copy(here, nodeset)
    return nodeset, walk["seconds"], temps
