# ------------------------------------------------------------------------------
# test_tuning.py    Tests of the tune table figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from manor.tuning import check_sustained, code_rows, figures, kvco, measure_windows, reach_steps, tune_table

LEVELS = (0.2, 0.55, 0.6, 0.65, 1.0)


def read_rows(path):
    return np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)


def linear_rows(gains, centres, swings):
    """Rows for codes 0, 1, ... with f = centre + gain (v - 0.6) at vdd = 1.2 V."""
    return [(code, level, centre + gain * (level - 0.6), swing)
            for code, (gain, centre, swing) in enumerate(zip(gains, centres, swings))
            for level in LEVELS]


# Known answers
# tuning_known.csv holds f = F + a (v - 0.6) + b (v - 0.6)^2 for three codes,
# F = 9.00, 9.05, 9.12 GHz, a = 150, 180, 210 MHz/V, b = 20 MHz/V^2. The
# curvature cancels in the gain and makes the range below mid-rail 6.4 MHz
# narrower than the one above, so a swapped side moves the reach.
def test_known_table(cases):
    result = figures(tune_table(read_rows(cases / "tuning_known.csv")), vdd=1.2)
    assert result["f_low_ghz"] == pytest.approx(9.00, rel=1e-12)
    assert result["f_high_ghz"] == pytest.approx(9.12, rel=1e-12)
    assert result["kvco_min_mhz_v"] == pytest.approx(150, rel=1e-9)
    assert result["kvco_max_mhz_v"] == pytest.approx(210, rel=1e-9)
    # Code 1 upward: (72 + 3.2) MHz over the 70 MHz step to code 2
    assert result["reach_steps"] == pytest.approx(75.2 / 70, rel=1e-9)
    assert result["swing_v"] == pytest.approx(0.75, rel=1e-12)


def test_known_reach_each_code(cases):
    table = tune_table(read_rows(cases / "tuning_known.csv"))
    assert reach_steps(table, 0, 0.6, 0.2, 1.0) == pytest.approx(63.2 / 50, rel=1e-9)
    assert reach_steps(table, 1, 0.6, 0.2, 1.0) == pytest.approx(75.2 / 70, rel=1e-9)
    assert reach_steps(table, 2, 0.6, 0.2, 1.0) == pytest.approx(80.8 / 70, rel=1e-9)


def test_gain_sign():
    table = tune_table(linear_rows([-100e6], [10e9], [0.9]))
    assert kvco(table, 0, 0.6, 0.05) == pytest.approx(-100e6, rel=1e-9)


def test_windows():
    t = np.arange(10) * 1.0
    gate = np.array([0, 0, 1, 1, 0, 0, 0, 1, 1, 1])
    assert measure_windows(t, gate) == [(2.0, 3.0), (7.0, 9.0)]


# Worst picked in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_worst_gain_and_swing(order):
    gains = [120e6, 200e6, 260e6, 310e6][::order]
    swings = [0.4, 0.7, 0.9, 1.1][::order]
    centres = [9.0e9, 9.1e9, 9.2e9, 9.3e9]
    result = figures(tune_table(linear_rows(gains, centres, swings)), vdd=1.2)
    assert result["kvco_min_mhz_v"] == pytest.approx(120, rel=1e-9)
    assert result["kvco_max_mhz_v"] == pytest.approx(310, rel=1e-9)
    assert result["swing_v"] == pytest.approx(1.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_reach(order):
    # Equal gains of 100 MHz/V give 40 MHz either side of mid-rail; the
    # smallest reach belongs to the largest step, wherever it lies
    steps = np.array([20e6, 30e6, 40e6][::order])
    centres = 9e9 + np.concatenate([[0.0], np.cumsum(steps)])
    result = figures(tune_table(linear_rows([100e6] * 4, centres, [0.5] * 4)), vdd=1.2)
    assert result["reach_steps"] == pytest.approx(1.0, rel=1e-9)


# Missing or garbled input
def test_garbled_file(cases):
    with pytest.raises(ValueError):
        tune_table(read_rows(cases / "tuning_garbled.csv"))


def test_missing_level(cases):
    rows = [row for row in read_rows(cases / "tuning_known.csv") if not (row[0] == 1 and row[1] == 0.65)]
    with pytest.raises(ValueError):
        figures(tune_table(rows), vdd=1.2)


@pytest.mark.parametrize("row", [(0, 0.6, 9e9), (0.5, 0.6, 9e9, 0.5), (-1, 0.6, 9e9, 0.5),
                                 (0, 0.6, 0.0, 0.5), (0, 0.6, np.inf, 0.5)])
def test_bad_row(row):
    with pytest.raises(ValueError):
        tune_table([row])


def test_empty_and_duplicate():
    with pytest.raises(ValueError):
        tune_table([])
    with pytest.raises(ValueError):
        tune_table([(0, 0.6, 9e9, 0.5), (0, 0.6, 9.1e9, 0.5)])


def test_frequency_falling_with_code():
    table = tune_table(linear_rows([100e6, 100e6], [9.1e9, 9.0e9], [0.5, 0.5]))
    with pytest.raises(ValueError):
        figures(table, vdd=1.2)


def test_single_code_has_no_reach():
    result = figures(tune_table(linear_rows([250e6], [12.2e9], [1.0])), vdd=1.2)
    assert "reach_steps" not in result
    assert result["kvco_max_mhz_v"] == pytest.approx(250, rel=1e-9)


def test_no_window():
    with pytest.raises(ValueError):
        measure_windows([0.0, 1.0, 2.0], [0, 0, 0])


# Sustained oscillation, on LC rings run through the tune windows:
# no loss, a 30 ns envelope (13 % down in the last window, still 0.58 V)
# and a 3 ns one (5 mV at the end)
@pytest.fixture(scope="module")
def rings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    run_ngspice(CASES / "tune_ring.sp", folder)
    return folder


def test_sustained_ring_passes(rings):
    rows = code_rows(rings / "ring_1e12.dat", 5)
    assert [row[3] for row in rows] == pytest.approx([1.0] * 5, rel=2e-3)


@pytest.mark.parametrize("name", ["ring_15k.dat", "ring_1.5k.dat"])
def test_decaying_ring_fails(rings, name):
    with pytest.raises(ValueError, match="code 5"):
        code_rows(rings / name, 5)


def test_sustained_check_by_numbers():
    check_sustained(0, [0.9, 0.9, 0.9, 0.82, 0.75])
    with pytest.raises(ValueError, match="falls"):
        check_sustained(0, [0.9, 0.9, 0.9, 0.85, 0.75])
    with pytest.raises(ValueError, match="under"):
        check_sustained(0, [0.3, 0.3, 0.3, 0.29, 0.29])
