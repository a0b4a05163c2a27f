# ------------------------------------------------------------------------------
# calibration.py    Figures of the cal bench from its Icarus run
# ------------------------------------------------------------------------------

import math
import re

from manor import swing
from manor.model import MARGIN_V
from manor.tuning import LEVELS

TARGETS_GHZ = (9.5, 9.9, 10.36, 10.6, 11.4, 11.8)
HELD_OUT_CODES = (11, 37, 54)
CODES = 64
MIDDLE_CODE = 32

# One held-out code visits mid-rail +/- 0.25 V in place of +/- 50 mV, levels
# that the fit never reads, and the model's table holds both sets
HELD_OUT_DELTA_V = 0.25
LEVELS_CODE = 37
MODEL_LEVELS = LEVELS + 2

COLUMNS = ("target_ghz", "target_word", "landing_code", "best_code", "f_code32_ghz", "f_landing_ghz",
           "error_before_mhz", "error_after_mhz", "fine_low_ghz", "fine_high_ghz", "time_us")
# The model's frequency of every code at 0.2 V, mid-rail and vdd - 0.2 V (model_table.csv)
MODEL_COLUMNS = ("code", "f_low_ghz", "f_mid_ghz", "f_high_ghz")

SIMULATOR_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                             r"Unable to open input file|no such command")

RESULT = re.compile(r"calibration target (\d+) band (\d+) time_ns (\S+)")
TIMEOUT = re.compile(r"timeout target (\d+) cycles (\d+)")
ENTRY = re.compile(r"model code (\d+) vt (\S+) frequency (\S+)")
END = "end of table"

AMPLITUDE_RESULT = re.compile(r"amplitude calibration target (\d+) band (\d+) amp (\d+) time_ns (\S+) "
                              r"f_low (\S+) f_mid (\S+) f_high (\S+) swing (\S+) "
                              r"landing (\d+) count (\d+) step (\d+) best (\d+)")
SEARCH = re.compile(r"amplitude search band (\d+) amp (\d+) swing (\S+) top_swing (\S+) target (\S+) "
                    r"time_ns (\S+)")
SEARCH_TIMEOUT = re.compile(r"timeout band (\d+) cycles (\d+)")
SEARCHES_END = "end of searches"


def target_word(ghz):
    """Target count, the frequency over 10 MHz."""
    return round(ghz * 100)


def simulator_errors(text):
    """Lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.splitlines() if SIMULATOR_ERROR.search(line)]


def worst(values):
    """Largest of the values; an empty list or a value that is not finite fails."""
    values = [float(value) for value in values]
    if not values or not all(map(math.isfinite, values)):
        raise ValueError(f"no worst among {values}")
    return max(values)


# ------------------------------------------------------------------------------
# Testbench output
# ------------------------------------------------------------------------------

def _parse(pattern, line):
    match = pattern.fullmatch(line)
    if not match:
        raise ValueError(f"garbled testbench line: {line!r}")
    return match.groups()


def read_testbench(text):
    """({target word: (band, time_ns)}, {code: {vt: f_hz}}) from the testbench's output.

    Every target of TARGETS_GHZ must have finished exactly once, and the table
    must hold every code at the seven levels of MODEL_LEVELS and end with its
    end line.
    """
    landings, table, ended = {}, {}, False
    for line in map(str.strip, text.splitlines()):
        if line.startswith("timeout target"):
            word, cycles = _parse(TIMEOUT, line)
            raise ValueError(f"target {word} did not finish within {cycles} reference cycles")
        if line.startswith("calibration"):
            word, band, time = _parse(RESULT, line)
            if int(word) in landings:
                raise ValueError(f"target {word} reported twice")
            landings[int(word)] = (int(band), float(time))
        elif line.startswith("model"):
            code, level, value = _parse(ENTRY, line)
            levels = table.setdefault(int(code), {})
            if round(float(level), 4) in levels:
                raise ValueError(f"code {code} at {level} V reported twice")
            levels[round(float(level), 4)] = float(value)
        elif line == END:
            ended = True

    words = sorted(target_word(ghz) for ghz in TARGETS_GHZ)
    if sorted(landings) != words:
        raise ValueError(f"targets {sorted(landings)} finished, expected {words}")
    if not ended:
        raise ValueError("the model table has no end line")
    if sorted(table) != list(range(CODES)) or any(len(levels) != MODEL_LEVELS for levels in table.values()):
        raise ValueError(f"the model table must hold codes 0 to {CODES - 1} at {MODEL_LEVELS} levels each")
    values = [band for band, _ in landings.values()] + [time for _, time in landings.values()]
    values += [f for levels in table.values() for f in levels.values()]
    if not all(map(math.isfinite, values)) or min(f for levels in table.values() for f in levels.values()) <= 0:
        raise ValueError("a testbench value is not a positive finite number")
    return landings, table


def _finite(values, what):
    if not all(map(math.isfinite, values)) or min(values) < 0:
        raise ValueError(f"{what}: a value is not a finite number of 0 or more")


def recount_code(landing, target, count, step):
    """Code after the recount: landing + round((target - count) / step), staying on a tie.

    The code moves one step at a time and stops at 0 and 63. A step of 0
    (div64 stopped) leaves the landing code.
    """
    code, offset = landing, target - count
    while step > 0 and 2 * offset > step and code < CODES - 1:
        code, offset = code + 1, offset - step
    while step > 0 and 2 * offset < -step and code > 0:
        code, offset = code - 1, offset + step
    return code


def read_amplitude_calibrations(text):
    """{target word: row} of the amplitude-mode calibrations; every target exactly once.

    Each landing must follow the recount rule from the band search's landing
    code, the recount's count and the band step.
    """
    landings = {}
    for line in map(str.strip, text.splitlines()):
        if not line.startswith("amplitude calibration"):
            continue
        word, band, amp, *values = _parse(AMPLITUDE_RESULT, line)
        values, (landing, count, step, best) = values[:5], map(int, values[5:])
        if int(word) in landings:
            raise ValueError(f"amplitude-mode target {word} reported twice")
        values = [float(value) for value in values]
        _finite(values, f"amplitude-mode target {word}")
        if int(band) != recount_code(landing, int(word), count, step):
            raise ValueError(f"amplitude-mode target {word} ended at code {band}, the recount from code "
                             f"{landing} at count {count} and step {step} gives "
                             f"{recount_code(landing, int(word), count, step)}")
        landings[int(word)] = dict(zip(("band", "amp", "time_ns", "f_low", "f_mid", "f_high", "swing"),
                                       [int(band), int(amp), *values]))
        landings[int(word)] |= {"landing": landing, "count": count, "step": step, "best": best}
    words = sorted(target_word(ghz) for ghz in TARGETS_GHZ)
    if sorted(landings) != words:
        raise ValueError(f"amplitude-mode targets {sorted(landings)} finished, expected {words}")
    return landings


def read_amplitude_searches(text):
    """{band: (amp, swing_v, top_swing_v, target_v, time_ns)} of the search alone at every band code."""
    searches, ended = {}, False
    for line in map(str.strip, text.splitlines()):
        if line.startswith("timeout band"):
            band, cycles = _parse(SEARCH_TIMEOUT, line)
            raise ValueError(f"the amplitude search at band code {band} did not finish within {cycles} cycles")
        if line.startswith("amplitude search"):
            band, amp, *values = _parse(SEARCH, line)
            if int(band) in searches:
                raise ValueError(f"band code {band} searched twice")
            values = [float(value) for value in values]
            _finite(values, f"amplitude search at band code {band}")
            searches[int(band)] = (int(amp), *values)
        elif line == SEARCHES_END:
            ended = True
    if not ended:
        raise ValueError("the amplitude searches have no end line")
    if sorted(searches) != list(range(CODES)):
        raise ValueError(f"amplitude searches at band codes {sorted(searches)}, expected 0 to {CODES - 1}")
    return searches


def model_at(table, code, vt):
    try:
        return table[code][round(vt, 4)]
    except KeyError:
        raise ValueError(f"the model table has no code {code} at {vt:.4f} V") from None


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def nearest_code(table, target_hz, mid):
    """Code whose mid-rail frequency lies nearest the target; a tie keeps the lower code."""
    return min(sorted(table), key=lambda code: abs(model_at(table, code, mid) - target_hz))


def target_rows(landings, table, supply_v):
    """One row of COLUMNS a target, in the order of TARGETS_GHZ."""
    mid, low, high = supply_v / 2, MARGIN_V, supply_v - MARGIN_V
    rows = []
    for ghz in TARGETS_GHZ:
        word = target_word(ghz)
        band, time_ns = landings[word]
        target_hz = word * 10e6
        ends = sorted((model_at(table, band, low), model_at(table, band, high)))
        before, after = model_at(table, MIDDLE_CODE, mid), model_at(table, band, mid)
        rows.append({
            "target_ghz": target_hz / 1e9, "target_word": word, "landing_code": band,
            "best_code": nearest_code(table, target_hz, mid),
            "f_code32_ghz": before / 1e9, "f_landing_ghz": after / 1e9,
            "error_before_mhz": abs(before - target_hz) / 1e6, "error_after_mhz": abs(after - target_hz) / 1e6,
            "fine_low_ghz": ends[0] / 1e9, "fine_high_ghz": ends[1] / 1e9, "time_us": time_ns / 1e3,
        })
    return rows


def agreement_pct(model, transistors, codes):
    """Greatest |f_model / f_transistor - 1| x 100 over every level of the codes in the transistor table."""
    errors = []
    for code in codes:
        if code not in transistors:
            raise ValueError(f"code {code} is missing from the transistor table")
        for level, (f, _) in transistors[code].items():
            errors.append(abs(model_at(model, code, level) / f - 1) * 100)
    return worst(errors)


def figures(rows, model, transistors, fit_codes):
    """The cal bench's figures from the target rows and the two frequency tables."""
    return {
        "code_error": worst(abs(row["landing_code"] - row["best_code"]) for row in rows),
        "time_us": worst(row["time_us"] for row in rows),
        "contain_misses": sum(not row["fine_low_ghz"] <= row["target_ghz"] <= row["fine_high_ghz"] for row in rows),
        "model_error_pct": agreement_pct(model, transistors, HELD_OUT_CODES),
        "error_before_mhz": worst(row["error_before_mhz"] for row in rows),
        "error_after_mhz": worst(row["error_after_mhz"] for row in rows),
        "fit_residual_pct": agreement_pct(model, transistors, fit_codes),
    }


def amplitude_rows(landings, table, supply_v):
    """One row of COLUMNS a target in amplitude mode.

    The fine range and the best code are taken at the landing amplitude code.
    """
    mid = supply_v / 2
    rows = []
    for ghz in TARGETS_GHZ:
        word = target_word(ghz)
        landing = landings[word]
        target_hz = word * 10e6
        ends = sorted((landing["f_low"], landing["f_high"]))
        before = model_at(table, MIDDLE_CODE, mid)
        rows.append({
            "target_ghz": target_hz / 1e9, "target_word": word, "landing_code": landing["band"],
            "best_code": landing["best"],
            "f_code32_ghz": before / 1e9, "f_landing_ghz": landing["f_mid"] / 1e9,
            "error_before_mhz": abs(before - target_hz) / 1e6,
            "error_after_mhz": abs(landing["f_mid"] - target_hz) / 1e6,
            "fine_low_ghz": ends[0] / 1e9, "fine_high_ghz": ends[1] / 1e9, "time_us": landing["time_ns"] / 1e3,
            "amp": landing["amp"], "swing_v": landing["swing"],
        })
    return rows


def amplitude_figures(rows, searches):
    """The amplitude mode's figures from its target rows and the searches at every band code."""
    landing = [level for _, level, _, _, _ in searches.values()]
    return {
        "amp_code_error": worst(abs(row["landing_code"] - row["best_code"]) for row in rows),
        "amp_time_us": worst(row["time_us"] for row in rows),
        "amp_contain_misses": sum(not row["fine_low_ghz"] <= row["target_ghz"] <= row["fine_high_ghz"]
                                  for row in rows),
        "swing_errors": sum(swing.landing_error(amp, level, top, target)
                            for amp, level, top, target, _ in searches.values()),
        "swing_landing_min_v": min(landing),
        "swing_landing_max_v": worst(landing),
        "amp_search_time_us": worst(time / 1e3 for *_, time in searches.values()),
    }
