# ------------------------------------------------------------------------------
# test_leeson.py    Tests of the Leeson and FM noise estimates
# ------------------------------------------------------------------------------

import pytest

from manor.leeson import fm_noise_dbc, leeson_dbc


# Known answers
def test_leeson_design_point():
    # 10 log10(2 x 3 x 1.380649e-23 x 300 / 0.85e-3) = -165.341
    # 20 log10(11.8e9 / (2 x 13 x 1e6))              =  +53.139
    assert leeson_dbc(11.8e9, 1e6, 13, 0.85e-3, 3, 300) == pytest.approx(-112.202, abs=0.01)


def test_leeson_scaling():
    base = leeson_dbc(11.8e9, 1e6, 13, 0.85e-3, 3, 300)
    assert leeson_dbc(11.8e9, 2e6, 13, 0.85e-3, 3, 300) - base == pytest.approx(-6.0206, abs=1e-3)
    assert leeson_dbc(11.8e9, 1e6, 26, 0.85e-3, 3, 300) - base == pytest.approx(-6.0206, abs=1e-3)
    assert leeson_dbc(11.8e9, 1e6, 13, 1.70e-3, 3, 300) - base == pytest.approx(-3.0103, abs=1e-3)
    assert leeson_dbc(11.8e9, 1e6, 13, 0.85e-3, 6, 300) - base == pytest.approx(+3.0103, abs=1e-3)
    assert leeson_dbc(23.6e9, 1e6, 13, 0.85e-3, 3, 300) - base == pytest.approx(+6.0206, abs=1e-3)


def test_fm_noise():
    # 200 MHz/V and 18 nV/rtHz at 1 MHz: 20 log10(3.6 / 1.41421e6) = -111.880
    assert fm_noise_dbc(200e6, 18e-9, 1e6) == pytest.approx(-111.880, abs=0.01)
    assert fm_noise_dbc(400e6, 18e-9, 1e6) - fm_noise_dbc(200e6, 18e-9, 1e6) == \
        pytest.approx(6.0206, abs=1e-3)


# Bad input
@pytest.mark.parametrize("index", range(6))
def test_leeson_rejects_non_positive(index):
    args = [11.8e9, 1e6, 13, 0.85e-3, 3, 300]
    args[index] = 0
    with pytest.raises(ValueError):
        leeson_dbc(*args)
    args[index] = -1
    with pytest.raises(ValueError):
        leeson_dbc(*args)


@pytest.mark.parametrize("index", range(3))
def test_fm_noise_rejects_non_positive(index):
    args = [200e6, 18e-9, 1e6]
    args[index] = 0
    with pytest.raises(ValueError):
        fm_noise_dbc(*args)
