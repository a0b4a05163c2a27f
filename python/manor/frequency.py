# ------------------------------------------------------------------------------
# frequency.py    Zero-crossing frequency and amplitude
# ------------------------------------------------------------------------------

import numpy as np


def increasing(t, *columns):
    """t and columns without the earlier of two points at one time.

    ngspice can write two points at one time around a breakpoint, and the
    later one holds the value after it. Time that falls is refused.
    """
    t = np.asarray(t, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if t.ndim != 1 or any(len(column) != t.size for column in columns):
        raise ValueError("t and its columns must be 1-D and of equal length")
    step = np.diff(t)
    if t.size < 2 or np.any(step < 0) or not np.all(np.isfinite(t)):
        raise ValueError("time must be finite and must not fall")
    kept = np.append(step > 0, True)
    if np.count_nonzero(kept) < 2:
        raise ValueError("fewer than two distinct time points")
    return (t[kept], *(column[kept] for column in columns))


def _window(t, v, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D and of equal length")
    t, v = increasing(t, v)
    if not np.all(np.isfinite(v)):
        raise ValueError("NaN or infinite sample")

    keep = np.ones(t.size, dtype=bool)
    if t_start is not None:
        keep &= t >= t_start
    if t_stop is not None:
        keep &= t <= t_stop
    if not np.any(keep):
        raise ValueError("no samples in the window")
    return t[keep], v[keep]


def _crossings(t, v):
    """Rising crossings of a windowed trace."""
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    before, after = v[index], v[index + 1]
    return t[index] - before * (t[index + 1] - t[index]) / (after - before)


def _whole_periods(t, v):
    """Rising crossings of a windowed trace, at least two, and the frequency they give."""
    crossings = _crossings(t, v)
    if crossings.size < 2:
        raise ValueError(f"{crossings.size} rising crossings, at least 2 needed")
    return crossings, (crossings.size - 1) / (crossings[-1] - crossings[0])


def rising_crossings(t, v, t_start=None, t_stop=None):
    """Times where v passes from below zero to zero or above, interpolated."""
    return _crossings(*_window(t, v, t_start, t_stop))


def zero_crossing_frequency(t, v, t_start=None, t_stop=None):
    """Frequency in Hz over the whole periods between the first and last rising crossing."""
    return _whole_periods(*_window(t, v, t_start, t_stop))[1]


def trapezoidal_frequency(t, v, t_start=None, t_stop=None):
    """Zero-crossing frequency in Hz of a trapezoidal run, with the rule's warping removed.

    The trapezoidal rule maps a resonance at f to one at atan(pi f h) / (pi h)
    for a step h, so a 12 GHz tank reads 0.19 % low at 2 ps. The phase that a
    step loses goes as h^3, so the steps between the first and last rising
    crossing count as one step sqrt(sum h^3 / sum h), and the reading is
    mapped back by f = tan(pi f_read h) / (pi h).
    """
    t, v = _window(t, v, t_start, t_stop)
    crossings, reading = _whole_periods(t, v)
    inside = t[(t >= crossings[0]) & (t <= crossings[-1])]
    steps = np.diff(np.concatenate(([crossings[0]], inside, [crossings[-1]])))
    step = np.sqrt(np.sum(steps ** 3) / np.sum(steps))
    angle = np.pi * reading * step
    if not angle < 0.25 * np.pi:
        raise ValueError(f"step of {step * 1e12:.3g} ps is too long for {reading / 1e9:.4g} GHz")
    return np.tan(angle) / (np.pi * step)


def _vertex(t, v, index, sign):
    """Extreme of the parabola through a sample and its neighbours, or the sample itself at an end."""
    if index == 0 or index == t.size - 1:
        return v[index]
    times = t[index - 1:index + 2] - t[index]
    scale = times[2] - times[0]
    a, b, c = np.polyfit(times / scale, v[index - 1:index + 2], 2)
    if sign * a >= 0:
        return v[index]
    top = -b / (2 * a)
    if not times[0] / scale <= top <= times[2] / scale:
        return v[index]
    return c - b * b / (4 * a)


def amplitude(t, v, t_start=None, t_stop=None):
    """Half the peak-to-peak value in the window, each extreme read from a parabola through three samples.

    A 4 ps step samples a 12 GHz peak up to 0.7 % low, and the parabola takes
    that back to within 0.02 %.
    """
    t, v = _window(t, v, t_start, t_stop)
    top = _vertex(t, v, int(np.argmax(v)), 1)
    bottom = _vertex(t, v, int(np.argmin(v)), -1)
    return 0.5 * (top - bottom)
