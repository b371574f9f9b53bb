"""Agreement of the loop model with the transistors on the response to a phase step."""

import numpy as np

from weymark import measure

# Both sequences start at the cycle of the step. The first cycles hold mostly the proportional kick,
# which any model with the right R1 reproduces, so the window runs from cycle 5 to cycle 28. From
# cycle 2 a model with C1 doubled read only 16.4% at ss_hot's values.
AGREEMENT_FIRST = 5
AGREEMENT_CYCLES = 29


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
