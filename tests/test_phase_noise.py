# ------------------------------------------------------------------------------
# test_phase_noise.py    Tests of the Leeson estimate from the noise runs
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from manor import phase_noise
from manor.leeson import BOLTZMANN, leeson_dbc


def write_columns(path, *columns):
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_tank(folder, code, f0=10e9, q=12.0, rp=400.0):
    """Ideal parallel RLC impedance about f0, as the noise bench writes it."""
    f = np.linspace(0.85 * f0, 1.15 * f0, 601)
    z = rp / (1 + 1j * q * (f / f0 - f0 / f))
    write_columns(folder / f"noise_z{code}.dat", f, z.real, z.imag)


def write_tran(folder, code, frequencies=(10.0e9, 10.02e9), level=0.9, step=0.25e-12):
    """Two 1 ns windows at 0.55 V and 0.65 V, one frequency in each."""
    t = np.arange(0, 4e-9, step)
    second = t >= 2e-9
    phase = np.where(second, 2 * np.pi * frequencies[1] * (t - 2e-9) + 2 * np.pi * frequencies[0] * 2e-9,
                     2 * np.pi * frequencies[0] * t)
    vts = np.where(second, 0.65, 0.55)
    window = (((t > 0.9e-9) & (t < 1.9e-9)) | ((t > 2.9e-9) & (t < 3.9e-9))).astype(float)
    write_columns(folder / f"noise_tran{code}.dat", t, level * np.sin(phase), vts, window)


def write_density(path, value):
    write_columns(path, [10e9, 10.01e9], [value, value])


def test_noise_factor_known():
    temp_k = 300.0
    expected = 1 + (2e-11 ** 2 + 4e-11 ** 2 / 4) * 400 / (4 * BOLTZMANN * temp_k)
    assert phase_noise.noise_factor(2e-11, 4e-11, 400.0, temp_k) == pytest.approx(expected, rel=1e-12)
    # The tail counts a quarter of its power, the pair all of its own
    assert phase_noise.noise_factor(4e-11, 2e-11, 400.0, temp_k) > expected


@pytest.mark.parametrize("bad", [(0.0, 1e-11, 400.0, 300.0), (1e-11, 1e-11, -1.0, 300.0),
                                 (1e-11, math.nan, 400.0, 300.0)])
def test_noise_factor_refuses(bad):
    with pytest.raises(ValueError):
        phase_noise.noise_factor(*bad)


def test_estimate_known(tmp_path):
    write_tank(tmp_path, 7)
    write_tran(tmp_path, 7)
    write_density(tmp_path / "noise_pair7.dat", 2e-11)
    write_density(tmp_path / "noise_tail7.dat", 4e-11)
    figures = phase_noise.estimate(tmp_path, 7, 300.0)
    assert figures["q"] == pytest.approx(12.0, rel=1e-6)
    assert figures["rp_ohm"] == pytest.approx(400.0, rel=1e-4)
    assert figures["swing_v"] == pytest.approx(0.9, rel=2e-3)
    assert figures["frequency_hz"] == pytest.approx(10.01e9, rel=1e-3)
    assert figures["gain_hz_v"] == pytest.approx(200e6, rel=0.05)
    factor = phase_noise.noise_factor(2e-11, 4e-11, 400.0, 300.0)
    expected = leeson_dbc(figures["frequency_hz"], 1e6, 12.0, 0.9 ** 2 / 800, factor, 300.0)
    assert figures["pn_dbc"] == pytest.approx(expected, abs=0.02)
    # Twice the swing is 6 dB better
    write_tran(tmp_path, 7, level=1.8)
    assert phase_noise.estimate(tmp_path, 7, 300.0)["pn_dbc"] == pytest.approx(figures["pn_dbc"] - 6.02, abs=0.03)


def test_estimate_missing_or_garbled_file_fails(tmp_path):
    write_tank(tmp_path, 7)
    write_tran(tmp_path, 7)
    write_density(tmp_path / "noise_pair7.dat", 2e-11)
    with pytest.raises(ValueError):
        phase_noise.estimate(tmp_path, 7, 300.0)
    (tmp_path / "noise_tail7.dat").write_text("10e9 4e-11 extra\n10.01e9 4e-11 1\n")
    with pytest.raises(ValueError, match="non-numeric"):
        phase_noise.estimate(tmp_path, 7, 300.0)
    (tmp_path / "noise_tail7.dat").write_text("10e9 4e-11 0\n10.01e9 4e-11 1\n")
    with pytest.raises(ValueError, match="frequency and density"):
        phase_noise.estimate(tmp_path, 7, 300.0)
