"""Synthetic waveforms shared by the measurement tests."""

import numpy as np


def regulated_clock(time, segments, tau, excess=0.11, gain=1.5, ripple=2e-3, vdd=0.7):
    """vreg and a ring tap that follows it. Each (start, vreg level, settled GHz) segment starts `excess`
    over its level and decays with tau, and the ring's frequency moves `gain` times vreg's relative
    change. The ring stands still before the first segment."""
    vreg = np.full_like(time, segments[0][1] * (1 + excess))
    ghz = np.zeros_like(time)
    for start, level, settled in segments:
        on = time >= start
        vreg[on] = level * (1 + excess * np.exp(-(time[on] - start) / tau))
        ghz[on] = settled * (1 + gain * (vreg[on] / level - 1))
    phase = np.concatenate(([0.0], np.cumsum((ghz[1:] + ghz[:-1]) / 2 * np.diff(time) * 1e9)))
    return vreg + ripple * np.sin(2 * np.pi * phase), vdd / 2 * (1 + np.sin(2 * np.pi * (phase - 0.25)))
