# ------------------------------------------------------------------------------
# amplitude.py    Swing detector trip, settling and comparator decisions
# ------------------------------------------------------------------------------

import numpy as np

from manor.frequency import increasing, rising_crossings


def clock_edges(t, ref, threshold, rising=True):
    """Interpolated times where the clock crosses the threshold upwards (or downwards)."""
    t, ref = increasing(t, ref)
    return rising_crossings(t, ref - threshold if rising else threshold - ref)


def value_at(t, v, when):
    """v linearly interpolated at the times when, which must lie inside the run."""
    t, v = increasing(t, v)
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size and (when.min() < t[0] or when.max() > t[-1]):
        raise ValueError("a time lies outside the run")
    return np.interp(when, t, v)


def decisions(t, ref, above, level, vdd, t_start=None, t_stop=None):
    """(evaluation time, level, above) for each comparator decision.

    The comparator evaluates while ref is low and its latch holds the result
    through the next rising edge, where the logic samples it. A decision is
    read just before each rising edge and paired with level at the falling
    edge that started its evaluation. Edges outside t_start to t_stop are left
    out.
    """
    falls = clock_edges(t, ref, vdd / 2, rising=False)
    rises = clock_edges(t, ref, vdd / 2, rising=True)
    found = []
    for fall in falls:
        later = rises[rises > fall]
        if not later.size:
            break
        rise = later[0]
        if (t_start is not None and fall < t_start) or (t_stop is not None and rise > t_stop):
            continue
        read = value_at(t, above, rise - 0.1 * (rise - fall))[0]
        found.append((float(fall), float(value_at(t, level, fall)[0]), bool(read > vdd / 2)))
    return found


def _ramp(found):
    """Levels and reads of at least two decisions on a level that rises through them."""
    if len(found) < 2:
        raise ValueError(f"{len(found)} decisions, at least 2 needed")
    levels = np.array([level for _, level, _ in found])
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the level does not rise through the decisions")
    return levels, [read for _, _, read in found]


def trip_level(found):
    """Level at which the decisions turn from below to above on a rising ramp.

    The decisions must read below, then above, each at least once and with a
    single turn, and the level must rise through them. The trip is the middle
    of the last level read below and the first read above.
    """
    levels, reads = _ramp(found)
    turns = [index for index in range(1, len(reads)) if reads[index] != reads[index - 1]]
    if reads[0] or not reads[-1]:
        raise ValueError("the decisions do not start below and end above the threshold")
    if len(turns) != 1:
        raise ValueError(f"the decisions turn {len(turns)} times")
    index = turns[0]
    return 0.5 * (levels[index - 1] + levels[index])


def ramp_bound(found):
    """Level that the trip lies beyond when every decision on a rising ramp reads the same.

    All above puts the trip below the first level, all below puts it above
    the last one, so the level returned bounds the trip's error from below.
    Decisions that differ, fewer than 2 or a level that does not rise fail.
    """
    levels, reads = _ramp(found)
    if len(set(reads)) != 1:
        raise ValueError("the decisions differ, so the trip lies inside the ramp")
    return float(levels[0] if reads[0] else levels[-1])


def fundamental(t, v, frequency, t_start, t_stop):
    """Complex amplitude of v at frequency over the whole periods in the window."""
    t, v = increasing(t, v)
    periods = int(np.floor((t_stop - t_start) * frequency))
    if periods < 1:
        raise ValueError("the window holds no whole period")
    stop = t_start + periods / frequency
    if t_start < t[0] or stop > t[-1]:
        raise ValueError("the window lies outside the run")
    grid = np.linspace(t_start, stop, 64 * periods, endpoint=False)
    samples = np.interp(grid, t, v)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def load_capacitance(t, source, node, resistance, frequency, t_start, t_stop):
    """Capacitance a node presents at the fundamental, driven through a resistor.

    The current is read across the source resistor, so the figure is the
    imaginary part of the node's admittance over 2 pi f.
    """
    current = fundamental(t, (np.asarray(source) - np.asarray(node)) / resistance, frequency, t_start, t_stop)
    voltage = fundamental(t, node, frequency, t_start, t_stop)
    if abs(voltage) == 0:
        raise ValueError("no swing at the node")
    return (current / voltage).imag / (2 * np.pi * frequency)


def settling_pct(t, v, reference, step_time, delay, final_delay, average=5e-9):
    """Error of v at step_time + delay against its final value, in % of its span to reference.

    Both readings are averages over average seconds, so ripple at the tank's
    frequency and the comparator's kicks do not count. The final value is
    read at step_time + final_delay.
    """
    def mean(start, signal):
        grid = np.linspace(start, start + average, 200)
        return float(np.mean(value_at(t, signal, grid)))

    late = mean(step_time + final_delay - average, v)
    span = abs(mean(step_time + final_delay - average, reference) - late)
    if span == 0:
        raise ValueError("v sits on its reference")
    return 100 * abs(mean(step_time + delay - average / 2, v) - late) / span


# ------------------------------------------------------------------------------
# Threshold and search decisions
# ------------------------------------------------------------------------------

# rppd of the kit's model card: 260 ohm/sq at res typ, tc1 and tc2 about 27 C
RPPD_TYPICAL_SHEET = 260.0
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
MIDDLE_CODE = 16
DAC_BITS = 5


def threshold_ratio(sheet, temp_c):
    """The swing threshold at a corner against typ at 27 C, from its rppd body.

    The threshold is ibias in an rppd resistor, so it follows the corner's
    sheet resistance and the body's temperature coefficients.
    """
    if not sheet > 0:
        raise ValueError(f"sheet resistance {sheet} is not positive")
    rise = temp_c - 27.0
    return sheet / RPPD_TYPICAL_SHEET * (1 + RPPD_TC1 * rise + RPPD_TC2 * rise * rise)


def code_from_lines(levels, vdd):
    """DAC code from the five line levels, amp0 first."""
    if len(levels) != DAC_BITS:
        raise ValueError(f"{len(levels)} code lines, expected {DAC_BITS}")
    return sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)


def next_amp_code(code, bit, above):
    """Code after the decision on bit: cleared when the swing read above, and the next bit set."""
    if not 1 <= bit < DAC_BITS or not code >> bit & 1:
        raise ValueError(f"code {code} does not test bit {bit}")
    base = code & ~(1 << bit) if above else code
    return base | 1 << (bit - 1)


def search_steps(t, ref, lines, vdd, t_start):
    """(evaluation time, code before, code after) for each code change after t_start.

    The code is read a quarter period after each rising edge of ref. A change
    first seen after one rising edge was decided at that edge, on the
    comparator result sampled at the rising edge before, which the comparator
    evaluated from the falling edge just ahead of that.
    """
    rises = clock_edges(t, ref, vdd / 2, rising=True)
    falls = clock_edges(t, ref, vdd / 2, rising=False)
    rises = rises[rises > t_start]
    if rises.size < 3:
        raise ValueError("fewer than three clock cycles after the start")
    quarter = np.median(np.diff(rises)) / 4
    rises = rises[rises + quarter <= t[-1]]
    codes = [code_from_lines([value_at(t, line, rise + quarter)[0] for line in lines], vdd) for rise in rises]
    steps = []
    for index in range(1, len(codes)):
        if codes[index] != codes[index - 1]:
            before = falls[falls < rises[index - 1]]
            if not before.size:
                raise ValueError("no falling edge ahead of a decision")
            steps.append((float(before[-1]), codes[index - 1], codes[index]))
    return steps


def judge_search(steps, swings, reads, target, band, count=2):
    """Errors of the first count decisions of the search, and notes on each.

    A decision is read from the code change: the bit under test cleared means
    the swing read above the target. It is an error unless it agrees with the
    swing measured at its evaluation against the target, and a swing within
    band (a fraction) of the target accepts either decision. A code that does
    not follow the search from the middle code, a comparator output that
    disagrees with the decision, and a missing decision are errors too.
    """
    errors, notes = 0, []
    if len(steps) < count:
        return count - len(steps) + errors, [f"{len(steps)} decisions in the run, {count} expected"]
    code, bit = MIDDLE_CODE, DAC_BITS - 1
    for number, ((when, before, after), swing, read) in enumerate(zip(steps[:count], swings, reads), start=1):
        if before != code:
            errors += 1
            notes.append(f"decision {number}: code {before} in place of {code}")
            break
        above = after == next_amp_code(code, bit, True)
        if not above and after != next_amp_code(code, bit, False):
            errors += 1
            notes.append(f"decision {number}: code {before} to {after} is no step of the search")
            break
        if read != above:
            errors += 1
            notes.append(f"decision {number}: comparator read {'above' if read else 'below'}, "
                         f"the search took {'above' if above else 'below'}")
        margin = swing / target - 1
        if abs(margin) > band and (margin > 0) != above:
            errors += 1
            notes.append(f"decision {number}: swing {swing:.4f} V against target {target:.4f} V "
                         f"read {'above' if above else 'below'}")
        else:
            notes.append(f"decision {number}: code {before} to {after}, swing {swing:.4f} V, "
                         f"target {target:.4f} V, {100 * margin:+.2f} %")
        code, bit = after, bit - 1
    return errors, notes
