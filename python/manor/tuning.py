# ------------------------------------------------------------------------------
# tuning.py    Band, gain and reach figures from a tune table
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from manor.frequency import amplitude, trapezoidal_frequency
from manor.waveform import read_wrdata

LEVELS = 5
MIN_SWING = 0.3
MAX_DROP = 0.1


def measure_windows(t, gate):
    """(start, stop) of every span where a 0/1 window signal is high."""
    t = np.asarray(t, dtype=float)
    high = np.asarray(gate, dtype=float) > 0.5
    if t.ndim != 1 or t.shape != high.shape or t.size < 2:
        raise ValueError("t and gate must be 1-D and of equal length")
    edges = np.flatnonzero(high[1:] != high[:-1])
    starts = [t[i + 1] for i in edges if not high[i]]
    stops = [t[i] for i in edges if high[i]]
    if high[0]:
        starts.insert(0, t[0])
    if high[-1]:
        stops.append(t[-1])
    if not starts:
        raise ValueError("no measure window")
    return list(zip(starts, stops))


def tune_table(rows):
    """Return {code: {vtune: (f_hz, swing_v)}} from rows of (code, vtune, f_hz, swing_v).

    vtune is rounded to 0.1 mV so that levels written by a simulator compare
    equal. A row that is not four finite numbers, a negative or fractional
    code, a frequency that is not positive or a level given twice fails.
    """
    table = {}
    for row in rows:
        values = np.asarray(row, dtype=float)
        if values.shape != (4,) or not np.all(np.isfinite(values)):
            raise ValueError(f"row {row!r} is not four finite numbers")
        code, vtune, frequency, swing = values
        if code < 0 or code != int(code):
            raise ValueError(f"code {code} is not a whole number")
        if frequency <= 0:
            raise ValueError(f"frequency {frequency} at code {int(code)} is not positive")
        level = round(vtune, 4)
        levels = table.setdefault(int(code), {})
        if level in levels:
            raise ValueError(f"code {int(code)} has level {level} V twice")
        levels[level] = (float(frequency), float(swing))
    if not table:
        raise ValueError("empty tune table")
    return table


def frequency_at(table, code, vtune):
    """Frequency of one code at one level, in Hz."""
    try:
        return table[code][round(vtune, 4)][0]
    except KeyError:
        raise ValueError(f"no frequency for code {code} at {vtune:.4f} V") from None


def kvco(table, code, mid, delta):
    """Slope in Hz/V between mid-delta and mid+delta."""
    return (frequency_at(table, code, mid + delta) - frequency_at(table, code, mid - delta)) / (2 * delta)


def reach_steps(table, code, mid, low, high):
    """Least fine range either side of mid, in steps to the neighbouring code.

    The side below is (f(mid) - f(low)) over the step down to code-1 at mid,
    the side above is (f(high) - f(mid)) over the step up to code+1. A side
    whose neighbour is not in the table is left out. A step that does not
    rise with the code fails, because the reach would then have no meaning.
    """
    centre = frequency_at(table, code, mid)
    sides = []
    for neighbour, level in ((code - 1, low), (code + 1, high)):
        if neighbour not in table:
            continue
        step = abs(frequency_at(table, neighbour, mid) - centre)
        if (frequency_at(table, neighbour, mid) - centre) * (neighbour - code) <= 0:
            raise ValueError(f"frequency does not rise from code {min(code, neighbour)} "
                             f"to {max(code, neighbour)}")
        sides.append(abs(frequency_at(table, code, level) - centre) / step)
    if not sides:
        raise ValueError(f"code {code} has no neighbouring code in the table")
    return min(sides)


def figures(table, vdd, delta=0.05, margin=0.2):
    """The tune bench's figures (GHz, MHz/V, steps, V) from a table.

    reach_steps is left out when no two neighbouring codes are in the table,
    as in a run of a single code.
    """
    mid, low, high = vdd / 2, margin, vdd - margin
    codes = sorted(table)
    gains = [kvco(table, code, mid, delta) for code in codes]
    reaches = [reach_steps(table, code, mid, low, high) for code in codes
               if code - 1 in table or code + 1 in table]
    swings = [swing for code in codes for _, swing in table[code].values()]
    result = {
        "f_low_ghz": frequency_at(table, codes[0], mid) / 1e9,
        "f_high_ghz": frequency_at(table, codes[-1], mid) / 1e9,
        "kvco_min_mhz_v": min(gains) / 1e6,
        "kvco_max_mhz_v": max(gains) / 1e6,
        "swing_v": max(swings),
    }
    if reaches:
        result["reach_steps"] = min(reaches)
    return result


def code_rows(path, code):
    """(code, vtune, f_hz, swing_v) for each measure window of one code's run file."""
    data = read_wrdata(path)
    if data.shape[1] != 4:
        raise ValueError(f"{path}: expected t, vdiff, vts, win")
    t, vdiff, vts, gate = data.T
    rows = []
    for start, stop in measure_windows(t, gate):
        inside = (t >= start) & (t <= stop)
        level = float(np.median(vts[inside]))
        rows.append((code, level, trapezoidal_frequency(t, vdiff, start, stop),
                     amplitude(t, vdiff, start, stop)))
    if len(rows) != LEVELS:
        raise ValueError(f"{path}: {len(rows)} measure windows, expected {LEVELS}")
    check_sustained(code, [swing for _, _, _, swing in rows])
    return rows


def check_sustained(code, swings):
    """Fail a code whose oscillation dies: a ring read after its kick gives the tank's own resonance."""
    last, before = swings[-1], swings[-2]
    if last < MIN_SWING:
        raise ValueError(f"code {code}: last window's swing {last:.3f} V is under {MIN_SWING} V")
    if last < (1 - MAX_DROP) * before:
        raise ValueError(f"code {code}: swing falls from {before:.3f} V to {last:.3f} V "
                         f"in the last window, more than {MAX_DROP:.0%}")


def read_runs(folder, codes):
    """Rows of every code's run file in a folder; each code of codes must have one."""
    files = {}
    for path in Path(folder).glob("tune_code*.dat"):
        match = re.fullmatch(r"tune_code(\d+)\.dat", path.name)
        if match:
            files[int(match.group(1))] = path
    if sorted(files) != sorted(codes):
        raise ValueError(f"run files for codes {sorted(files)}, expected {sorted(codes)}")
    return [row for code in sorted(files) for row in code_rows(files[code], code)]


def supply_from_levels(rows):
    """vdd, from the middle of the five tune levels, which is mid-rail."""
    levels = sorted({round(level, 4) for _, level, _, _ in rows})
    if len(levels) != LEVELS:
        raise ValueError(f"expected {LEVELS} tune levels, found {levels}")
    return 2 * levels[LEVELS // 2]
