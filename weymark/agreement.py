"""Agreement of the loop model with the transistors on the response to a phase step."""

import numpy as np

from weymark import measure

# Both sequences start at the cycle of the step. Cycle 0 is the step itself and cycle 1 holds only
# the first kick, so they read the same in any loop and would dilute the difference. With them in,
# a model with C1 doubled never reads over 18.3% however long the window, so the window starts at
# cycle 2. Ending at cycle 28 is the shortest window in which C1 doubled reads over 20% (20.2%)
# at the design's typical values (Kvco 31 GHz/V, Icp 37.1 uA, N 22, 50 ps step).
AGREEMENT_FIRST = 2
AGREEMENT_CYCLES = 28


def agreement_pct(model, transistor, first=AGREEMENT_FIRST, cycles=AGREEMENT_CYCLES):
    """RMS of model minus transistors over the window, over the RMS of the transistors, in percent.

    Both are per-cycle phase errors (div minus refd) of equal length from the step's cycle on.
    The window is cycles first to cycles - 1, or to the end with cycles None.
    """
    model = measure._vector(model, "model response")
    transistor = measure._vector(transistor, "transistor response")
    if len(model) == 0 or len(transistor) == 0:
        raise measure.MeasureError("empty response")
    if len(model) != len(transistor):
        raise measure.MeasureError(f"model has {len(model)} cycles, transistors {len(transistor)}")

    end = len(model) if cycles is None else cycles
    if isinstance(first, bool) or not isinstance(first, (int, np.integer)) or first < 0:
        raise measure.MeasureError(f"first cycle must be a whole number, got {first!r}")
    if isinstance(end, bool) or not isinstance(end, (int, np.integer)) or end <= first:
        raise measure.MeasureError(f"window {first} to {end} holds no cycle")
    if len(model) < end:
        raise measure.MeasureError(f"{len(model)} cycles, the window needs {end}")

    difference = model[first:end] - transistor[first:end]
    scale = np.sqrt(np.mean(transistor[first:end] ** 2))
    if scale == 0:
        raise measure.MeasureError("the transistor response is zero over the window")
    return float(np.sqrt(np.mean(difference ** 2)) / scale * 100)
