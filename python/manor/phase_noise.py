# ------------------------------------------------------------------------------
# phase_noise.py    Leeson estimate from the noise bench's runs
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from manor.frequency import amplitude, trapezoidal_frequency
from manor.leeson import BOLTZMANN, leeson_dbc
from manor.tank import fit_q
from manor.tuning import measure_windows
from manor.waveform import read_wrdata

OFFSET_HZ = 1e6


def oscillation(path):
    """Mean frequency, mean amplitude and gain of the two tune levels."""
    data = read_wrdata(path)
    if data.shape[1] != 4:
        raise ValueError(f"{path}: expected t, vdiff, vts, win")
    t, vdiff, vts, gate = data.T
    levels, frequencies, amplitudes = [], [], []
    for start, stop in measure_windows(t, gate):
        inside = (t >= start) & (t <= stop)
        levels.append(np.median(vts[inside]))
        frequencies.append(trapezoidal_frequency(t, vdiff, start, stop))
        amplitudes.append(amplitude(t, vdiff, start, stop))
    if len(levels) != 2:
        raise ValueError(f"{path}: {len(levels)} measure windows, expected 2")
    gain = (frequencies[1] - frequencies[0]) / (levels[1] - levels[0])
    return np.mean(frequencies), np.mean(amplitudes), gain


def density(path):
    """The first point of a one-column noise density file."""
    data = read_wrdata(path)
    if data.shape[1] != 2:
        raise ValueError(f"{path}: expected frequency and density")
    return data[0, 1]


def noise_factor(pair_a, tail_a, rp_ohm, temp_k):
    """Noise factor of the pair and tail from their drain current noise densities, in A/rtHz.

    The pair's noise is the differential current it injects at its bias.
    The tail's is common-mode there, and the switching pair steers it to one
    side or the other, so a quarter of its density is counted as differential.
    """
    for name, value in (("pair_a", pair_a), ("tail_a", tail_a), ("rp_ohm", rp_ohm), ("temp_k", temp_k)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    return 1 + (pair_a ** 2 + tail_a ** 2 / 4) * rp_ohm / (4 * BOLTZMANN * temp_k)


def estimate(folder, code, temp_k, offset_hz=OFFSET_HZ):
    """Leeson figures of one code from the files that the noise bench writes for it."""
    folder = Path(folder)
    frequency, swing, gain = oscillation(folder / f"noise_tran{code}.dat")
    z = read_wrdata(folder / f"noise_z{code}.dat")
    if z.shape[1] != 3:
        raise ValueError(f"{folder / f'noise_z{code}.dat'}: expected frequency and a complex impedance")
    f0, q, rp = fit_q(z[:, 0], z[:, 1] + 1j * z[:, 2])
    factor = noise_factor(density(folder / f"noise_pair{code}.dat"), density(folder / f"noise_tail{code}.dat"),
                          rp, temp_k)
    psig = swing ** 2 / (2 * rp)
    return {"frequency_hz": frequency, "swing_v": swing, "gain_hz_v": gain, "f0_hz": f0, "q": q, "rp_ohm": rp,
            "noise_factor": factor, "pn_dbc": leeson_dbc(frequency, offset_hz, q, psig, factor, temp_k)}
