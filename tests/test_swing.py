# ------------------------------------------------------------------------------
# test_swing.py    Tests of the swing equations, fits and run reader
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from manor import swing

# Unequal bit weights and losses, so that a swapped bit or term shows
TAIL = {"tail_fixed_a": 1.76e-3, "tail_bit_0_a": 0.099e-3, "tail_bit_1_a": 0.203e-3,
        "tail_bit_2_a": 0.391e-3, "tail_bit_3_a": 0.797e-3, "tail_bit_4_a": 1.581e-3, "tail_bend_a": -0.24e-6}
LOSS = {"coil_loss_a_v": 2.2e-3, "on_loss_a_v": 3.1e-3, "off_loss_a_v": 1.2e-3, "fixed_loss_a_v": -1.1e-3,
        "pair_gm_a_v": 3.8e-3, "pair_loss_a_v3": 0.6e-3}
KNOWN = TAIL | LOSS


def frequency_of(band):
    return 8.9e9 + band * 3.3e9 / 63


def currents(parameters):
    return {amp: swing.tail_current(parameters, amp) for amp in range(32)}


# ------------------------------------------------------------------------------
# Tail DAC
# ------------------------------------------------------------------------------

def test_tail_current_known():
    assert swing.tail_current(TAIL, 0) == pytest.approx(1.76e-3)
    assert swing.tail_current(TAIL, 5) == pytest.approx(1.76e-3 + 0.099e-3 + 0.391e-3 - 25 * 0.24e-6)
    assert swing.tail_current(TAIL, 16) == pytest.approx(1.76e-3 + 1.581e-3 - 256 * 0.24e-6)


def test_fit_tail_recovers_weights():
    assert swing.fit_tail(currents(TAIL)) == pytest.approx(TAIL, rel=1e-9)


def test_fit_tail_refuses_a_dac_that_is_not_binary():
    values = currents(TAIL)
    values[12] *= 1.2
    with pytest.raises(ValueError, match="binary"):
        swing.fit_tail(values)


@pytest.mark.parametrize("change", ["missing", "negative", "nan"])
def test_fit_tail_refuses_garbled_currents(change):
    values = currents(TAIL)
    if change == "missing":
        del values[31]
    elif change == "negative":
        values[3] = -1e-3
    else:
        values[3] = math.nan
    with pytest.raises(ValueError):
        swing.fit_tail(values)


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        swing.tail_current(TAIL, 32)
    with pytest.raises(ValueError):
        swing.tank_conductance(LOSS, 64, 10e9)


# ------------------------------------------------------------------------------
# Swing equations
# ------------------------------------------------------------------------------

def test_tank_conductance_known():
    # Band 21 switches 21 units off and leaves 42 on, at 12.5 GHz
    expected = 2.2e-3 / 1.25 ** 2 - 1.1e-3 + (3.1e-3 * 42 + 1.2e-3 * 21) / 63 * 1.25 ** 2
    assert swing.tank_conductance(LOSS, 21, 12.5e9) == pytest.approx(expected, rel=1e-12)


def test_current_limited_swing_is_i_over_g():
    parameters = KNOWN | {"pair_gm_a_v": 1e9, "pair_loss_a_v3": 0.0}
    loss = swing.tank_conductance(parameters, 40, 11e9)
    assert swing.steady_swing(parameters, 40, 11e9, 3e-3) == pytest.approx(3e-3 / loss, rel=1e-9)


def test_start_up_bend_known():
    parameters = KNOWN | {"pair_loss_a_v3": 0.0}
    loss = swing.tank_conductance(parameters, 0, 9e9)
    gm = 3.8e-3 * math.sqrt(2)
    expected = 2e-3 / loss * math.sqrt(1 - loss / gm)
    assert swing.steady_swing(parameters, 0, 9e9, 2e-3) == pytest.approx(expected, rel=1e-9)


def test_below_start_up_there_is_no_swing():
    loss = swing.tank_conductance(KNOWN, 0, 9e9)
    current = 1e-3 * (0.99 * loss / 3.8e-3) ** 2
    assert swing.steady_swing(KNOWN, 0, 9e9, current) == 0.0


def test_triode_loss_solves_its_equation():
    value = swing.steady_swing(KNOWN, 63, 12.2e9, 4.8e-3)
    loss = swing.tank_conductance(KNOWN, 63, 12.2e9)
    drive = 4.8e-3 * math.sqrt(1 - loss / (3.8e-3 * math.sqrt(4.8)))
    assert value * (loss + 0.6e-3 * value ** 2) == pytest.approx(drive, rel=1e-9)
    assert value < drive / loss


def test_swing_rises_with_current_and_code():
    levels = [swing.steady_swing(KNOWN, 32, 10.3e9, swing.tail_current(KNOWN, amp)) for amp in range(32)]
    assert all(later > earlier for earlier, later in zip(levels, levels[1:]))
    assert (swing.steady_swing(KNOWN, 63, frequency_of(63), 3e-3)
            > swing.steady_swing(KNOWN, 0, frequency_of(0), 3e-3))


def test_swing_capacitance_known():
    parameters = {"shift_on_f_v": -2e-13, "shift_on_f_v2": 1.5e-13, "shift_off_f_v": -0.7e-13,
                  "shift_off_f_v2": 0.8e-13}
    expected = (42 / 63 * 0.9 * (-2e-13 + 1.5e-13 * 0.9)) + (21 / 63 * 0.9 * (-0.7e-13 + 0.8e-13 * 0.9))
    assert swing.swing_capacitance(parameters, 21, 0.9) == pytest.approx(expected, rel=1e-12)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

POINTS = [(code, 16) for code in (0, 1, 2, 4, 8, 16, 31, 32, 63)] + \
         [(0, 8), (0, 31), (32, 0), (32, 31), (63, 0), (63, 31)]


def synthetic_points(parameters):
    return [(band, amp, frequency_of(band),
             swing.steady_swing(parameters, band, frequency_of(band), swing.tail_current(parameters, amp)))
            for band, amp in POINTS]


def test_fit_swing_recovers_an_exact_set():
    fitted = swing.fit_swing(synthetic_points(KNOWN), TAIL)
    assert list(fitted) == list(swing.LOSS_NAMES)
    # The swings of held-out points agree, which is what the model is judged on
    parameters = TAIL | fitted
    for band, amp in ((11, 24), (37, 8), (54, 28)):
        current = swing.tail_current(TAIL, amp)
        assert swing.steady_swing(parameters, band, frequency_of(band), current) == pytest.approx(
            swing.steady_swing(KNOWN, band, frequency_of(band), current), rel=1e-4)
    assert fitted["pair_gm_a_v"] == pytest.approx(3.8e-3, rel=1e-3)
    assert fitted["pair_loss_a_v3"] == pytest.approx(0.6e-3, rel=1e-2)


def test_fit_swing_needs_enough_points():
    with pytest.raises(ValueError, match="at least"):
        swing.fit_swing(synthetic_points(KNOWN)[:6], TAIL)


@pytest.mark.parametrize("bad", [(70, 16, 10e9, 0.5), (5, 40, 10e9, 0.5), (5, 16, 10e9, -0.5),
                                 (5, 16, math.nan, 0.5)])
def test_fit_swing_refuses_a_garbled_point(bad):
    with pytest.raises(ValueError):
        swing.fit_swing(synthetic_points(KNOWN) + [bad], TAIL)


def test_fit_shift_recovers_coefficients():
    known = {"shift_on_f_v": -2e-13, "shift_on_f_v2": 1.5e-13, "shift_off_f_v": -0.7e-13,
             "shift_off_f_v2": 0.8e-13}
    points = []
    for band, level, middle in ((0, 0.35, 0.51), (0, 0.75, 0.51), (32, 0.33, 0.72), (32, 0.98, 0.72),
                                (63, 0.64, 1.05), (63, 1.35, 1.05)):
        delta = swing.swing_capacitance(known, band, level) - swing.swing_capacitance(known, band, middle)
        points.append((band, level, middle, delta))
    assert swing.fit_shift(points) == pytest.approx(known, rel=1e-9)


def test_fit_shift_needs_every_state():
    points = [(0, level, 0.5, 1e-15 * level) for level in (0.3, 0.6, 0.8, 0.9)]
    with pytest.raises(ValueError, match="do not fix"):
        swing.fit_shift(points)


# ------------------------------------------------------------------------------
# Runs and figures
# ------------------------------------------------------------------------------

def write_run(path, levels, frequency=10.3e9, step=0.25e-12):
    """A wrdata file of t, vdiff, vts, win with one 0.2 ns window for each level after 1 ns.

    The sine is exact, so a fine step keeps the trapezoidal mapping out of the reading.
    """
    t = np.arange(0, 1e-9 + 0.2e-9 * len(levels), step)
    envelope = np.interp(t, [1e-9 + 0.2e-9 * (k + 0.5) for k in range(len(levels))], levels)
    vdiff = envelope * np.sin(2 * np.pi * frequency * t)
    phase = (t - 1e-9) / 0.2e-9
    window = ((t > 1e-9) & (phase - np.floor(phase) > 0.05) & (phase - np.floor(phase) < 0.95)).astype(float)
    with open(path, "w") as handle:
        for row in zip(t, vdiff, np.full(t.size, 0.6), window):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_read_swing_run_known(tmp_path):
    write_run(tmp_path / "run.dat", [0.8] * 5)
    frequency, level, sustained = swing.read_swing_run(tmp_path / "run.dat")
    assert sustained
    assert level == pytest.approx(0.8, rel=2e-3)
    assert frequency == pytest.approx(10.3e9, rel=1e-3)


def test_read_swing_run_dying(tmp_path):
    write_run(tmp_path / "run.dat", [0.3, 0.29, 0.28, 0.27, 0.26])
    frequency, level, sustained = swing.read_swing_run(tmp_path / "run.dat")
    assert not sustained and math.isnan(frequency)
    assert level == pytest.approx(0.26, rel=0.02)


def test_read_swing_run_still_rising_fails(tmp_path):
    write_run(tmp_path / "run.dat", [0.5, 0.52, 0.54, 0.56, 0.58])
    with pytest.raises(ValueError, match="rises"):
        swing.read_swing_run(tmp_path / "run.dat")


def test_read_swing_run_garbled_fails(tmp_path):
    (tmp_path / "run.dat").write_text("0 0.1 0.6\n1e-12 0.2 0.6\n")
    with pytest.raises(ValueError):
        swing.read_swing_run(tmp_path / "run.dat")
    with pytest.raises(ValueError):
        swing.read_swing_run(tmp_path / "absent.dat")


@pytest.mark.parametrize("order", [1, -1])
def test_held_out_error_takes_the_worst(order):
    points = {(11, 24): (0.99, 1.0), (37, 8): (0.63, 0.6), (54, 28): (1.1, 1.12)}
    items = list(points.items())[::order]
    assert swing.held_out_error_pct(dict(items)) == pytest.approx(5.0)


def test_held_out_point_that_dies_counts_in_full():
    assert swing.held_out_error_pct({(0, 2): (0.2, 0.0)}) == 100.0
    assert swing.held_out_error_pct({(0, 2): (0.0, 0.0)}) == 0.0
    with pytest.raises(ValueError):
        swing.held_out_error_pct({})
    with pytest.raises(ValueError):
        swing.held_out_error_pct({(0, 2): (math.nan, 0.3)})


def test_landing_error_rules():
    # The top reaches the target: the landing must lie in the window
    assert not swing.landing_error(20, 1.01, 1.2, 1.0)
    assert swing.landing_error(20, 1.17, 1.3, 1.0)
    assert swing.landing_error(20, 0.85, 1.3, 1.0)
    # It does not: the search must end on the top code, whatever the swing
    assert not swing.landing_error(31, 0.75, 0.75, 1.0)
    assert swing.landing_error(30, 0.74, 0.75, 1.0)
