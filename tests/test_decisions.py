# ------------------------------------------------------------------------------
# test_decisions.py    Search decisions judged from synthetic waveforms
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from manor.decisions import bit_under_test, judge, next_code, window_drift

VDD = 1.2
STEP = 2e-12
STOP = 600e-9
WINDOWS = [(100e-9, 200e-9), (300e-9, 400e-9)]


def run(codes, frequencies, div_ratio=64, gate_windows=WINDOWS, amplitude=0.5):
    """Waveforms of a run whose band steps through codes at 250 and 450 ns."""
    t = np.arange(0, STOP, STEP)
    changes = [0, 250e-9, 450e-9, STOP + 1]
    code = np.zeros_like(t, dtype=int)
    frequency = np.zeros_like(t)
    for index in range(3):
        inside = (t >= changes[index]) & (t < changes[index + 1])
        code[inside] = codes[index]
        frequency[inside] = frequencies[index]
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    carrier = amplitude * np.sin(phase)
    div64 = VDD * (np.sin(phase / div_ratio) > 0)
    gate = np.zeros_like(t)
    for start, stop in gate_windows:
        gate[(t >= start) & (t < stop)] = VDD
    band = VDD * ((code[:, None] >> np.arange(6)) & 1)
    return t, carrier, gate, div64, band


def test_next_code_follows_the_search():
    assert next_code(32, 5, True) == 48
    assert next_code(32, 5, False) == 16
    assert next_code(48, 4, False) == 40
    assert next_code(48, 4, True) == 56
    assert bit_under_test(48) == 4 and bit_under_test(32) == 5
    with pytest.raises(ValueError):
        next_code(40, 4, True)


def test_right_decisions_give_no_error():
    # 9.7 GHz counts 15 or 16 (kept against 1060), 11.5 GHz counts 17 or 18 (cleared)
    errors, notes = judge(*run([32, 48, 40], [9.7e9, 11.5e9, 11.0e9]), target=1060, vdd=VDD)
    assert errors == 0, notes


def test_swapped_decision_is_an_error():
    errors, notes = judge(*run([32, 16, 24], [9.7e9, 8.9e9, 9.3e9]), target=1060, vdd=VDD)
    assert errors == 1, notes
    assert "cleared against target 1060" in notes[0]


def test_second_decision_swapped_the_other_way():
    errors, notes = judge(*run([32, 48, 56], [9.7e9, 11.5e9, 12.0e9]), target=1060, vdd=VDD)
    assert errors == 1, notes
    assert "kept against" in notes[1]


def test_normal_mode_compares_the_count_unshifted():
    # the same counts (15 to 18) against a target of 17 without the shift
    errors, notes = judge(*run([32, 48, 40], [9.7e9, 11.5e9, 11.0e9]), target=16, test=False, vdd=VDD)
    assert errors == 0, notes


def test_off_search_order_is_an_error():
    errors, notes = judge(*run([32, 44, 40], [9.7e9, 11.5e9, 11.0e9]), target=1060, vdd=VDD)
    assert errors >= 1
    assert "off the search order" in " ".join(notes)


def test_first_window_must_count_code_32():
    errors, notes = judge(*run([16, 24, 20], [8.9e9, 9.3e9, 9.1e9]), target=1060, vdd=VDD)
    assert errors >= 1
    assert "not 32" in notes[0]


def test_no_oscillation_is_an_error():
    errors, notes = judge(*run([32, 48, 40], [9.7e9, 11.5e9, 11.0e9], amplitude=0.01), target=1060, vdd=VDD)
    assert errors >= 1
    assert "no oscillation" in notes[0]


def test_wrong_divide_ratio_is_an_error():
    errors, notes = judge(*run([32, 48, 40], [9.7e9, 11.5e9, 11.0e9], div_ratio=32), target=1060, vdd=VDD)
    assert errors == 2, notes


def test_missing_window_is_an_error():
    errors, notes = judge(*run([32, 48, 48], [9.7e9, 11.5e9, 11.5e9], gate_windows=WINDOWS[:1]), target=1060, vdd=VDD)
    assert errors == 1
    assert "1 complete windows" in notes[0]


def test_garbled_input_fails():
    t, carrier, gate, div64, band = run([32, 48, 40], [9.7e9, 11.5e9, 11.0e9])
    with pytest.raises(ValueError):
        judge(t, carrier, gate, div64, band[:, :5], target=1060, vdd=VDD)
    band = band.copy()
    band[10, 2] = np.nan
    with pytest.raises(ValueError):
        judge(t, carrier, gate, div64, band, target=1060, vdd=VDD)
    with pytest.raises(ValueError):
        judge(t[:-1], carrier, gate, div64, band, target=1060, vdd=VDD)


def test_stopped_divider_is_one_error():
    t, carrier, gate, div64, band = run([32, 48, 40], [9.7e9, 11.5e9, 11.0e9])
    errors, notes = judge(t, carrier, gate, 0 * div64, band, target=1060, vdd=VDD)
    assert errors == 1
    assert "window 1, div64" in notes[-1]


def test_repeated_time_point_is_accepted():
    t, carrier, gate, div64, band = run([32, 48, 40], [9.7e9, 11.5e9, 11.0e9])
    index = 1000
    t = np.insert(t, index, t[index])
    carrier, gate, div64 = (np.insert(item, index, item[index]) for item in (carrier, gate, div64))
    band = np.insert(band, index, band[index], axis=0)
    errors, notes = judge(t, carrier, gate, div64, band, target=1060, vdd=VDD)
    assert errors == 0, notes


def test_falling_time_fails():
    t, carrier, gate, div64, band = run([32, 48, 40], [9.7e9, 11.5e9, 11.0e9])
    t = t.copy()
    t[1000] = t[998]
    with pytest.raises(ValueError):
        judge(t, carrier, gate, div64, band, target=1060, vdd=VDD)


def settling_run(first, second, change):
    """One window from 100 to 200 ns whose carrier steps from first to second Hz at change."""
    t = np.arange(0, 250e-9, STEP)
    frequency = np.where(t < change, first, second)
    carrier = 0.5 * np.sin(2 * np.pi * np.cumsum(frequency) * STEP)
    gate = np.where((t >= 100e-9) & (t < 200e-9), VDD, 0.0)
    return t, carrier, gate


def test_window_drift_reads_a_late_step():
    # 10.00 GHz over the first 10 ns of the window, 10.01 GHz after it
    (start, stop, ppm), = window_drift(*settling_run(10.00e9, 10.01e9, 110e-9), threshold=VDD / 2)
    assert start == pytest.approx(100e-9, abs=STEP) and stop == pytest.approx(200e-9, abs=STEP)
    assert ppm == pytest.approx(1e6 * (10.00 / 10.01 - 1), abs=30)


def test_window_drift_sign_follows_the_step():
    (_, _, ppm), = window_drift(*settling_run(10.01e9, 10.00e9, 110e-9), threshold=VDD / 2)
    assert ppm == pytest.approx(1e6 * (10.01 / 10.00 - 1), abs=30)


def test_window_drift_of_a_settled_band_is_small():
    (_, _, ppm), = window_drift(*settling_run(10.01e9, 10.00e9, 90e-9), threshold=VDD / 2)
    assert abs(ppm) < 30


def test_window_drift_refuses_a_short_window():
    t, carrier, gate = settling_run(10.0e9, 10.0e9, 0)
    with pytest.raises(ValueError):
        window_drift(t, carrier, gate, threshold=VDD / 2, span=60e-9)
    with pytest.raises(ValueError):
        window_drift(t[:-1], carrier, gate, threshold=VDD / 2)
