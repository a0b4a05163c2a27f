# ------------------------------------------------------------------------------
# test_integration_step.py    Ideal LC frequency under the bench integration
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from conftest import CASES, ROOT, run_ngspice
from manor.frequency import amplitude, trapezoidal_frequency, zero_crossing_frequency
from manor.waveform import read_wrdata


def bench_step():
    text = (ROOT / "benches" / "integration.inc").read_text()
    assert re.search(r"^\.options\s+.*method\s*=\s*trap", text, re.M | re.I)
    match = re.search(r"^\.csparam\s+freq_step\s*=\s*(\S+)", text, re.M | re.I)
    assert match, "freq_step missing from integration.inc"
    return float(match.group(1))


def test_ideal_lc_12ghz(tmp_path):
    step = bench_step()
    run_ngspice(CASES / "integration_lc.sp", tmp_path)
    data = read_wrdata(tmp_path / "integration_lc.txt")
    t, v = data[:, 0], data[:, 1] - data[:, 3]

    # The run must have used the bench step as its largest step
    assert np.max(np.diff(t)) == pytest.approx(step, rel=1e-6)

    expected = 1 / (2 * np.pi * np.sqrt(0.25e-9 * 1 / ((2 * np.pi * 12e9) ** 2 * 0.25e-9)))
    # The raw reading is theta^2 / 12 low, and the mapped one lands on 12 GHz
    theta = 2 * np.pi * expected * step
    reading = zero_crossing_frequency(t, v, t_start=1e-9)
    assert 1 - reading / expected == pytest.approx(theta ** 2 / 12, rel=0.05)
    assert trapezoidal_frequency(t, v, t_start=1e-9) == pytest.approx(expected, rel=2e-5)
    assert amplitude(t, v, t_start=1e-9) == pytest.approx(1.2, rel=1e-3)
