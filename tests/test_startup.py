# ------------------------------------------------------------------------------
# test_startup.py    Start-up time from a synthetic envelope
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from manor.startup import envelope, t90

STEP = 2e-12
STOP = 60e-9
EN = 3e-9


def run(tau=2e-9, delay=5e-9, amplitude=1.0, frequency=9e9):
    """en at 3 ns, then an envelope 1 - exp(-(t - en - delay) / tau)."""
    t = np.arange(0, STOP, STEP)
    enable = np.where(t > EN, 1.08, 0.0)
    grow = np.clip(1 - np.exp(-(t - EN - delay) / tau), 0, None)
    return t, amplitude * grow * np.sin(2 * np.pi * frequency * t), enable


def test_known_start_up():
    # 90 % at delay + tau ln 10 = 5 + 4.6 ns after en
    time, final, settled = t90(*run())
    assert settled
    assert final == pytest.approx(1.0, rel=0.01)
    assert time == pytest.approx(9.61e-9, abs=0.1e-9)


def test_slower_start_up_is_later():
    fast, _, _ = t90(*run(tau=1e-9))
    slow, _, _ = t90(*run(tau=4e-9))
    assert slow > fast
    assert slow == pytest.approx(5e-9 + 4e-9 * np.log(10), abs=0.1e-9)


def test_no_oscillation_gives_the_run_length():
    time, final, settled = t90(*run(amplitude=0.001))
    assert not settled
    assert time == pytest.approx(STOP - EN, abs=0.01e-9)


def test_envelope_of_a_sine():
    t = np.arange(0, 1e-9, 1e-13)
    times, peaks = envelope(t, 0.7 * np.sin(2 * np.pi * 10e9 * t))
    assert peaks == pytest.approx(np.full(peaks.size, 0.7), rel=1e-3)
    assert times.size == 18


def test_enable_must_rise_once():
    t, v, enable = run()
    with pytest.raises(ValueError):
        t90(t, v, np.zeros_like(enable))
    with pytest.raises(ValueError):
        t90(t, v, np.where((t > EN) & (t < 20e-9) | (t > 30e-9), 1.08, 0.0))


def test_garbled_input_fails():
    t, v, enable = run()
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(ValueError):
        t90(t, v, enable)
