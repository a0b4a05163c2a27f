# ------------------------------------------------------------------------------
# startup.py    Envelope and enable-to-90 % start-up time
# ------------------------------------------------------------------------------

import numpy as np

from manor.frequency import rising_crossings

MIN_AMPLITUDE = 0.05
TAIL = 5e-9


def envelope(t, v):
    """Peak |v| of every half cycle, at the time of the peak."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise ValueError("t and v must be finite, 1-D and of equal length")
    sign = np.signbit(v)
    edges = np.flatnonzero(sign[1:] != sign[:-1]) + 1
    times, peaks = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        index = start + np.argmax(np.abs(v[start:stop]))
        times.append(t[index])
        peaks.append(abs(v[index]))
    return np.array(times), np.array(peaks)


def t90(t, v, enable, fraction=0.9):
    """(t90 from en's 50 % point in s, final amplitude in V, settled).

    The final amplitude is the mean envelope over the last 5 ns. When the tank
    does not oscillate, or its envelope is still below 90 % at the end, t90 is
    the run length after en, a lower bound, and settled is False.
    """
    t = np.asarray(t, dtype=float)
    enable = np.asarray(enable, dtype=float)
    crossings = rising_crossings(t, enable - enable.max() / 2)
    if crossings.size != 1:
        raise ValueError(f"en crosses mid-rail {crossings.size} times, expected once")
    start = crossings[0]
    bound = t[-1] - start

    times, peaks = envelope(t, v)
    if times.size < 3:
        return bound, 0.0, False
    final = float(np.mean(peaks[times >= times[-1] - TAIL]))
    if final < MIN_AMPLITUDE:
        return bound, final, False
    after = times > start
    times, peaks = times[after], peaks[after]
    low = np.flatnonzero(peaks < fraction * final)
    if low.size == 0:
        return times[0] - start, final, True
    if low[-1] + 1 >= times.size:
        return bound, final, False
    return times[low[-1] + 1] - start, final, True
