# ------------------------------------------------------------------------------
# swing.py    Tank swing against band and amplitude code
# ------------------------------------------------------------------------------

import math

import numpy as np

from manor.frequency import amplitude, trapezoidal_frequency
from manor.tuning import measure_windows
from manor.waveform import read_wrdata

BAND_BITS = 6
BAND_TOP = 2 ** BAND_BITS - 1
AMP_BITS = 5
AMP_CODES = 2 ** AMP_BITS
AMP_MIDDLE = 16
AMP_TOP = AMP_CODES - 1
REFERENCE_HZ = 10e9

# The pair's gm is given at 1 mA of tail current and scales as its square root
GM_REFERENCE_A = 1e-3

# Target of the amplitude search and the steady swing it must give
TARGET_SWING_V = 1.0
SWING_LOW_V = 0.88
SWING_HIGH_V = 1.15

TAIL_NAMES = ("tail_fixed_a", *(f"tail_bit_{bit}_a" for bit in range(AMP_BITS)), "tail_bend_a")
LOSS_NAMES = ("coil_loss_a_v", "on_loss_a_v", "off_loss_a_v", "fixed_loss_a_v", "pair_gm_a_v", "pair_loss_a_v3")
SHIFT_NAMES = ("shift_on_f_v", "shift_on_f_v2", "shift_off_f_v", "shift_off_f_v2")
NAMES = TAIL_NAMES + LOSS_NAMES + SHIFT_NAMES + ("target_swing_v",)


def _amp_code(amp):
    if amp != int(amp) or not 0 <= amp < AMP_CODES:
        raise ValueError(f"amplitude code {amp} is not a 5-bit code")
    return int(amp)


def _band_code(band):
    if band != int(band) or not 0 <= band <= BAND_TOP:
        raise ValueError(f"band code {band} is not a 6-bit code")
    return int(band)


# ------------------------------------------------------------------------------
# Tail DAC
# ------------------------------------------------------------------------------

def fit_tail(currents):
    """Fixed part, five bit weights and a bend in the code's square, in A, from the tail current of every code.

    A weight that is not positive, or a code more than 2 % off the fitted sum,
    fails, because the DAC would then not be a binary one.
    """
    if sorted(currents) != list(range(AMP_CODES)):
        raise ValueError(f"tail currents for codes {sorted(currents)}, expected 0 to {AMP_TOP}")
    values = np.array([currents[code] for code in range(AMP_CODES)], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a tail current is not a positive finite number")
    # The tail's output falls off as the line current rises, a term in the code's square
    codes = np.arange(AMP_CODES)
    matrix = np.column_stack([np.ones(AMP_CODES)] + [codes >> bit & 1 for bit in range(AMP_BITS)] + [codes ** 2])
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    if np.any(solution[:-1] <= 0):
        raise ValueError(f"tail fit {solution} has a weight that is not positive")
    worst = float(np.max(np.abs(matrix @ solution / values - 1)))
    if worst > 0.02:
        raise ValueError(f"tail currents miss a binary DAC by {100 * worst:.1f} %")
    return dict(zip(TAIL_NAMES, map(float, solution)))


def tail_current(parameters, amp):
    amp = _amp_code(amp)
    return (parameters["tail_fixed_a"] + parameters["tail_bend_a"] * amp * amp
            + sum(parameters[f"tail_bit_{bit}_a"] for bit in range(AMP_BITS) if amp >> bit & 1))


# ------------------------------------------------------------------------------
# Swing equations
# ------------------------------------------------------------------------------

def tank_conductance(parameters, band, frequency_hz):
    """Effective loss of the tank at a band code, in S.

    The coil's series loss falls as 1/f^2 and the loss of each bank unit
    rises as f^2, on or off. band counts the units that are switched off.
    """
    band = _band_code(band)
    f = frequency_hz / REFERENCE_HZ
    return (parameters["coil_loss_a_v"] / f ** 2 + parameters["fixed_loss_a_v"]
            + (parameters["on_loss_a_v"] * (BAND_TOP - band) + parameters["off_loss_a_v"] * band) / BAND_TOP * f ** 2)


def steady_swing(parameters, band, frequency_hz, current_a):
    """Peak differential swing in V, 0 below the start-up limit.

    The swing V balances the tank's loss G plus the pair's own triode loss
    lambda V^2 against the tail current, V (G + lambda V^2) = I sqrt(1 - G / gm)
    with gm = gm1 sqrt(I / 1 mA). Far above the start-up limit V is I / G, the
    current-limited swing, and it falls to 0 as gm comes down to G.
    """
    if not current_a > 0:
        raise ValueError(f"tail current {current_a} is not positive")
    loss = tank_conductance(parameters, band, frequency_hz)
    gm = parameters["pair_gm_a_v"] * math.sqrt(current_a / GM_REFERENCE_A)
    if loss <= 0:
        raise ValueError(f"tank loss at band code {band} is not positive")
    if gm <= loss:
        return 0.0
    drive = current_a * math.sqrt(1 - loss / gm)
    triode = parameters["pair_loss_a_v3"]

    # The left side rises with V whenever triode >= 0; a negative fit is
    # refused by the fit itself
    low, high = 0.0, drive / loss
    for _ in range(80):
        middle = (low + high) / 2
        if middle * (loss + triode * middle * middle) < drive:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def swing_capacitance(parameters, band, swing_v):
    """Capacitance a side that the swing adds, quadratic in the swing, on and off units apart."""
    band = _band_code(band)
    on = (BAND_TOP - band) / BAND_TOP
    off = band / BAND_TOP
    return (on * swing_v * (parameters["shift_on_f_v"] + parameters["shift_on_f_v2"] * swing_v)
            + off * swing_v * (parameters["shift_off_f_v"] + parameters["shift_off_f_v2"] * swing_v))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def _residuals(vector, points, tail):
    parameters = tail | dict(zip(LOSS_NAMES, vector))
    return np.array([steady_swing(parameters, band, f, tail_current(tail, amp)) / swing - 1
                     for band, amp, f, swing in points])


def _levenberg_marquardt(vector, points, tail, iterations=400):
    residual = _residuals(vector, points, tail)
    cost, damping = residual @ residual, 1e-3
    for _ in range(iterations):
        jacobian = np.empty((residual.size, vector.size))
        for index in range(vector.size):
            shifted = vector.copy()
            step = 1e-6 * max(abs(vector[index]), 1e-9)
            shifted[index] += step
            jacobian[:, index] = (_residuals(shifted, points, tail) - residual) / step
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ residual
        while True:
            trial = vector + np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            try:
                trial_residual = _residuals(trial, points, tail)
                trial_cost = trial_residual @ trial_residual
            except ValueError:
                trial_cost = math.inf
            if math.isfinite(trial_cost) and trial_cost < cost:
                improvement = cost - trial_cost
                vector, residual, cost = trial, trial_residual, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e10:
                return vector, cost
        if improvement < 1e-14 * max(cost, 1e-30):
            break
    return vector, cost


def fit_swing(points, tail):
    """Loss parameters {name: value} from points (band, amp, f_hz, swing_v) that oscillate.

    f_hz is the model's mid-rail frequency of the band code at amp = 16, so
    that the fitted losses follow the model's own band. The first guess is
    the current-limited swing of every point, I / V, fitted linearly.
    """
    points = [(int(band), int(amp), float(f), float(swing)) for band, amp, f, swing in points]
    if len(points) < len(LOSS_NAMES) + 2:
        raise ValueError(f"{len(points)} swing points, at least {len(LOSS_NAMES) + 2} needed")
    for band, amp, f, swing in points:
        _band_code(band), _amp_code(amp)
        if not (f > 0 and swing > 0 and math.isfinite(f) and math.isfinite(swing)):
            raise ValueError(f"point at band {band}, amp {amp} has f {f} and swing {swing}")

    rows, loss = [], []
    for band, amp, f, swing in points:
        scale = f / REFERENCE_HZ
        rows.append([1 / scale ** 2, (BAND_TOP - band) / BAND_TOP * scale ** 2, band / BAND_TOP * scale ** 2, 1])
        loss.append(tail_current(tail, amp) / swing)
    linear, *_ = np.linalg.lstsq(np.array(rows), np.array(loss), rcond=None)

    # gm is started at a few times the largest loss at the middle code's
    # current, and the best of three starts is kept
    middle = math.sqrt(tail_current(tail, AMP_MIDDLE) / GM_REFERENCE_A)
    best = None
    for margin in (2.0, 4.0, 8.0):
        start = np.array([*linear, margin * max(loss) / middle, 0.0])
        try:
            vector, cost = _levenberg_marquardt(start, points, tail)
        except ValueError:
            continue
        if best is None or cost < best[1]:
            best = (vector, cost)
    if best is None:
        raise ValueError("swing fit: no start converged")
    parameters = dict(zip(LOSS_NAMES, map(float, best[0])))
    if parameters["pair_gm_a_v"] <= 0 or parameters["pair_loss_a_v3"] < 0:
        raise ValueError(f"swing fit gives gm {parameters['pair_gm_a_v']:.4g} S at 1 mA and "
                         f"lambda {parameters['pair_loss_a_v3']:.4g} S/V^2, which must be positive")
    return parameters


def fit_shift(points):
    """Swing capacitance coefficients from points (band, swing_v, swing16_v, delta_c_f).

    delta_c_f is the capacitance a side that a point's frequency asks for
    over that of the same band code at amp = 16, with the model's rising
    term taken out.
    """
    rows, values = [], []
    for band, swing, middle_swing, delta in points:
        on, off = (BAND_TOP - band) / BAND_TOP, band / BAND_TOP
        rows.append([on * (swing - middle_swing), on * (swing ** 2 - middle_swing ** 2),
                     off * (swing - middle_swing), off * (swing ** 2 - middle_swing ** 2)])
        values.append(delta)
    if len(rows) < len(SHIFT_NAMES):
        raise ValueError(f"{len(rows)} shift points, at least {len(SHIFT_NAMES)} needed")
    matrix = np.array(rows)
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    if rank < len(SHIFT_NAMES):
        raise ValueError("shift fit: the points do not fix every coefficient")
    return dict(zip(SHIFT_NAMES, map(float, solution)))


# ------------------------------------------------------------------------------
# Runs and figures
# ------------------------------------------------------------------------------

# A run whose swing falls by more than this over its windows is dying out
# below the start-up limit, and one that rises by more has not settled
SETTLED = 0.005


def read_swing_run(path):
    """(f_hz, swing_v, sustained) of a swing run: the mean over its windows.

    A run that dies out gives sustained False. A run still rising at its last
    window, or one with fewer than two windows, fails.
    """
    data = read_wrdata(path)
    if data.ndim != 2 or data.shape[1] != 4:
        raise ValueError(f"{path}: expected t, vdiff, vts, win")
    t, vdiff, _, gate = data.T
    windows = measure_windows(t, gate)
    if len(windows) < 2:
        raise ValueError(f"{path}: {len(windows)} measure windows, at least 2 needed")
    levels = [amplitude(t, vdiff, start, stop) for start, stop in windows]
    if levels[-1] > (1 + SETTLED) * levels[0]:
        raise ValueError(f"{path}: swing still rises from {levels[0]:.4f} to {levels[-1]:.4f} V")
    if levels[-1] < (1 - SETTLED) * levels[0]:
        return math.nan, float(levels[-1]), False
    frequencies = [trapezoidal_frequency(t, vdiff, start, stop) for start, stop in windows]
    return float(np.mean(frequencies)), float(np.mean(levels)), True


def held_out_error_pct(points):
    """Greatest |model / transistor - 1| x 100 over {point: (model_v, transistor_v)}.

    A point that does not oscillate on transistors (0 V) counts 100 % unless
    the model has no swing there either.
    """
    errors = []
    for point, (predicted, measured) in points.items():
        if not (math.isfinite(predicted) and math.isfinite(measured)) or predicted < 0 or measured < 0:
            raise ValueError(f"swing at {point}: model {predicted}, transistors {measured}")
        if measured == 0:
            errors.append(0.0 if predicted == 0 else 100.0)
        else:
            errors.append(abs(predicted / measured - 1) * 100)
    if not errors:
        raise ValueError("no held-out swing points")
    return max(errors)


def landing_error(amp, landing_v, top_v, target_v):
    """True when a search's landing breaks the steady-swing rule.

    Where the DAC's top code reaches the target, the swing must lie from
    SWING_LOW_V to SWING_HIGH_V. Elsewhere the search must end on the top code.
    """
    if top_v > target_v:
        return not SWING_LOW_V <= landing_v <= SWING_HIGH_V
    return _amp_code(amp) != AMP_TOP
