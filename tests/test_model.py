# ------------------------------------------------------------------------------
# test_model.py    Tests of the model fit and the SystemVerilog model
# ------------------------------------------------------------------------------

import math
import subprocess

import numpy as np
import pytest

from conftest import ROOT, require_tool
from manor import calibration, model, swing
from manor.logic import compile_testbench
from manor.tuning import tune_table

LEVELS = (0.2, 0.55, 0.6, 0.65, 1.0)

# Unequal steps and a varactor with all three terms, so that a swapped bit or
# term shows
KNOWN = {
    "inductance_h":    0.25e-9,
    "zero_code_f":     1.08e-12,
    "step_0_f":        10.1e-15,
    "step_1_f":        20.6e-15,
    "step_2_f":        40.3e-15,
    "step_3_f":        81.9e-15,
    "step_4_f":        163.0e-15,
    "step_5_f":        328.0e-15,
    "rising_f":        0.18e-12,
    "varactor_1_f_v":  -43e-15,
    "varactor_2_f_v2": 6e-15,
    "varactor_3_f_v3": 31e-15,
    "supply_v":        1.2,
    "startup_s":       50e-9,
}

# Swing, tail DAC and swing capacitance with unequal terms, and a target that
# the top code reaches from about code 30 up
SWING = {
    "tail_fixed_a":    1.76e-3,
    "tail_bit_0_a":    0.099e-3,
    "tail_bit_1_a":    0.203e-3,
    "tail_bit_2_a":    0.391e-3,
    "tail_bit_3_a":    0.797e-3,
    "tail_bit_4_a":    1.581e-3,
    "tail_bend_a":     -0.24e-6,
    "coil_loss_a_v":     2.2e-3,
    "on_loss_a_v":       3.1e-3,
    "off_loss_a_v":      1.2e-3,
    "fixed_loss_a_v":    -1.1e-3,
    "pair_gm_a_v":     3.8e-3,
    "pair_loss_a_v3":  0.6e-3,
    "shift_on_f_v":    -2.2e-13,
    "shift_on_f_v2":   1.6e-13,
    "shift_off_f_v":   -0.8e-13,
    "shift_off_f_v2":  0.7e-13,
    "target_swing_v":  1.0,
}
ALL = KNOWN | SWING


def synthetic_rows(parameters, codes):
    return [(code, level, model.frequency(parameters, code, level), 0.8) for code in codes for level in LEVELS]


def run_model(tmp_path, parameters_path):
    """Compile the cal testbench and run it on a parameter file; returns (exit code, output)."""
    require_tool("iverilog")
    image = tmp_path / "cal_tb.vvp"
    sources = [ROOT / "rtl" / name for name in ("manor_logic.sv", "manor_cal.sv", "manor_amp.sv")]
    sources += [ROOT / "model" / "manor_vco.sv", ROOT / "benches" / "cal_tb.sv"]
    compile_testbench(sources, image, [ROOT / "benches"])
    done = subprocess.run(["vvp", "-n", str(image), f"+vco_parameters={parameters_path}"],
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def damaged_parameters(tmp_path, change):
    """The known set with step_3_f left out, an unknown name added or rising_f given twice."""
    path = tmp_path / "bad.params"
    model.write_parameters(path, ALL, "known set")
    lines = path.read_text().splitlines()
    if change == "missing":
        lines = [line for line in lines if not line.startswith("step_3_f")]
    elif change == "unknown":
        lines.append("step_6_f 1e-15")
    else:
        lines.append("rising_f 1e-13")
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Tank equation
# ------------------------------------------------------------------------------

def test_frequency_without_rising_term():
    parameters = KNOWN | {"rising_f": 0.0}
    side = 1.08e-12 - 328.0e-15 - 10.1e-15
    expected = 1 / (2 * math.pi * math.sqrt(0.25e-9 * side))
    assert model.frequency(parameters, 33, 0.6) == pytest.approx(expected, rel=1e-12)


def test_frequency_solves_the_equation():
    f = model.frequency(KNOWN, 5, 0.9)
    x = 0.9 - 0.6
    side = 1.08e-12 - 10.1e-15 - 40.3e-15 + x * (-43e-15 + x * (6e-15 + x * 31e-15))
    omega = 2 * math.pi * f
    assert omega ** 2 * 0.25e-9 * (side + 0.18e-12 * (f / 10e9) ** 2) == pytest.approx(1.0, rel=1e-12)


def test_frequency_direction():
    assert model.frequency(KNOWN, 63, 0.6) > model.frequency(KNOWN, 0, 0.6)
    # A negative first varactor term raises the frequency with vt
    assert model.frequency(KNOWN, 20, 1.0) > model.frequency(KNOWN, 20, 0.2)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_fit_recovers_parameters():
    table = tune_table(synthetic_rows(KNOWN, model.FIT_CODES))
    fitted = model.fit(table, 0.25e-9, 1.2)
    assert list(fitted) == list(model.FREQUENCY_NAMES)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-21), name


def test_fit_residual_of_exact_table_is_zero():
    table = tune_table(synthetic_rows(KNOWN, model.FIT_CODES))
    errors = model.residuals_pct(model.fit(table, 0.25e-9, 1.2), table, model.FIT_CODES)
    assert len(errors) == len(model.FIT_CODES) * len(LEVELS)
    assert max(map(abs, errors.values())) < 1e-8


def test_fit_missing_code_fails():
    codes = [code for code in model.FIT_CODES if code != 16]
    with pytest.raises(ValueError, match="code 16"):
        model.fit(tune_table(synthetic_rows(KNOWN, codes)), 0.25e-9, 1.2)


def test_fit_missing_level_fails():
    # The varactor code needs every tune level, the other fit codes mid-rail
    rows = [row for row in synthetic_rows(KNOWN, model.FIT_CODES) if not (row[0] == 32 and row[1] == 0.65)]
    with pytest.raises(ValueError, match="code 32 has levels"):
        model.fit(tune_table(rows), 0.25e-9, 1.2)
    rows = [row for row in synthetic_rows(KNOWN, model.FIT_CODES) if not (row[0] == 4 and row[1] == 0.6)]
    with pytest.raises(ValueError, match="code 4 has levels"):
        model.fit(tune_table(rows), 0.25e-9, 1.2)


def test_fit_from_mid_rail_runs():
    # Fit codes other than the varactor code read at mid-rail alone
    rows = [row for row in synthetic_rows(KNOWN, model.FIT_CODES)
            if row[0] in model.VARACTOR_CODES or row[1] == 0.6]
    fitted = model.fit(tune_table(rows), 0.25e-9, 1.2)
    for name in ("zero_code_f", "step_4_f", "rising_f", "varactor_1_f_v", "varactor_3_f_v3"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6)


def test_merge_windows_averages_one_level():
    rows = [(4, 0.6, 10.0e9, 0.8), (4, 0.6, 10.2e9, 1.0), (4, 0.60001, 10.1e9, 0.9), (5, 0.6, 11.0e9, 0.7)]
    merged = model.merge_windows(rows)
    assert merged == [(4, 0.6, pytest.approx(10.1e9), pytest.approx(0.9)), (5, 0.6, 11.0e9, 0.7)]


def test_fit_garbled_table_fails(cases):
    with open(cases / "model_garbled.csv") as handle:
        rows = [line.split(",") for line in handle.read().splitlines()[1:]]
    with pytest.raises(ValueError):
        model.fit(tune_table(rows), 0.25e-9, 1.2)


# ------------------------------------------------------------------------------
# Parameter file and coil
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "known.params"
    model.write_parameters(path, ALL, "known set")
    assert model.read_parameters(path) == pytest.approx(ALL, rel=1e-9)


def test_parameter_file_needs_the_swing(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        model.write_parameters(tmp_path / "short.params", KNOWN, "frequency alone")


@pytest.mark.parametrize("change", ["missing", "unknown", "twice"])
def test_parameter_file_faults_in_python(tmp_path, change):
    path = damaged_parameters(tmp_path, change)
    with pytest.raises(ValueError):
        model.read_parameters(path)


def test_coil_inductance(cases):
    assert model.coil_inductance(cases / "model_coil.spice") == pytest.approx(0.25e-9, rel=1e-12)


def test_coil_unequal_halves_fail(tmp_path, cases):
    path = tmp_path / "coil.spice"
    path.write_text((cases / "model_coil.spice").read_text().replace("Ln   outn  mn   0.25n", "Ln   outn  mn   0.5n"))
    with pytest.raises(ValueError, match="equal"):
        model.coil_inductance(path)


def test_coil_missing_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bias a b\nR1 a b 1k\n.ends bias\n")
    with pytest.raises(ValueError):
        model.coil_inductance(path)


@pytest.mark.parametrize("text, value", [("0.25n", 0.25e-9), ("2.5e-10", 2.5e-10), ("1meg", 1e6), ("3m", 3e-3)])
def test_spice_number(text, value):
    assert model.spice_number(text) == pytest.approx(value, rel=1e-12)


# ------------------------------------------------------------------------------
# SystemVerilog model
# ------------------------------------------------------------------------------

def test_model_matches_python(tmp_path):
    path = tmp_path / "known.params"
    model.write_parameters(path, ALL, "known set")
    code, output = run_model(tmp_path, path)
    assert code == 0, output[-3000:]
    _, table = calibration.read_testbench(output)
    for index in range(64):
        for level in LEVELS:
            expected = model.frequency(ALL, index, level)
            assert calibration.model_at(table, index, level) == pytest.approx(expected, rel=1e-8)

    # Swing and the amplitude-mode frequency at the codes that the searches land on
    searches = calibration.read_amplitude_searches(output)
    for band, (amp, level, top, target, _) in searches.items():
        assert level == pytest.approx(model.tank_swing(ALL, band, amp), rel=1e-5)
        assert top == pytest.approx(model.tank_swing(ALL, band, 31), rel=1e-5)
        assert target == 1.0
    for word, landing in calibration.read_amplitude_calibrations(output).items():
        assert landing["f_mid"] == pytest.approx(model.frequency(ALL, landing["band"], 0.6, landing["amp"]),
                                                 rel=1e-8)


def test_frequency_moves_with_the_swing():
    # amp = 16 is the fitted frequency itself, other codes add the swing's capacitance
    assert model.frequency(ALL, 20, 0.6, 16) == model.frequency(KNOWN, 20, 0.6)
    change = (swing.swing_capacitance(ALL, 20, model.tank_swing(ALL, 20, 31))
              - swing.swing_capacitance(ALL, 20, model.tank_swing(ALL, 20, 16)))
    side = model.bank_capacitance(ALL, 20) + change
    f = model.frequency(ALL, 20, 0.6, 31)
    omega = 2 * math.pi * f
    assert omega ** 2 * 0.25e-9 * (side + 0.18e-12 * (f / 10e9) ** 2) == pytest.approx(1.0, rel=1e-12)
    assert change != 0


def test_swing_capacitance_change_known():
    # A code read 1 % low at amp 31 asks for about 2 % more capacitance a side
    middle = model.frequency(KNOWN, 40, 0.6)
    change = model.swing_capacitance_change(KNOWN, middle, 0.99 * middle)
    side = model.side_capacitance(np.array([middle, 0.99 * middle]), 0.25e-9)
    rising = 0.18e-12 * (np.array([middle, 0.99 * middle]) / 10e9) ** 2
    assert change == pytest.approx((side[1] - rising[1]) - (side[0] - rising[0]), rel=1e-12)
    assert change > 0


@pytest.mark.parametrize("change, message", [("missing", "lacks step_3_f"), ("unknown", "unknown parameter step_6_f"),
                                             ("twice", "rising_f given twice")])
def test_parameter_file_faults_in_model(tmp_path, change, message):
    path = damaged_parameters(tmp_path, change)
    code, output = run_model(tmp_path, path)
    assert code != 0 and message in output, output[-2000:]
    assert "calibration target" not in output


def test_model_missing_file_fails(tmp_path):
    code, output = run_model(tmp_path, tmp_path / "absent.params")
    assert code != 0 and "cannot open" in output


def test_varactor_held_outside_fine_range():
    inside = model.frequency(KNOWN, 40, 0.2)
    assert model.frequency(KNOWN, 40, 0.05) == inside
    assert model.frequency(KNOWN, 40, 1.15) == model.frequency(KNOWN, 40, 1.0)
    assert model.frequency(KNOWN, 40, 0.3) != inside


def test_fit_of_a_turned_over_varactor_fails():
    # c3 this large makes the slope change sign inside 0.2 V to 1.0 V
    turned = KNOWN | {"varactor_3_f_v3": 200e-15}
    table = tune_table(synthetic_rows(turned, model.FIT_CODES))
    with pytest.raises(ValueError, match="does not fall"):
        model.fit(table, 0.25e-9, 1.2)
