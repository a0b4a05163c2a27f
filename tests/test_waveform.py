# ------------------------------------------------------------------------------
# test_waveform.py    Tests of the wrdata reader
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from manor.waveform import read_wrdata


# Layout from a real ngspice run
def test_transient_pairs(tmp_path):
    run_ngspice(CASES / "waveform_layout.sp", tmp_path)
    data = read_wrdata(tmp_path / "waveform_tran.txt")
    assert data.shape[1] == 4
    assert np.array_equal(data[:, 0], data[:, 2])
    assert data[0, 0] == 0 and data[-1, 0] == pytest.approx(1e-9)
    assert np.allclose(data[:, 1], data[:, 0] / 1e-9, atol=1e-9)
    assert np.allclose(data[:, 3], -0.5)


def test_ac_real_imaginary(tmp_path):
    run_ngspice(CASES / "waveform_layout.sp", tmp_path)
    data = read_wrdata(tmp_path / "waveform_ac.txt")
    assert data.shape == (3, 3)
    f = data[:, 0]
    expected = 1e-3 / (1e-3 + 2j * np.pi * f * 1e-12)
    assert np.allclose(data[:, 1], expected.real, rtol=1e-6)
    assert np.allclose(data[:, 2], expected.imag, rtol=1e-6)
    assert np.all(data[:, 2] < 0)


def test_blank_lines_skipped():
    data = read_wrdata(CASES / "waveform_blank_line.txt")
    assert data.tolist() == [[0.0, 1.0], [1e-12, 2.0], [2e-12, 3.0]]


# Bad input
@pytest.mark.parametrize("name", ["waveform_token.txt", "waveform_ragged.txt",
                                  "waveform_nan.txt", "waveform_empty.txt",
                                  "waveform_missing.txt"])
def test_bad_file_fails(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)
