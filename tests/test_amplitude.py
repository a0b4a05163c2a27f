# ------------------------------------------------------------------------------
# test_amplitude.py    Trip, decisions, tank load and hold-node settling
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from manor.amplitude import decisions, load_capacitance, ramp_bound, settling_pct, trip_level

VDD = 1.2
PERIOD = 25e-9


def clocked_run(threshold, stop=300e-9, step=50e-12):
    """ref at 40 MHz, a level rising 1 mV/ns from 0.9 V, and a latch that
    takes the level against the threshold at each falling edge of ref."""
    t = np.arange(0, stop, step)
    ref = VDD * ((t % PERIOD) < PERIOD / 2)
    level = 0.9 + 1e6 * t
    above = np.zeros_like(t)
    state = 0.0
    falls = np.arange(PERIOD / 2, stop, PERIOD)
    for fall in falls:
        index = np.searchsorted(t, fall + 1e-9)
        state = VDD if 0.9 + 1e6 * fall > threshold else 0.0
        above[index:] = state
    return t, ref, above, level


def test_decisions_pair_each_read_with_its_evaluation():
    t, ref, above, level = clocked_run(1.0)
    found = decisions(t, ref, above, level, VDD)
    falls = np.array([fall for fall, _, _ in found])
    assert np.allclose(falls, np.arange(PERIOD / 2, 275e-9, PERIOD), atol=50e-12)
    for fall, value, read in found:
        assert value == pytest.approx(0.9 + 1e6 * fall, abs=1e-4)
        assert read == (value > 1.0)


def test_trip_level_is_the_middle_of_the_turn():
    t, ref, above, level = clocked_run(1.0)
    # Evaluations at 12.5 + 25 k ns read 0.9125 + 0.025 k V, so the turn lies
    # between 0.9875 and 1.0125 V
    assert trip_level(decisions(t, ref, above, level, VDD)) == pytest.approx(1.0, abs=1e-4)
    t, ref, above, level = clocked_run(1.05)
    assert trip_level(decisions(t, ref, above, level, VDD)) == pytest.approx(1.05, abs=1e-4)


def test_trip_level_refuses_bad_decisions():
    with pytest.raises(ValueError):
        trip_level([(0, 0.9, False), (1, 1.0, False)])
    with pytest.raises(ValueError):
        trip_level([(0, 0.9, True), (1, 1.0, True)])
    with pytest.raises(ValueError):
        trip_level([(0, 0.9, False), (1, 1.0, True), (2, 1.1, False), (3, 1.2, True)])
    with pytest.raises(ValueError):
        trip_level([(0, 1.0, False), (1, 0.9, True)])
    with pytest.raises(ValueError):
        trip_level([])


def test_decisions_window_leaves_out_early_edges():
    t, ref, above, level = clocked_run(1.0)
    found = decisions(t, ref, above, level, VDD, t_start=100e-9, t_stop=200e-9)
    assert all(100e-9 <= fall and fall + PERIOD / 2 <= 200e-9 for fall, _, _ in found)
    assert len(found) == 4


def test_load_capacitance_of_a_known_rc():
    frequency, resistance, capacitance = 10e9, 100.0, 5e-15
    t = np.arange(0, 2e-9, 0.5e-12)
    omega = 2 * np.pi * frequency
    response = 1 / (1 + 1j * omega * resistance * capacitance)
    source = 0.5 * np.sin(omega * t)
    node = 0.5 * abs(response) * np.sin(omega * t + np.angle(response))
    found = load_capacitance(t, source, node, resistance, frequency, 0.2e-9, 1.9e-9)
    assert found == pytest.approx(capacitance, rel=1e-3)


def test_load_capacitance_needs_a_swing_and_a_period():
    t = np.arange(0, 2e-9, 0.5e-12)
    with pytest.raises(ValueError):
        load_capacitance(t, np.zeros_like(t), np.zeros_like(t), 100, 10e9, 0.2e-9, 1.9e-9)
    with pytest.raises(ValueError):
        load_capacitance(t, np.sin(t), np.sin(t), 100, 10e9, 0.2e-9, 0.25e-9)


def exponential_step(tau, size, step_time=100e-9, stop=300e-9):
    t = np.arange(0, stop, 0.1e-9)
    pk = 0.4 + size * (1 - np.exp(-np.clip(t - step_time, 0, None) / tau)) * (t >= step_time)
    rep = np.full_like(t, 0.8)
    return t, pk, rep


def test_settling_reads_an_exponential():
    # 20 mV step, tau 10 ns: 20 mV e^-7.5 off at 75 ns against a 0.38 V span
    t, pk, rep = exponential_step(10e-9, 0.02)
    expected = 100 * 0.02 * np.exp(-7.5) / 0.38
    assert settling_pct(t, pk, rep, 100e-9, 75e-9, 180e-9) == pytest.approx(expected, rel=0.05)
    # a step down reads the same error
    t, pk, rep = exponential_step(10e-9, -0.02)
    expected = 100 * 0.02 * np.exp(-7.5) / 0.42
    assert settling_pct(t, pk, rep, 100e-9, 75e-9, 180e-9) == pytest.approx(expected, rel=0.05)


def test_slow_settling_reads_larger_than_fast():
    t, pk, rep = exponential_step(30e-9, 0.05)
    slow = settling_pct(t, pk, rep, 100e-9, 75e-9, 180e-9)
    t, pk, rep = exponential_step(10e-9, 0.05)
    fast = settling_pct(t, pk, rep, 100e-9, 75e-9, 180e-9)
    assert slow > 1.0 > fast


def test_settling_outside_the_run_fails():
    t, pk, rep = exponential_step(10e-9, 0.02)
    with pytest.raises(ValueError):
        settling_pct(t, pk, rep, 100e-9, 75e-9, 250e-9)


# ------------------------------------------------------------------------------
# Threshold and search decisions
# ------------------------------------------------------------------------------

from manor.amplitude import (code_from_lines, judge_search, next_amp_code, search_steps,  # noqa: E402
                             threshold_ratio)


def test_threshold_ratio_follows_sheet_and_temperature():
    assert threshold_ratio(260, 27) == pytest.approx(1.0)
    assert threshold_ratio(286, 27) == pytest.approx(1.1)
    # slow corner: 1.1 x (1 - 170e-6 x 67 + 0.4e-6 x 67^2) = 1.0894
    assert threshold_ratio(286, -40) == pytest.approx(1.0894, abs=1e-4)
    assert threshold_ratio(234, 85) > threshold_ratio(234, 27)
    with pytest.raises(ValueError):
        threshold_ratio(0, 27)


def test_code_lines_and_search_steps_of_the_dac():
    assert code_from_lines([0, 0, 0, 0, 1.2], 1.2) == 16
    assert code_from_lines([1.2, 0, 0, 1.2, 0], 1.2) == 9
    with pytest.raises(ValueError):
        code_from_lines([0, 0, 0, 1.2], 1.2)
    assert next_amp_code(16, 4, False) == 24
    assert next_amp_code(16, 4, True) == 8
    assert next_amp_code(24, 3, True) == 20
    assert next_amp_code(8, 3, False) == 12
    with pytest.raises(ValueError):
        next_amp_code(20, 3, True)


def search_run(codes, change_cycles, stop=400e-9, step=50e-12):
    """ref from 2 ns, and the code lines stepping through codes at the rising
    edges of the given cycles (the edge at 2 + 25 k ns is cycle k)."""
    t = np.arange(0, stop, step)
    ref = VDD * (((t - 2e-9) % PERIOD) < PERIOD / 2) * (t >= 2e-9)
    code = np.full(t.size, codes[0])
    for value, cycle in zip(codes[1:], change_cycles):
        code[t >= 2e-9 + cycle * PERIOD + 60e-12] = value
    lines = [VDD * ((code >> bit) & 1) for bit in range(5)]
    return t, ref, lines


def test_search_steps_find_each_change_and_its_evaluation():
    t, ref, lines = search_run([16, 24, 20], [7, 12])
    steps = search_steps(t, ref, lines, VDD, 40e-9)
    assert [(before, after) for _, before, after in steps] == [(16, 24), (24, 20)]
    # a change at the edge of cycle 7 was evaluated from the fall in cycle 5
    assert steps[0][0] == pytest.approx(2e-9 + 5.5 * PERIOD, abs=0.1e-9)
    assert steps[1][0] == pytest.approx(2e-9 + 10.5 * PERIOD, abs=0.1e-9)


def test_judge_search_agrees_and_catches_each_wrong_decision():
    steps = [(100e-9, 16, 24), (200e-9, 24, 20)]
    # below then above, each 5 % off the target
    errors, notes = judge_search(steps, [0.95, 1.05], [False, True], 1.0, 0.02)
    assert errors == 0, notes
    errors, notes = judge_search(steps, [1.05, 1.05], [False, True], 1.0, 0.02)
    assert errors == 1 and "decision 1" in notes[0]
    errors, notes = judge_search(steps, [0.95, 0.95], [False, True], 1.0, 0.02)
    assert errors == 1 and "decision 2" in notes[1]
    # within the band either way is accepted
    errors, notes = judge_search(steps, [1.01, 0.99], [False, True], 1.0, 0.02)
    assert errors == 0, notes


def test_judge_search_catches_a_bad_sequence_or_read():
    errors, notes = judge_search([(100e-9, 16, 20), (200e-9, 20, 22)], [0.9, 0.9], [False, False], 1.0, 0.02)
    assert errors == 1 and "no step of the search" in notes[0]
    errors, notes = judge_search([(100e-9, 8, 12), (200e-9, 12, 10)], [0.9, 0.9], [False, False], 1.0, 0.02)
    assert errors == 1 and "in place of 16" in notes[0]
    errors, notes = judge_search([(100e-9, 16, 24), (200e-9, 24, 28)], [0.9, 0.9], [True, False], 1.0, 0.02)
    assert errors == 1 and "comparator read above" in notes[0]
    errors, notes = judge_search([(100e-9, 16, 24)], [0.9], [False], 1.0, 0.02)
    assert errors == 1


# A trip outside the ramp, read from either end
@pytest.mark.parametrize("read, bound", [(True, 0.96), (False, 1.04)])
def test_ramp_bound_either_end(read, bound):
    found = [(0, 0.96, read), (1, 1.0, read), (2, 1.04, read)]
    assert ramp_bound(found) == pytest.approx(bound)


def test_ramp_bound_refuses_bad_decisions():
    with pytest.raises(ValueError):
        ramp_bound([(0, 0.96, False), (1, 1.0, True)])
    with pytest.raises(ValueError):
        ramp_bound([(0, 1.0, True), (1, 0.96, True)])
    with pytest.raises(ValueError):
        ramp_bound([(0, 1.0, True)])
