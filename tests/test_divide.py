# ------------------------------------------------------------------------------
# test_divide.py    Divide ratio and carrier of the divide testbench
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "benches" / "divide.py"
STEP = 2e-12
STOP = 30e-9
SUPPLY = 1.08


def mapped(carrier_hz):
    """The carrier in GHz that the script reports for a trace read at carrier_hz.

    The script takes the trace as a trapezoidal run at STEP and removes the
    rule's warping, tan(pi f h) / (pi h): 0.20 % up at 12.25 GHz.
    """
    return np.tan(np.pi * carrier_hz * STEP) / (np.pi * STEP) / 1e9


def write_code(folder, code, carrier_hz=12e9, ratio=64, stuck=False, tank=0.9, output=0.55,
               next_ratio=2, next_stuck=False):
    """Carrier, div64, supply, buffer output and next divider output as the bench writes them."""
    t = np.arange(0, STOP, STEP)
    phase = carrier_hz * t + 0.13
    carrier = tank * np.sin(2 * np.pi * phase)
    divided = np.where(np.floor(2 * phase / ratio) % 2 == 1, SUPPLY, 0.0)
    if stuck:
        divided[:] = SUPPLY
    buffered = -output * np.cos(2 * np.pi * phase)
    following = 0.3 * np.sin(2 * np.pi * (phase / next_ratio + 0.05))
    if next_stuck:
        following[:] = 0.3
    data = np.column_stack([t, carrier, divided, np.full_like(t, SUPPLY), buffered, following])
    np.savetxt(folder / f"divide_code{code}.dat", data, fmt="%.10e")


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True,
                            text=True, check=True)
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


# Known answers
def test_both_codes_divide(tmp_path):
    write_code(tmp_path, 0, carrier_hz=8.8e9)
    write_code(tmp_path, 63, carrier_hz=12.25e9)
    figures = run(tmp_path)
    assert figures["ratio_errors"] == 0
    assert figures["f_carrier_code0_ghz"] == pytest.approx(mapped(8.8e9), rel=1e-4)
    assert figures["f_carrier_code63_ghz"] == pytest.approx(mapped(12.25e9), rel=1e-4)
    assert figures["ratio_code63"] == pytest.approx(64, abs=0.3)
    assert figures["f_div64_code63_mhz"] == pytest.approx(12250 / 64, rel=1e-3)
    assert figures["carrier_out_code63_v"] == pytest.approx(0.55, rel=1e-3)
    assert figures["next_ratio_errors"] == 0
    assert figures["next_ratio_code0"] == pytest.approx(2, abs=0.01)
    assert figures["next_ratio_code63"] == pytest.approx(2, abs=0.01)


def test_output_swing_of_each_code(tmp_path):
    write_code(tmp_path, 0, carrier_hz=8.8e9, output=0.7)
    write_code(tmp_path, 63, carrier_hz=12.25e9, output=0.35)
    figures = run(tmp_path)
    assert figures["carrier_out_code0_v"] == pytest.approx(0.7, rel=1e-3)
    assert figures["carrier_out_code63_v"] == pytest.approx(0.35, rel=1e-3)


def test_dead_carrier_with_a_free_running_divider(tmp_path):
    # A first divider that runs free at 5.6 GHz gives div64 edges with no carrier
    write_code(tmp_path, 0, carrier_hz=8.8e9)
    write_code(tmp_path, 63, carrier_hz=11.26e9, tank=0.0)
    figures = run(tmp_path)
    assert figures["ratio_errors"] == 1
    assert "f_carrier_code63_ghz" not in figures


@pytest.mark.parametrize("ratio", [32, 63, 65, 128])
def test_wrong_ratio(tmp_path, ratio):
    write_code(tmp_path, 0, carrier_hz=8.8e9)
    write_code(tmp_path, 63, ratio=ratio)
    figures = run(tmp_path)
    assert figures["ratio_errors"] == 1
    assert figures["f_carrier_code63_ghz"] == pytest.approx(mapped(12e9), rel=1e-4)


@pytest.mark.parametrize("bad", [0, 63])
def test_one_code_wrong_in_either_order(tmp_path, bad):
    for code in (0, 63):
        write_code(tmp_path, code, ratio=32 if code == bad else 64)
    assert run(tmp_path)["ratio_errors"] == 1


def test_stuck_divider_keeps_carrier(tmp_path):
    write_code(tmp_path, 0)
    write_code(tmp_path, 63, carrier_hz=11.7e9, stuck=True)
    figures = run(tmp_path)
    assert figures["ratio_errors"] == 1
    assert figures["f_carrier_code63_ghz"] == pytest.approx(mapped(11.7e9), rel=1e-4)
    assert "ratio_code63" not in figures


# Next divider
@pytest.mark.parametrize("next_ratio", [1, 3, 4])
def test_next_divider_wrong_ratio(tmp_path, next_ratio):
    write_code(tmp_path, 0, carrier_hz=8.8e9)
    write_code(tmp_path, 63, next_ratio=next_ratio)
    figures = run(tmp_path)
    assert figures["next_ratio_errors"] == 1
    assert figures["next_ratio_code63"] == pytest.approx(next_ratio, abs=0.05)
    assert figures["ratio_errors"] == 0


def test_next_divider_free_running(tmp_path):
    # 2.5 % below half the carrier, about 5 carrier edges over the window
    write_code(tmp_path, 0, carrier_hz=8.8e9, next_ratio=2.05)
    write_code(tmp_path, 63)
    figures = run(tmp_path)
    assert figures["next_ratio_errors"] == 1
    assert figures["next_ratio_code0"] == pytest.approx(2.05, abs=0.01)


@pytest.mark.parametrize("bad", [0, 63])
def test_next_divider_stuck_in_either_order(tmp_path, bad):
    for code in (0, 63):
        write_code(tmp_path, code, next_stuck=code == bad)
    figures = run(tmp_path)
    assert figures["next_ratio_errors"] == 1
    assert figures["ratio_errors"] == 0
    assert f"next_ratio_code{bad}" not in figures
    assert f"next_ratio_code{63 - bad}" in figures


def test_div64_stuck_keeps_next_divider(tmp_path):
    write_code(tmp_path, 0)
    write_code(tmp_path, 63, stuck=True)
    figures = run(tmp_path)
    assert figures["ratio_errors"] == 1
    assert figures["next_ratio_errors"] == 0


# Bad input
def test_missing_file(tmp_path):
    write_code(tmp_path, 0)
    figures = run(tmp_path)
    assert figures["ratio_errors"] == 1
    assert figures["next_ratio_errors"] == 1
    assert "f_carrier_code63_ghz" not in figures


@pytest.mark.parametrize("case", ["divide_token.dat", "divide_columns.dat", "divide_short.dat"])
def test_garbled_file(tmp_path, case):
    write_code(tmp_path, 0)
    shutil.copy(CASES / case, tmp_path / "divide_code63.dat")
    figures = run(tmp_path)
    assert figures["ratio_errors"] == 1
    assert figures["next_ratio_errors"] == 1
    assert "f_carrier_code63_ghz" not in figures
