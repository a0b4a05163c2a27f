# ------------------------------------------------------------------------------
# model.py    Parameter fit of the real-number VCO model
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from manor import swing
from manor.tuning import LEVELS, frequency_at

REFERENCE_HZ = 10e9
BITS = 6
FIT_CODES = (0, 1, 2, 4, 8, 16, 31, 32, 63)
VARACTOR_CODES = (32,)
STARTUP_S = 50e-9
MARGIN_V = 0.2

FREQUENCY_NAMES = ("inductance_h", "zero_code_f", *(f"step_{bit}_f" for bit in range(BITS)), "rising_f",
                   "varactor_1_f_v", "varactor_2_f_v2", "varactor_3_f_v3", "supply_v", "startup_s")
NAMES = FREQUENCY_NAMES + swing.NAMES

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


# ------------------------------------------------------------------------------
# Tank equation
# ------------------------------------------------------------------------------

def side_capacitance(frequency_hz, inductance_h):
    """Capacitance that resonates with one coil half at a frequency, in F."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    return 1.0 / (inductance_h * (2 * math.pi * frequency_hz) ** 2)


def bank_capacitance(parameters, code):
    """Capacitance a side at mid-rail before the rising term; a set bit removes its step."""
    if not 0 <= code < 2 ** BITS or code != int(code):
        raise ValueError(f"code {code} is not a 6-bit code")
    steps = sum(parameters[f"step_{bit}_f"] for bit in range(BITS) if int(code) >> bit & 1)
    return parameters["zero_code_f"] - steps


def varactor_capacitance(parameters, vt):
    """Varactor cubic about mid-rail, held at its end values outside the fitted 0.2 V to vdd - 0.2 V."""
    reach = parameters["supply_v"] / 2 - MARGIN_V
    x = min(max(vt - parameters["supply_v"] / 2, -reach), reach)
    return x * (parameters["varactor_1_f_v"] + x * (parameters["varactor_2_f_v2"] + x * parameters["varactor_3_f_v3"]))


def frequency(parameters, code, vt, amp=swing.AMP_MIDDLE):
    """Frequency in Hz from w^2 L (C + Cr (f / 10 GHz)^2) = 1, as the SystemVerilog model takes it.

    At an amplitude code other than 16 the swing's own capacitance moves C
    by its change from the swing at amp = 16.
    """
    capacitance = bank_capacitance(parameters, code) + varactor_capacitance(parameters, vt)
    if amp != swing.AMP_MIDDLE:
        capacitance += (swing.swing_capacitance(parameters, code, tank_swing(parameters, code, amp))
                        - swing.swing_capacitance(parameters, code, tank_swing(parameters, code, swing.AMP_MIDDLE)))
    lc = parameters["inductance_h"] * capacitance
    quartic = parameters["inductance_h"] * parameters["rising_f"] / (2 * math.pi * REFERENCE_HZ) ** 2
    if lc <= 0:
        raise ValueError(f"tank capacitance at code {code}, {vt:.4f} V is not positive")
    omega_squared = 2.0 / (lc + math.sqrt(lc * lc + 4.0 * quartic))
    return math.sqrt(omega_squared) / (2 * math.pi)


def swing_capacitance_change(parameters, middle_hz, frequency_hz):
    """Capacitance a side that moves a code from middle_hz at amp = 16 to frequency_hz, rising term taken out."""
    def side(f):
        return (side_capacitance(f, parameters["inductance_h"])
                - parameters["rising_f"] * (f / REFERENCE_HZ) ** 2)
    return float(side(frequency_hz) - side(middle_hz))


def tank_swing(parameters, code, amp):
    """Peak differential swing at a band and amplitude code, vtune parked at mid-rail."""
    middle = frequency(parameters, code, parameters["supply_v"] / 2)
    return swing.steady_swing(parameters, code, middle, swing.tail_current(parameters, amp))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def merge_windows(rows):
    """Rows of (code, vtune, f_hz, swing_v) with the windows of one code at one level averaged.

    A mid-rail run reads its code in several windows at the same level.
    """
    groups = {}
    for code, level, frequency_hz, swing in rows:
        groups.setdefault((code, round(level, 4)), []).append((frequency_hz, swing))
    return [(code, level, float(np.mean([f for f, _ in found])), float(np.mean([s for _, s in found])))
            for (code, level), found in sorted(groups.items())]


def _levels(table, code, mid, count):
    if code not in table:
        raise ValueError(f"code {code} is missing from the tune table")
    levels = sorted(table[code])
    if len(levels) < count or round(mid, 4) not in levels:
        raise ValueError(f"code {code} has levels {levels}, expected {count} or more about {mid:.4f} V")
    return levels


def _solve(matrix, values, what):
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError(f"{what}: the codes and levels do not fix every parameter")
    return solution


def fit(table, inductance_h, supply_v, codes=FIT_CODES, varactor_codes=VARACTOR_CODES):
    """Model parameters from a tune table {code: {vtune: (f_hz, swing_v)}}.

    The bank and the rising term come from the codes at mid-rail, then the
    varactor cubic from every level of the varactor codes, each level taken
    against its own code's mid-rail point so that the bank's residual stays
    out of the varactor.
    """
    mid = supply_v / 2
    if not set(varactor_codes) <= set(codes):
        raise ValueError(f"varactor codes {varactor_codes} are not all fit codes")
    for code in codes:
        _levels(table, code, mid, 1)
    levels = {code: _levels(table, code, mid, LEVELS) for code in varactor_codes}
    scale = REFERENCE_HZ ** 2

    # Bank and rising term
    middle = np.array([frequency_at(table, code, mid) for code in codes])
    bits = np.array([[code >> bit & 1 for bit in range(BITS)] for code in codes], dtype=float)
    matrix = np.column_stack([np.ones(len(codes)), -bits, middle ** 2 / scale])
    solution = _solve(matrix, side_capacitance(middle, inductance_h), "bank fit")
    zero, steps, rising = solution[0], solution[1:1 + BITS], solution[-1]

    # Varactor about mid-rail
    offsets, excess = [], []
    for code in varactor_codes:
        centre = frequency_at(table, code, mid)
        base = side_capacitance(centre, inductance_h) - rising * centre ** 2 / scale
        for level in levels[code]:
            f = frequency_at(table, code, level)
            offsets.append(level - mid)
            excess.append(side_capacitance(f, inductance_h) - rising * f ** 2 / scale - base)
    offsets = np.array(offsets)
    cubic = _solve(np.column_stack([offsets, offsets ** 2, offsets ** 3]), np.array(excess), "varactor fit")

    # The slope must keep its sign over the fine range, or the model's tuning
    # gain would turn over between the fitted levels
    reach = mid - MARGIN_V
    slopes = [cubic[0] + 2 * cubic[1] * x + 3 * cubic[2] * x * x for x in (-reach, 0.0, reach)]
    if cubic[2] != 0 and abs(cubic[1] / (3 * cubic[2])) < reach:
        slopes.append(cubic[0] - cubic[1] ** 2 / (3 * cubic[2]))
    if max(slopes) >= 0:
        raise ValueError("varactor fit: capacitance does not fall with vt over the fine range")

    parameters = {"inductance_h": inductance_h, "zero_code_f": zero}
    parameters |= {f"step_{bit}_f": steps[bit] for bit in range(BITS)}
    parameters |= {"rising_f": rising, "varactor_1_f_v": cubic[0], "varactor_2_f_v2": cubic[1],
                   "varactor_3_f_v3": cubic[2], "supply_v": supply_v, "startup_s": STARTUP_S}
    return {name: float(parameters[name]) for name in FREQUENCY_NAMES}


def residuals_pct(parameters, table, codes):
    """{(code, vtune): (f_model / f_table - 1) x 100} at every level of the codes."""
    return {(code, level): 100 * (frequency(parameters, code, level) / frequency_at(table, code, level) - 1)
            for code in codes for level in sorted(table[code])}


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_parameters(path, parameters, comment):
    """One 'name value' line a parameter, after a comment line."""
    missing = [name for name in NAMES if name not in parameters]
    unknown = [name for name in parameters if name not in NAMES]
    if missing or unknown:
        raise ValueError(f"parameters missing {missing}, unknown {unknown}")
    lines = [f"# {comment}"] + [f"{name:<18} {parameters[name]: .9e}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """{name: value} of a parameter file; every name exactly once."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in NAMES or words[0] in parameters:
            raise ValueError(f"{path}:{number}: not a new parameter name and a value: {line!r}")
        value = float(words[1])
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {words[0]} is not finite")
        parameters[words[0]] = value
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return parameters


# ------------------------------------------------------------------------------
# Coil from the netlist
# ------------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def coil_inductance(netlist):
    """Inductance of one coil half in the subcircuit coil; both halves must match."""
    inside, values = False, []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "coil"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("l"):
            if len(words) < 4:
                raise ValueError(f"{netlist}: unreadable coil line {line!r}")
            values.append(spice_number(words[3]))
    if len(values) != 2 or values[0] != values[1] or values[0] <= 0:
        raise ValueError(f"{netlist}: coil halves {values}, expected two equal inductors")
    return values[0]
