# ------------------------------------------------------------------------------
# tank.py    Resonance and Q of a parallel tank
# ------------------------------------------------------------------------------

import numpy as np


def fit_q(f, z):
    """Return (f0_hz, q, rp_ohm) from an .ac sweep of the differential tank impedance.

    Near a parallel resonance -tan(phase) = Q (f/f0 - f0/f) = a f - b/f with
    a = Q/f0 and b = Q f0. The points around the falling zero of the phase with
    |phase| under 45 degrees (the two bracketing points at least) are fitted for
    a and b by least squares, so f0 = sqrt(b/a) and Q = sqrt(ab), which equals
    -(f0/2) dphase/df at f0. rp = |z|/cos(phase), interpolated at f0. The fit is
    exact for an ideal parallel RLC at any sweep density.
    """
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < 2:
        raise ValueError("f and z must be 1-D, of equal length, 2 points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))):
        raise ValueError("NaN or infinite value")
    if not (f[0] > 0 and np.all(np.diff(f) > 0)):
        raise ValueError("frequency must be positive and strictly increasing")

    phase = np.angle(z)
    falling = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if falling.size == 0:
        raise ValueError("no parallel resonance in the sweep")
    index = falling[np.argmax(np.abs(z[falling]) + np.abs(z[falling + 1]))]

    low, high = index, index + 1
    limit = np.pi / 4
    while low > 0 and 0 < phase[low - 1] < limit:
        low -= 1
    while high < f.size - 1 and -limit < phase[high + 1] <= 0:
        high += 1
    span = slice(low, high + 1)

    # Normalise to the bracketing point to keep the fit well conditioned
    scale = f[index]
    x = f[span] / scale
    matrix = np.column_stack([x, -1.0 / x])
    (a, b), *_ = np.linalg.lstsq(matrix, -np.tan(phase[span]), rcond=None)
    if a <= 0 or b <= 0:
        raise ValueError("phase does not fit a parallel resonance")
    f0 = scale * np.sqrt(b / a)
    q = np.sqrt(a * b)

    resistance = np.abs(z) / np.cos(phase)
    rp = np.interp(f0, f[index:index + 2], resistance[index:index + 2])
    return float(f0), float(q), float(rp)
