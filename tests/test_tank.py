# ------------------------------------------------------------------------------
# test_tank.py    Tests of the tank resonance and Q fit
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from manor.tank import fit_q
from manor.waveform import read_wrdata


def parallel_rlc(f, f0, q, rp):
    return rp / (1 + 1j * q * (f / f0 - f0 / f))


# Known answers
@pytest.mark.parametrize("points", [9, 41, 2001])
def test_ideal_tank(points):
    f = np.linspace(8e9, 14e9, points)
    f0, q, rp = fit_q(f, parallel_rlc(f, 11.8e9, 13.0, 480.0))
    assert f0 == pytest.approx(11.8e9, rel=1e-9)
    assert q == pytest.approx(13.0, rel=1e-9)
    assert rp == pytest.approx(480.0, rel=1e-9)


def test_low_q_tank():
    f = np.geomspace(1e9, 100e9, 60)
    f0, q, rp = fit_q(f, parallel_rlc(f, 9.5e9, 2.5, 200.0))
    assert (f0, q, rp) == pytest.approx((9.5e9, 2.5, 200.0), rel=1e-9)


def test_ngspice_tank(tmp_path):
    run_ngspice(CASES / "tank_ac.sp", tmp_path)
    data = read_wrdata(tmp_path / "tank_ac.txt")
    f0, q, rp = fit_q(data[:, 0], data[:, 1] + 1j * data[:, 2])
    # 0.5 nH, 0.36 pF and 480 ohm differential
    expected_f0 = 1 / (2 * np.pi * np.sqrt(0.5e-9 * 0.36e-12))
    assert f0 == pytest.approx(expected_f0, rel=1e-4)
    assert q == pytest.approx(480 * np.sqrt(0.36e-12 / 0.5e-9), rel=1e-3)
    assert rp == pytest.approx(480, rel=1e-3)


@pytest.mark.parametrize("rp_low, rp_high, pick", [(300.0, 600.0, 12e9), (600.0, 300.0, 8e9)])
def test_picks_strongest_resonance(rp_low, rp_high, pick):
    f = np.linspace(6e9, 14e9, 801)
    z = parallel_rlc(f, 8e9, 15, rp_low) + parallel_rlc(f, 12e9, 15, rp_high)
    f0, q, rp = fit_q(f, z)
    assert f0 == pytest.approx(pick, rel=0.01)
    assert rp == pytest.approx(max(rp_low, rp_high), rel=0.05)


# No resonance or bad input
def test_conjugate_has_no_parallel_resonance():
    f = np.linspace(8e9, 14e9, 41)
    with pytest.raises(ValueError):
        fit_q(f, np.conj(parallel_rlc(f, 11.8e9, 13.0, 480.0)))


def test_resonance_outside_sweep():
    f = np.linspace(8e9, 10e9, 41)
    with pytest.raises(ValueError):
        fit_q(f, parallel_rlc(f, 11.8e9, 13.0, 480.0))
    with pytest.raises(ValueError):
        fit_q(f, 1 / (2j * np.pi * f * 1e-12))


@pytest.mark.parametrize("damage", ["nan", "short", "reversed", "repeated"])
def test_garbled_sweep(damage):
    f = np.linspace(8e9, 14e9, 41)
    z = parallel_rlc(f, 11.8e9, 13.0, 480.0)
    if damage == "nan":
        z[20] = np.nan
    elif damage == "short":
        z = z[:-1]
    elif damage == "reversed":
        f = f[::-1]
    else:
        f[21] = f[20]
    with pytest.raises(ValueError):
        fit_q(f, z)
