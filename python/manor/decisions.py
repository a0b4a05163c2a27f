# ------------------------------------------------------------------------------
# decisions.py    Band search decisions judged from waveforms
# ------------------------------------------------------------------------------
"""Judge the search decisions of a whole-circuit run from its waveforms.

A test-mode window counts about 16 div64 edges, so a decision cannot be held
to a fixed expectation. Each window's carrier frequency is measured from zero
crossings instead, and a decision is wrong unless it agrees with
count * 64 <= target for the floor or the ceiling of f * T / 64.
"""

import math

import numpy as np

from manor.frequency import amplitude, increasing, rising_crossings, zero_crossing_frequency

FIRST_CODE = 32
BITS = 6


def next_code(code, bit, keep):
    """Code tested after the one whose bit `bit` was set, for a kept or a cleared bit."""
    if not 1 <= bit < BITS or not code >> bit & 1:
        raise ValueError(f"code {code} does not test bit {bit}")
    base = code if keep else code & ~(1 << bit)
    return base | 1 << (bit - 1)


def bit_under_test(code):
    """The lowest set bit, which is the one under test."""
    if code <= 0:
        raise ValueError("code 0 tests no bit")
    return (code & -code).bit_length() - 1


def edges(t, v, threshold, rising=True):
    """Interpolated times where v crosses the threshold upwards (or downwards)."""
    return rising_crossings(t, v - threshold if rising else threshold - v)


def windows(t, gate, threshold):
    """(open, close) times of each complete window of the gate."""
    opens = edges(t, gate, threshold, True)
    closes = edges(t, gate, threshold, False)
    found = []
    for start in opens:
        later = closes[closes > start]
        if later.size:
            found.append((float(start), float(later[0])))
    return found


def code_at(t, band, threshold, when):
    """Band code read from the six band lines (columns LSB first) at a time."""
    index = min(np.searchsorted(t, when), len(t) - 1)
    return int(sum(1 << bit for bit in range(BITS) if band[index, bit] > threshold))


def counts(frequency, duration):
    """The two counts a window of this length can give."""
    edges_in_window = frequency * duration / 64
    return {math.floor(edges_in_window), math.ceil(edges_in_window)}


def window_drift(t, carrier, gate, threshold, span=10e-9):
    """(open, close, ppm) for each complete window of the gate.

    ppm is the carrier's frequency over the first span of the window against
    the frequency over its last span, so a band that is still settling when
    the window opens shows as a nonzero figure.
    """
    t, carrier, gate = increasing(t, carrier, gate)
    found = []
    for start, stop in windows(t, gate, threshold):
        if 2 * span > stop - start:
            raise ValueError(f"window of {(stop - start) * 1e9:.1f} ns is shorter than two spans")
        opening = zero_crossing_frequency(t, carrier, start, start + span)
        closing = zero_crossing_frequency(t, carrier, stop - span, stop)
        found.append((start, stop, 1e6 * (opening / closing - 1)))
    return found


def judge(t, carrier, gate, div64, band, target, test=True, vdd=1.2, min_amplitude=0.1, ratio_tolerance=0.01):
    """Errors of a run and a line on each, for the decisions seen in it."""
    t, carrier, gate, div64, band = (np.asarray(item, dtype=float) for item in (t, carrier, gate, div64, band))
    if not (len(t) == len(carrier) == len(gate) == len(div64) == len(band)) or band.ndim != 2 or band.shape[1] != BITS:
        raise ValueError("waveforms of unequal length, or band without six columns")
    if len(t) < 3 or not np.all(np.isfinite(band)):
        raise ValueError("too few points or a non-finite value")
    t, carrier, gate, div64, band = increasing(t, carrier, gate, div64, band)

    threshold = vdd / 2
    shift = 6 if test else 0
    opened = windows(t, gate, threshold)
    errors, notes = 0, []

    if len(opened) < 2:
        errors += 2 - len(opened)
        notes.append(f"{len(opened)} complete windows, two decisions expected")

    expected = FIRST_CODE
    for number, (start, stop) in enumerate(opened[:2]):
        code = code_at(t, band, threshold, (start + stop) / 2)
        if code != expected:
            errors += 1
            notes.append(f"window {number + 1} counts code {code}, not {expected}")
            break

        if number == 0 and amplitude(t, carrier, start, stop) < min_amplitude:
            errors += 1
            notes.append("no oscillation by the first window")
            continue
        try:
            frequency = zero_crossing_frequency(t, carrier, start, stop)
        except ValueError as error:
            errors += 1
            notes.append(f"window {number + 1}, carrier: {error}")
            break
        try:
            divided = zero_crossing_frequency(t, div64 - threshold, start, stop)
        except ValueError as error:
            errors += 1
            notes.append(f"window {number + 1}, div64: {error}")
            break
        if abs(divided * 64 / frequency - 1) > ratio_tolerance:
            errors += 1
            notes.append(f"window {number + 1}: div64 at {divided / 1e6:.2f} MHz is not {frequency / 64e6:.2f} MHz")

        settle = opened[number + 1][0] if number + 1 < len(opened) else t[-1]
        after = code_at(t, band, threshold, settle)
        bit = bit_under_test(code)
        allowed = {next_code(code, bit, True): True, next_code(code, bit, False): False}
        if after not in allowed:
            errors += 1
            notes.append(f"window {number + 1}: code {code} went to {after}, off the search order")
            continue
        kept = allowed[after]
        expected = after
        possible = {count << shift <= target for count in counts(frequency, stop - start)}
        if kept not in possible:
            errors += 1
            notes.append(f"window {number + 1}: code {code} at {frequency / 1e9:.4f} GHz, "
                         f"bit {'kept' if kept else 'cleared'} against target {target}")
        else:
            notes.append(f"window {number + 1}: code {code} at {frequency / 1e9:.4f} GHz, "
                         f"bit {'kept' if kept else 'cleared'}, next code {after}")
    return errors, notes
