# ------------------------------------------------------------------------------
# noise.py    Leeson estimate and FM term near 11.8 GHz
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np

from manor.frequency import amplitude, trapezoidal_frequency
from manor.leeson import BOLTZMANN, fm_noise_dbc, leeson_dbc
from manor.tank import fit_q
from manor.tuning import measure_windows
from manor.waveform import read_wrdata

TARGET = 11.8e9
OFFSET = 1e6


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # The candidate code that oscillates nearest the target
    runs = {}
    for path in folder.glob("noise_tran*.dat"):
        match = re.fullmatch(r"noise_tran(\d+)\.dat", path.name)
        if match:
            runs[int(match.group(1))] = oscillation(path)
    if not runs:
        raise SystemExit(f"no noise_tran*.dat in {folder}")
    code = min(runs, key=lambda candidate: abs(runs[candidate][0] - TARGET))
    frequency, swing, gain = runs[code]

    # Tank Q and Rp with the core off
    z = read_wrdata(folder / f"noise_z{code}.dat")
    f0, q, rp = fit_q(z[:, 0], z[:, 1] + 1j * z[:, 2])

    # Noise factor. The pair's noise is the differential current it injects
    # at its bias. The tail's is common-mode there, and the switching pair
    # steers it to one side or the other, so a quarter of its density is
    # counted as differential.
    pair = density(folder / f"noise_pair{code}.dat") ** 2
    tail = density(folder / f"noise_tail{code}.dat") ** 2
    noise_factor = 1 + (pair + tail / 4) * rp / (4 * BOLTZMANN * temp_k)

    psig = swing ** 2 / (2 * rp)
    vt_noise = density(folder / f"noise_vt{code}.dat")

    print(f"noise_code = {code}")
    print(f"f_osc_ghz = {frequency / 1e9:.4f}")
    print(f"tank_f0_ghz = {f0 / 1e9:.4f}")
    print(f"tank_q = {q:.3f}")
    print(f"tank_rp_ohm = {rp:.1f}")
    print(f"swing_v = {swing:.4f}")
    print(f"noise_factor = {noise_factor:.3f}")
    print(f"kvco_mhz_v = {gain / 1e6:.2f}")
    print(f"vt_noise_nv = {vt_noise * 1e9:.3f}")
    print(f"pn_dbc = {leeson_dbc(frequency, OFFSET, q, psig, noise_factor, temp_k):.2f}")
    print(f"fm_dbc = {fm_noise_dbc(gain, vt_noise, OFFSET):.2f}")


if __name__ == "__main__":
    main()
