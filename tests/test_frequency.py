# ------------------------------------------------------------------------------
# test_frequency.py    Tests of zero-crossing frequency and amplitude
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from manor.frequency import (amplitude, increasing, rising_crossings, trapezoidal_frequency,
                             zero_crossing_frequency)


def sine(f, t_stop=2e-9, step=1e-13, offset=0.0, delay=7.3e-12):
    t = np.arange(0, t_stop, step)
    return t, offset + 0.6 * np.sin(2 * np.pi * f * (t - delay))


# Rising crossings at 10, 110 and 210 ps, falling at 40 and 190 ps.
# Rising edges give 10 GHz, falling edges 6.67 GHz, and -v gives the falling answer.
EDGE_T = np.array([0, 5, 15, 35, 45, 105, 115, 185, 195, 205, 215, 230]) * 1e-12
EDGE_V = np.array([-1, -1, 1, 1, -1, -1, 1, 1, -1, -1, 1, 1], dtype=float)


# Known answers
@pytest.mark.parametrize("f", [9.5e9, 11.8e9, 12.25e9])
def test_sine(f):
    t, v = sine(f)
    assert zero_crossing_frequency(t, v) == pytest.approx(f, rel=1e-6)


def test_rising_edges_only():
    assert zero_crossing_frequency(EDGE_T, EDGE_V) == pytest.approx(10e9, rel=1e-9)


def test_sign_matters():
    assert zero_crossing_frequency(EDGE_T, -EDGE_V) == pytest.approx(1 / 150e-12, rel=1e-9)


def test_interpolation_between_samples():
    # Coarse samples, 13 per period, no sample on a crossing
    t, v = sine(10.3e9, t_stop=5e-9, step=7.5e-12)
    assert zero_crossing_frequency(t, v) == pytest.approx(10.3e9, rel=2e-4)


def test_window():
    t = np.arange(0, 4e-9, 1e-13)
    phase = np.where(t < 2e-9, 10e9 * t, 10e9 * 2e-9 + 12e9 * (t - 2e-9))
    v = np.sin(2 * np.pi * (phase - 0.1))
    assert zero_crossing_frequency(t, v, t_stop=1.95e-9) == pytest.approx(10e9, rel=1e-6)
    assert zero_crossing_frequency(t, v, t_start=2.05e-9) == pytest.approx(12e9, rel=1e-6)
    assert zero_crossing_frequency(t, v, 2.05e-9, 3.5e-9) == pytest.approx(12e9, rel=1e-6)


def test_offset_trace_counts_own_crossings():
    # With a 0.2 V offset the crossings shift, but the period stays
    t, v = sine(10e9, offset=0.2)
    assert zero_crossing_frequency(t, v) == pytest.approx(10e9, rel=1e-6)


# Bad input
def test_too_few_crossings():
    t, v = sine(10e9, t_stop=0.09e-9)
    with pytest.raises(ValueError):
        zero_crossing_frequency(t, v)
    with pytest.raises(ValueError):
        zero_crossing_frequency(t, np.ones_like(t))


def test_unequal_lengths():
    t, v = sine(10e9)
    with pytest.raises(ValueError):
        zero_crossing_frequency(t, v[:-1])


def test_falling_time_fails():
    t, v = sine(10e9)
    t[100] = t[98]
    with pytest.raises(ValueError):
        zero_crossing_frequency(t, v)
    with pytest.raises(ValueError):
        zero_crossing_frequency(t[::-1], v)


# Repeated time points, as ngspice writes around a breakpoint
def test_repeated_time_point_is_accepted():
    t, v = sine(10e9)
    index = 500
    t = np.insert(t, index, t[index])
    v = np.insert(v, index, v[index] + 0.01)
    assert zero_crossing_frequency(t, v) == pytest.approx(10e9, rel=1e-6)


def test_repeated_time_point_keeps_the_later_value():
    t = np.array([0.0, 1.0, 1.0, 2.0])
    v = np.array([0.0, 5.0, 1.0, 0.0])
    kept_t, kept_v = increasing(t, v)
    assert kept_t.tolist() == [0.0, 1.0, 2.0]
    assert kept_v.tolist() == [0.0, 1.0, 0.0]
    assert amplitude(t, v) == pytest.approx(0.5)


def test_single_distinct_time_fails():
    with pytest.raises(ValueError):
        increasing(np.array([1.0, 1.0]), np.array([0.0, 1.0]))


def test_nan_sample():
    t, v = sine(10e9)
    v[50] = np.nan
    with pytest.raises(ValueError):
        zero_crossing_frequency(t, v)


# Amplitude
def test_amplitude_sine():
    t, v = sine(10e9, offset=0.3)
    assert amplitude(t, v) == pytest.approx(0.6, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_amplitude_extremes_either_order(order):
    t = np.arange(6) * 1e-12
    v = np.array([0.0, 0.7, 0.1, -0.2, 0.0, 0.1])[::order]
    # parabola vertices: 0.7 + 0.1^2 / (8 * 1.3) and -0.2 - 0.1^2 / (8 * 0.5)
    assert amplitude(t, v) == pytest.approx(0.5 * (0.7 + 0.01 / 10.4 + 0.2 + 0.01 / 4.0), rel=1e-9)


@pytest.mark.parametrize("step", [4e-12, 2e-12])
def test_amplitude_between_samples(step):
    # One period of 12 GHz at the frequency benches' step, its peak half a step off the grid
    t = np.arange(0, 100e-12, step)
    v = 0.5 * np.cos(2 * np.pi * 12e9 * (t - 50e-12 - step / 2))
    assert 0.5 * (np.max(v) - np.min(v)) < 0.5 * (1 - 1e-3)
    assert amplitude(t, v) == pytest.approx(0.5, rel=3e-4)


def test_amplitude_window():
    t = np.arange(0, 4e-9, 1e-13)
    v = np.where(t < 2e-9, 0.2, 0.9) * np.sin(2 * np.pi * 10e9 * t)
    assert amplitude(t, v, t_stop=1.9e-9) == pytest.approx(0.2, rel=1e-4)
    assert amplitude(t, v, t_start=2.1e-9) == pytest.approx(0.9, rel=1e-4)


def test_amplitude_bad_input():
    t, v = sine(10e9)
    with pytest.raises(ValueError):
        amplitude(t, v[:-1])
    with pytest.raises(ValueError):
        amplitude(t, v, t_start=5e-9)


# Trapezoidal warping removed
def warped(f, step):
    """The frequency at which a trapezoidal run at step reads a resonance at f."""
    return np.arctan(np.pi * f * step) / (np.pi * step)


def test_trapezoidal_uniform_step():
    # A trace read at 11.977 GHz, 2 ps steps, is a 12 GHz resonance
    t, v = sine(warped(12e9, 2e-12), t_stop=3e-9, step=2e-12)
    assert zero_crossing_frequency(t, v) == pytest.approx(11.9773e9, rel=2e-5)
    assert trapezoidal_frequency(t, v) == pytest.approx(12e9, rel=2e-5)


def test_trapezoidal_fine_step_moves_little():
    t, v = sine(10e9, t_stop=3e-9, step=1e-13)
    assert trapezoidal_frequency(t, v) / 10e9 - 1 == pytest.approx((np.pi * 1e-3) ** 2 / 3,
                                                                   rel=0.02)


@pytest.mark.parametrize("first, second", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_trapezoidal_unequal_steps(first, second):
    # Times a and b at each step: the window's step is sqrt((a h1^2 + b h2^2) / (a + b))
    t = np.concatenate([np.arange(0, 1.5e-9, first), np.arange(1.5e-9, 3e-9, second)])
    f = 11e9
    v = np.sin(2 * np.pi * f * (t - 7.3e-12))
    crossings = rising_crossings(t, v)
    a, b = 1.5e-9 - crossings[0], crossings[-1] - 1.5e-9
    step = np.sqrt((a * first ** 2 + b * second ** 2) / (a + b))
    expected = np.tan(np.pi * f * step) / (np.pi * step)
    assert trapezoidal_frequency(t, v) == pytest.approx(expected, rel=5e-6)


def test_trapezoidal_step_too_long():
    t, v = sine(10e9, t_stop=3e-9, step=30e-12)
    with pytest.raises(ValueError, match="too long"):
        trapezoidal_frequency(t, v)


def test_trapezoidal_bad_input():
    t, v = sine(10e9, t_stop=1e-9, step=1e-12)
    v[300] = np.nan
    with pytest.raises(ValueError):
        trapezoidal_frequency(t, v)
    with pytest.raises(ValueError):
        trapezoidal_frequency(t[:40], v[:40])
